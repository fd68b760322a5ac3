# a NAND PMOS from the stack node instead of VDD
family doe_nor
changes {MPND1 source nand_stack}
refused {device MPND1 source is nand_stack; the domino placer draws it on VDD}
