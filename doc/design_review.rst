Design review
=============

The plan was reviewed before any design work by three reviewers who had no part in it and were given only the requirements and the plan. They worked ordinary operation, limits and mode changes, and the budgets, and reported only faults they could show with a failing case, using the kit's rule values and small ngspice runs of stand-in circuits. Every fault R1 to R10 was fixed in the plan. A second review of the plan found S1 and S2 by reading the plan and the specification. Nothing was simulated for those two cases.

Most rows belong to parts that are not built yet. Those are covered by a row of ``signoff/pending``, which CI prints, until the bench or cell exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - ref
     - case
     - severity
     - fix
     - covered by
   * - R1
     - With its keeper gate floating, a footed OR4 still held the dynamic node between 1.11 and 1.22 V for 100 ns at fast, 1.32 V and 125 C. That is above the old 1.08 V floor, so the hold bench passed a cut keeper.
     - high
     - The hold floor is 97% of the corner's VDD (an intact keeper holds 1.32 V). A restore bench forces a 0.3 V dip on the dynamic node, which a cut keeper never recovers.
     - ``benches/dom_or4_hold.sp`` (fast corner at 125 C) and ``benches/dom_or4_restore.sp`` (typ, with the dip calibrated to 0.30 V and held by a row of its own), rows ``dom_or4_keeper_hold``, ``dom_or4_keeper_restore`` and ``dom_or4_restore_dip`` of ``signoff/lineslice.toml``, and the planted fault ``keeper_feedback_cut``, which must fail the restore row
   * - R2
     - A tie Via1 on the 0.22 um VSS rail puts each Metal2 input pin within 0.015 um of the bottom edge. Pins of two flipped bits sharing VSS then end 0.03 um apart (M2.b is 0.21 um) or short. The two-bit array only checked the VDD junction.
     - high
     - Input pins end at least 0.105 um inside the edge, over a Metal1 tab of the VSS rail. Three-bit arrays (R0, MX, R0) are signed off, so both rail junctions are checked.
     - ``tests/test_check.tcl`` (a pin end 0.100 um from the edge fails, 0.105 um passes), cells ``inv_1_x3``, ``tap_end_x3`` and ``dom_or4_k3_x3`` (whose B, C and D pins end over VSS tabs on both rail junctions) in ``signoff/lineslice.toml``
   * - R3
     - Gates sharing a contacted diffusion need Gat.a 0.13 + 2 x Cnt.f 0.11 + Cnt.a 0.16 = 0.51 um, more than the 0.48 um column pitch. The widths of 8 + N and 14 + N columns were too small for every wide cell.
     - high
     - A 0.54 um stack gate pitch off the column grid, with Metal1 jogs to the pin columns. Widths of 10 + 9N/8 and 18 + 9N/8 columns as first estimates.
     - stack gate pitch in ``tcl/lineslice/template.tcl``, used by the domino placer of ``dom_or4_k3``, whose first layout set the width to 11 + 9N/8 columns (``doc/slices.md``); wide cells pending as ``project:build:dom_or8_k3``, ``project:build:dom_or16_k3`` and ``project:build:doe_nor16_k3``
   * - R4
     - About 18,000 characterisation transients at 0.46 s each (0.24 s of it model loading) take about 70 minutes on two cores before sign-off starts. CI must end within 60 minutes.
     - high
     - One ngspice process per cell and corner, 3 x 3 constraint tables, and sizing neighbours in CI for library cells only. The budget is held on two cores, with ``make test`` timed under ``taskset -c 0,1``.
     - ``doc/budget.md`` (wall time of ``make test`` under ``taskset -c 0,1``, and of char alone)
   * - R5
     - A ``clkdrv3`` of 10 columns cannot make 40 ps edges. One phase of a 16-stage OR16 row is about 38 fF without coupling and 80 to 125 fF with straps 0.22 um apart, while the kit's inv_8 reaches 40 ps only up to about 65 fF and is already 10 sites wide.
     - high
     - Clock straps on every other Metal3 track with empty tracks between them, and a driver sized against the clock-driver row load of the specification (32 columns as a first estimate).
     - ``clkdrv3`` (103 columns, ``doc/slices.md``), sized against 120 fF a phase with its own bench ``benches/clkdrv3_edges.sp``; the rows ``clock_driver_ck1_rise`` to ``clock_driver_ck3_fall`` of ``signoff/chains.toml`` on ``chain_doe4_k3_s16``, a 16-stage row of ``doe_nor4_k3`` that stands in for ``dom_or16_k3``, checked against the driver's Liberty by ``make clock-row``. The specification's own row stays pending as ``project:spec:clock_driver``, and the straps' resistance, which sign-off's extraction leaves out, is finding C3 below.
   * - R6
     - A ``tap_end`` between stages had no data track and cut the data path. Its via stacks broke M3.b against the CK1 strap and shared the one free Metal2 column.
     - high
     - The tap slice carries the data track, clock tracks and straps through. Its VDD and VSS via stacks to Metal4 sit in different columns, on the empty Metal3 tracks at y = 0.84 um and 2.52 um, away from the straps.
     - ``lineslice check tap_end``, signoff drc and lvs on ``tap_end``, ``tap_end_x3``, the row ``row_tap_inv`` and its three-bit array ``row_tap_inv_x3``, and on the chains ``chain_dom4_k3``, ``chain_doe4_k3`` and ``chain_doe4_k3_s16`` of ``signoff/chains.toml``, whose data run through a tap slice after every third stage and which their chain benches find correct at 1 GHz
   * - R7
     - Under ``precharge = "!CK"`` the logic check may hold an input high while CK is low. The footless OR4 then fights itself, with the dynamic node at 0.20 V and 102 uA drawn from VDD.
     - high
     - The footless cell is signed off with ``legal = "CK | !(A|B|C|D)"``, its datasheet states the rule, and it is kept out of overlapped-clock chains.
     - pending ``project:build:dom_or4_footless_k3``
   * - R8
     - A node that precharges and evaluates once per cycle draws C V\ :sup:`2` per cycle, but counting both edges gives twice that. The energy cross-check then fails a correct chain.
     - medium
     - Only rising swings are summed, as C VDD dV. A unit test toggles one capacitor once per cycle and must get C VDD\ :sup:`2` per cycle.
     - pending ``project:study:energy_check``
   * - R9
     - The charge-sharing prediction was applied to footed OR and NOR gates, whose foot holds the only inner node at VSS while the dynamic node floats, so there is no event to measure. On ``dom_and2`` the inner node stopped at 0.756 V, and the relation predicted 0.19 V against 0.142 V simulated.
     - medium
     - The relation is applied to series nodes only and treated as an upper bound. The simulated droop must lie between 0.5 and 1.1 times the prediction, and sizing uses the simulated droop.
     - pending ``project:size:droop`` and ``project:build:dom_and2_k3``
   * - R10
     - The noise row asked for Y below 10% of VDD on every gate. With all inputs low and a 300 mV glitch on A, a correct DOE NOR4 drives Y to 1.2 V and failed it.
     - medium
     - Separate limits. A domino Y stays below 10% of VDD, and a DOE Y ends evaluation above 90% of VDD.
     - the rows ``dom_or4_noise`` and ``doe_nor4_noise`` with ``benches/dom_or4_noise.sp`` and ``benches/doe_nor4_noise.sp``
   * - S1
     - In an overlapped chain a stage's input falls while its own CK is still high (the previous phase precharges at T/6, this CK stays high until T/2). The dynamic node stays discharged in silicon, so domino Y stays 1 and DOE Y stays 0. The combinational model (``CK & (A|B|C|D)`` and ``CK & !(A|B|C|D)``) flips Y instead, and the next stage reads the wrong value at T/3. Sign-off still passes, because the DOE vectors only let inputs fall while CK is low.
     - high
     - The Verilog model of a dynamic slice holds the dynamic node as state, set while CK is low and cleared by the pull-down while CK is high, and tiled cells hold one node for each slice. Each model is simulated in Icarus beside the extracted netlist in ngspice through one sequence that lets inputs fall while CK is high, at every corner.
     - ``make state-check`` (``scripts/state_check.tcl``) on ``dom_or4_k3`` and ``doe_nor4_k3``, and ``make state-check-negative``, which must catch the combinational models of ``tests/cases/state/`` at those inputs
   * - S2
     - The DOE delay is measured with all inputs low, so the foot never discharges the node, and NOR gates have no droop constraint. A ``doe_nor16`` neighbour with one foot finger fewer loads CK less, uses less energy and meets both constraints, so the neighbour check rejects a safe record, down to the smallest foot. With one input high such a foot lets the node fall after the delayed clock opens the NAND, and Y pulses high where it should stay low. A settled logic check still reads 0.
     - high
     - Every DOE cell has a no-pulse row: with one input high before CK rises, Y stays below 10% of VDD at every corner. The sizing search, when it is built, must hold the same row for every DOE candidate and neighbour, and searches the shared dynamic-stage sizes jointly with the domino gate.
     - the row ``doe_nor4_nopulse`` with ``benches/doe_nor4_nopulse.sp`` at typ, slow and fast; for the search, pending ``project:size:doe_discharge``

