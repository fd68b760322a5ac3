# the clock track CK1 turned into a data input on D's pull-down
family dom_or
remove_ports {D}
add_ports {CK1 {class input use signal}}
changes {MD gate CK1}
refused {port CK1 is a data input; the domino placer draws CK1 as a net of its own}
