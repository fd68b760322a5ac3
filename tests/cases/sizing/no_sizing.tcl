# a sizing record that sets nothing
set widths {keeper {w 0.30}}
