# a transistor in the tap slice
family tap_end
add {MN {type nmos drain D gate VSS source VSS bulk VSS w 0.30 l 0.13}}
refused {device MN is not drawn; the tap placer draws no devices}