Two smaller observations from the first review are kept outside the table. Swapping the DOE NAND inputs moved the CK to Y delay by only 5 to 8% on stand-in gates, too close to the 5% of the arcs check, so that planted fault is caught by a bench of the output stage's own delay (``doe_nor4_output_stage``, the fault ``doe_nand_swap``). The falling edge of the delayed clock left no glitch on Y (3 mV).

Review of the first layouts
---------------------------

Five choices that the first slices (``inv_1``, ``tap_end`` and their arrays) made beyond the plan went to a reviewer who had no part in them, with the requirements and the plan: the tap's supply pads on two empty Metal3 tracks, the well ties and pSD band, CK1 to CK3 and D as ports of every slice, rails of ``inv_1`` arrays joined only at the level above, and the range of the pair placer. The reviewer reported the three faults below and found the abutments, implant and latch-up rules and the placer's range clean. The figures in L1 come from the reviewer's stand-in run of the head of a chain (``tap_end``, a stand-in clock driver, three stand-in footed OR16 stages and a tap) at typ, 1.2 V and 1 GHz, with the via resistances of the kit's process specification. That run is not part of the project.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - ref
     - case
     - severity
     - fix
     - covered by
   * - L1
     - Each supply stack of ``tap_end`` had one Via1, one Via2 and one Via3, about 27 ohm typical and 60 ohm at most in series with every stage the tap feeds. With 40 to 60 fF on each phase the VDD droop at the first stage was 19.6 to 29.8 mV at typical via resistance and 35.3 to 51.8 mV at the most, against 3.7 to 5.8 mV with an ideal stack. The rail-drop limit is 24 mV.
     - medium
     - Four Via1 cuts on a Metal2 bar along the rail tab, two Via2 and two Via3 under each pad, and Metal4 stripes 0.63 um wide, about 11 ohm typical by the reviewer's estimate. The stack positions and cut counts are template numbers. The head-of-chain case at the most via resistance is to be part of the rail-drop bench, and a second stack per net or decoupling in ``clkdrv3`` may still be needed at 60 fF.
     - template check rule "supply stacks" on every tap slice; signoff drc and lvs on ``tap_end``, ``tap_end_x3``, ``row_tap_inv``, ``row_tap_inv_x3``; the drop itself is pending as ``project:spec:rail_drop``
   * - L2
     - The template check let any Metal3 on the two pad tracks of ``tap_end`` pass, so a CK2 stub on the empty track at y = 0.84 um passed with no failure.
     - low
     - Only the pad rectangle at the template's stack column is exempt, and a new rule confirms the pads, stripes and cuts of both stacks.
     - ``tests/test_check.tcl`` cases ``tap_clock_on_empty_track`` and ``tap_without_stripe``
   * - L3
     - The pair placer drew both gates at the NMOS length and put both sources on the rails whatever their nets. A PMOS of L = 0.20 um or an NMOS source on another net passed Magic's DRC and was saved, to be caught only by LVS.
     - low
     - The placer refuses unequal lengths, split gates or drains, a third device, and a source or bulk off its rail, before anything is drawn.
     - ``tests/test_cli.tcl`` pair placer tests

