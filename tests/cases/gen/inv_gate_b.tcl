# inverter PMOS on a second input
family inv
changes {MP gate B}
refused {device MP gate is B; the pair placer draws it on A}
