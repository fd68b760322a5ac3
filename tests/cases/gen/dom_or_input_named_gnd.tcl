# input D renamed GND, which ngspice ties to ground
family dom_or
remove_ports {D}
add_ports {GND {class input use signal}}
changes {MD gate GND}
refused {port named 'GND', which SPICE reads as ground; the domino placer draws nets of their own}
