# input D renamed to the foot net, which joins it to the foot in the schematic only
family dom_or
remove_ports {D}
add_ports {foot {class input use signal}}
changes {MD gate foot}
refused {port foot is a data input; the domino placer draws foot as a net of its own}