Review of the gen contract
--------------------------

After the first three dynamic slices landed, the plan gained a contract for the placers: each draws its device list exactly or refuses it. One reviewer got the requirements and the whole plan and worked U1 by reading. G1 was found on the built placers by applying four changed device lists to copies of the ``dom_or`` and ``doe_nor`` topologies and running sign-off's LVS on the layouts drawn from them. G2 came from two probes of the fix for G1, which drew changed lists in batch Magic and matched each with ``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - ref
     - case
     - severity
     - fix
     - covered by
   * - G1
     - Four changed topologies were drawn as the usual slice: in ``dom_or`` the keeper's gate on ``dynamic``, the keeper's source on Y and the output NMOS gate on ``foot``, and in ``doe_nor`` the keeper's gate on Y. The placers read their devices' places from the drain nets and drew their usual wiring for the other terminals, so each schematic and layout described different circuits and only LVS failed, naming unmatched nets rather than the device.
     - high
     - Every placer gives each device a place by type and drain, then confirms its gate, source, bulk, width, length and key set, the finger count of each place and the ports, before anything is drawn. Sizes must lie on the grid, and net names must be plain words that differ in more than case. A refusal names the device and the terminal. Arrays and rows refuse a slice whose schematic is not the one its topology gives now, or that lacks the ports abutment joins or the data track.
     - the refused cases of ``tests/cases/gen`` in ``tests/magic/test_gen.tcl`` (the four above, and changes to every other place of both families, to the inverter and to the tap slice), the drawn case ``dom_or_keeper_0p42`` matched by ``signoff extract``, and the array and row tests of ``tests/test_cli.tcl``
   * - G2
     - Two probes of the fix drew changed lists and matched each in ``signoff extract``, about 110 in the first. These were still accepted and drawn differently: a keeper gate on ``y``, ``ck`` or ``DYNAMIC`` (SPICE folds case), on ``0`` (ground in ngspice) or on a name with a space; a data input named like an inner net (``foot``, ``feedback``) or a template port (``CK1``); a gate length off the grid (0.1333 um drawn as 0.135 um); output PMOS fingers no taller than the keeper, whose Y bar stopped short of the Y route and left Y open without a DRC error; in the second probe, a size of ``0x1``, which Tcl reads as 1 and SPICE does not, a net named ``gnd``, which ngspice ties to ground, and a slice drawn again in a Magic session where an array already placed it, which Magic painted over the old layout. Several DOE width ranges also held widths that Magic's DRC refuses, and a second delay inverter NMOS between 10 nm steps broke Cnd.d at its gap pad.
     - medium
     - Sizes must be plain decimals on the 0.005 um grid. Net names must start with a letter, hold only letters, digits and ``_``, differ from every other in more than case and not be ``gnd``, and no data input may take a net name that the placer draws itself. The Y bar runs up to the route, the gap pad is snapped to the grid, and the DOE ranges and the range of a keeper on a net of its own are narrowed to the widths that draw. The placer takes one to three foot fingers and puts A's pull-down first in any list order. Gen refuses to draw again a slice that a tiled cell of the session places.
     - the cases ``dom_or_keeper_gate_lowercase_y``, ``dom_or_keeper_gate_ground``, ``dom_or_keeper_gate_gnd``, ``dom_or_input_named_gnd``, ``dom_or_output_pmos_hexadecimal``, ``dom_or_keeper_gate_two_words``, ``dom_or_input_named_foot``, ``dom_or_input_named_ck1``, ``doe_nor_input_named_feedback``, ``inv_length_off_grid`` and ``dom_or_keeper_width_off_grid`` (refused), ``dom_or_output_pmos_0p30``, ``doe_nor_delay_nmos_0p305`` and ``dom_or_pulldowns_swapped`` (drawn and matched), a case at and a grid step past every width limit of both families, and the gen test of a slice that an array of the session places
   * - U1
     - A placer that refuses every topology it does not usually draw also refuses the three planted faults (foot on data, keeper gate on a net of its own, NAND inputs swapped). Each fault's build then stops, or leaves the clean layout in the copy, so the keeper restore row, the output-stage row and the logic check are never shown to catch anything.
     - high
     - The planted faults' device lists are among those the placers draw exactly, so each fault's build is LVS-clean and reaches its bench or check.
     - the drawn cases ``fault_foot_gate_on_data``, ``fault_keeper_feedback_cut`` and ``fault_doe_nand_swap`` of ``tests/cases/gen``, each matched by ``signoff extract`` in ``tests/magic/test_gen.tcl``; ``tests/test_gen_cases.tcl``, which applies each patch of ``tests/faults`` to a copy of ``cells/`` and requires its case to have exactly the patched device list; the ``[[fault]]`` entries of ``signoff/lineslice.toml``

