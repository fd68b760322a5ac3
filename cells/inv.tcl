# Static output inverter

proc ::lineslice::cells::inv {options} {
    return {
        cell inv_1
        family inv
        peer sg13g2_inv_1
        placer pair
        ports {
            A   {class input  use signal}
            Y   {class output use signal}
            CK1 {class input  use clock}
            CK2 {class input  use clock}
            CK3 {class input  use clock}
            VDD {class inout  use power}
            VSS {class inout  use ground}
        }
        devices {
            MN {type nmos drain Y gate A source VSS bulk VSS w 0.74 l 0.13}
            MP {type pmos drain Y gate A source VDD bulk VDD w 1.12 l 0.13}
        }
        function {Y = !A}
    }
}
