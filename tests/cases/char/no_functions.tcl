cell inv_1
width 2.88
height 3.78
ports {A {class input use signal}}
