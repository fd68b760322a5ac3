# The drawable cases of tests/cases/gen, drawn by the gen tests into build/gen_cases.
# Only `signoff extract` reads this file, to match each layout with its schematic.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["dom_or_keeper_0p42", "fault_foot_gate_on_data", "fault_keeper_feedback_cut", "fault_doe_nand_swap"]
layout = "build/gen_cases/mag/{cell}.mag"
mag_path = ["build/gen_cases/mag"]
schematic = "build/gen_cases/spice/{cell}.spice"
row = false