Review of the rules study
-------------------------

Later changes to the plan (the Rules section, the state model of dynamic gates, the joint sizing of a domino and DOE pair and the first-release chains) went to one reviewer with the requirements and the whole plan. The reviewer drew contact and via probes in Magic and ran them through the kit's deck. The three rows below belong to the rules study, which is built. T1 and T3 belong to the sizing search and the chain study and are pending with them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - ref
     - case
     - severity
     - fix
     - covered by
   * - T2
     - Contact and via probes below the rule hold no cut. Magic's GDS output wrote a Cont cut only into the 0.16 um ndc area and a Via1 only into the 0.20 um via area, so the deck flagged neither a 0.155 nor a 0.195 um probe, and every one would be a false "Magic stricter" finding. Names also repeat (Cnt.a on 12 statements, PWB.f with two values), and some are expressions (``V1.b - 2 * M2.c``) or misspelt (``Cnd.d`` for the deck's Cnt.d), so a dump keyed by name drops statements and never matches the deck.
     - medium
     - The dump lists statements, not names, and a committed map turns message names into deck rules with offsets. Contact and via sizes are probed at the rule only and listed with that reason. The types that get no probe below the rule are read from the tech file's GDS output style (every layer it fills with squares), so TopVia1, TopVia2 and the MiM contact are among them.
     - ``tests/test_rules.tcl`` (a name on two values asks for the layers, an expression name gives its deck rule with the offset, a misspelt name gives the right deck rule, the committed table holds Cnt.a on 12 statements and PWB.f with 0.24 and 0.62 um, and a fresh dump of the kit's tech file is the committed table), ``tests/test_probe.tcl`` (contact and via sizes get no probe below the rule), the rules study in ``make test``, whose report ``doc/rules.md`` lists the 18 contact and via sizes probed at the rule only
   * - T4
     - A probe of a corrected value can never pass. One step below a corrected (stricter than Magic) value is still at or above Magic's value, so Magic leaves it clean and the probe counts as broken forever.
     - low
     - A corrected probe is judged by the deck alone (clean at the value, flagged one step below), and Magic flagging it is only noted.
     - ``tests/test_study.tcl`` (corrected probes pass when the deck alone is clean at the value and flags one step below, fail when the deck flags the value or passes one step below, and a looser finding keeps its row while its corrected probes fail). The study of the kit found no value of Magic's below the deck's, so ``tcl/lineslice/rules_corrected.tcl`` holds no correction and no corrected probe is drawn in the real run.
   * - T5
     - Raising Cnt.f cannot show both outcomes in one test. 0.13 + 2 Cnt.f + 0.16 stays within 0.54 um up to Cnt.f = 0.125 um. A raise that fails the load-time check stops ``gen``, and one that moves the contacts passes it.
     - low
     - Two cases: Cnt.f at 0.125 um loads and moves the contacts, and 0.13 um fails to load.
     - ``tests/magic/test_gen.tcl``: "T5: with Cnt.f at 0.13 um the table fails to load" passes. The 0.125 um case is a listed miss, because every diffusion contact of the library sits 0.125 um from its gate, which the stack gate pitch sets, and none at Cnt.f, so no contact moves. It is pending as ``project:template:cnt_f_moves``.

Findings from the build
-----------------------

The rows below were not found by a reviewer. They came out of building and running the library, and each was fixed or is listed where it stands.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - ref
     - case
     - severity
     - fix
     - covered by
   * - C1
     - One Via1 on a tied input's tab fails Metal2's end enclosure (M2.c1). The pin is only as wide as Magic's Via1 and cannot reach lower than 0.105 um above the edge, or flipped bits sharing VSS lose M2.b between their pin ends. Every chain failed Magic's DRC at every stage.
     - high
     - The chain draws a Metal2 bar 0.20 um tall along the pin ends of the tied inputs, which joins only nets that are VSS already. The DOE placer puts its dynamic riser 0.42 um right of the last input's pin (it was 0.41 um), so the bar keeps M2.b to it.
     - ``tests/magic/test_chain.tcl`` (the cut and the bar read back from each built chain), signoff drc and lvs on the three chains
   * - C2
     - IN timed from the PH1 source falls a clock driver's delay before CK1 does, and cuts the overlap of stage 1 with its own clock. In a ``signoff sim`` run at slow on an uncommitted tree before 9e1ced0, both chains lost every 1 at stage 1, whose Y reached 0.23 V.
     - medium
     - IN is a domino output of phase 1, so the bench makes it the pattern times the chain's own CK1, in ngspice and in Icarus alike.
     - the chain benches of ``signoff/chains.toml`` at typ and slow, ``tests/test_chain_bench.tcl``
   * - C3
     - The straps' resistance is not in sign-off's extraction. The strap of a 16-stage row is 288.48 um of 0.20 um Metal3, about 149 ohm. With Magic's resistance extraction (``tests/cases/clock_row/rc_row.tcl`` at 3402d54) the far ends of CK2 and CK3 rise in 45.7 and 41.9 ps, past 40 ps, while the C-only netlist gives 38.2 and 34.3 ps (``signoff/chains.toml`` in CI at 0a6c7c3).
     - medium
     - None yet. The rows of ``signoff/chains.toml`` judge the netlist that sign-off simulates, and the miss is listed with its figures.
     - ``make clock-row`` (the strap's RC in closed form beside the bench), ``tests/cases/clock_row/rc_row.tcl`` run once outside CI, pending ``project:spec:clock_driver:strap_rc``
   * - C4
     - The head of a DOE chain (the first tap, ``clkdrv3``, three stages and the second tap) drops VDD by 24.33 and 26.38 mV (``make rail-drop`` in CI at 0a6c7c3) at the driver's PH1 pin when every sheet and via of the kit is at its most, although ``clkdrv3`` carries a pair of supply stacks over each phase.
     - medium
     - None yet. The bench judges every resistance at its most together, which is stricter than L1, which asked for the vias alone.
     - ``make rail-drop`` (``scripts/rail_drop.tcl``, ``doc/rail_drop.md``), pending ``project:spec:rail_drop:chain_doe4_k3:rail_drop_head_most_mv`` and ``project:spec:rail_drop:chain_doe4_k3_s16:rail_drop_head_most_mv``
   * - C5
     - Sign-off's logic check of ``chain_doe4_k3_s16`` against its structural Verilog took 594 s on about two cores in a whole run on an uncommitted tree of the chain bench's branch after 2424430, a sixth of the CI limit, because the chain bench refused a chain that lags IN by more than its four fill cycles.
     - medium
     - A chain that lags by more whole cycles than four fills for as many cycles as it lags, so the 16-stage chain has a chain bench of its own, which stands in for its logic and arcs.
     - ``tests/test_chain_bench.tcl``, the rows ``chain_doe4_s16_correct`` and ``chain_doe4_s16_margin`` of ``signoff/chains.toml``
   * - C6
     - In ``row_tap_doe``, N1 reached the DOE slice's A after its setup to the shared CK, so N2 pulsed to full swing with IN high.
     - high
     - The row was withdrawn.
     - chain benches, whose stages take separate phases
