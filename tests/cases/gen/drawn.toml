# The drawable cases of tests/cases/gen, drawn by the gen tests into build/gen_cases.
# Only `signoff extract` reads this file, to match each layout with its schematic.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["dom_or_keeper_0p42", "dom_or_output_pmos_0p30", "dom_or_pulldowns_swapped", "dom_or_foot_one_finger", "dom_or_foot_two_fingers", "dom_or_output_nmos_0p69", "dom_or_keeper_cut_0p45",
         "fault_foot_gate_on_data", "fault_keeper_feedback_cut", "fault_doe_nand_swap",
         "doe_nor_keeper_0p45", "doe_nor_nand_nmos_0p63", "doe_nor_delay_pmos_0p48", "doe_nor_output_nmos_0p62",
         "doe_nor_output_pmos_0p315", "doe_nor_delay_nmos_0p305",
         "clkdrv3_input_nmos_0p405", "clkdrv3_input_nmos_0p93", "clkdrv3_input_pmos_0p30", "clkdrv3_output_nmos_0p495",
         "clkdrv3_output_nmos_1p20", "clkdrv3_output_nmos_1p20_phase2", "clkdrv3_output_pmos_0p30", "clkdrv3_fewest_fingers"]
layout = "build/gen_cases/mag/{cell}.mag"
mag_path = ["build/gen_cases/mag"]
schematic = "build/gen_cases/spice/{cell}.spice"
row = false
