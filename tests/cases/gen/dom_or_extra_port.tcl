# a port that no device uses and no pin carries
family dom_or
add_ports {Z {class output use signal}}
refused {port Z is not one the domino placer draws}
