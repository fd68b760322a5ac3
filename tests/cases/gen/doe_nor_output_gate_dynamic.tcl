# output inverter on the dynamic node, bypassing the NAND
family doe_nor
changes {MNOUT1 gate dynamic}
refused {device MNOUT1 gate is dynamic; the domino placer draws it on nand}
