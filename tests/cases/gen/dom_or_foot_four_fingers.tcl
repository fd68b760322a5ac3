# a fourth foot finger, which pushes the output inverter past the keep-out
family dom_or
add {MFOOT4 {type nmos drain foot gate CK source VSS bulk VSS w 0.74 l 0.13}}
refused {the domino placer draws 1 to 3 foot fingers, not MFOOT1, MFOOT2, MFOOT3, MFOOT4}
