# Specification

lineslice slices run from a 1.2 V supply and are characterised on the netlist that `signoff extract` writes. The limits below are the ones our benches and sign-off measure against. A row that has no bench yet, or that belongs to a cell not built yet, stands as a row in `signoff/pending` until it does.

## Cells

| item | value |
|---|---|
| supply | 1.2 V |
| corners for Liberty | typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C), fast (mos_ff, 1.32 V, -40 C) |
| Liberty files | `views/lib/lineslice_typ_1p20V_25C.lib`, `views/lib/lineslice_slow_1p08V_125C.lib`, `views/lib/lineslice_fast_1p32V_m40C.lib` |
| thresholds | delay at 50%, slew from 20% to 80%, as in the kit's Liberty |
| table grid | 5 input slews x 5 loads per arc |
| standard load | 10 fF on Y, 40 ps input slew |
| evaluation delay, typ | `dom_or4_k3` 100 ps, `dom_or8_k3` 120 ps, `dom_or16_k3` 150 ps, `dom_and2_k3` 100 ps, `dom_or4_footless_k3` 90 ps, and each DOE gate at most 10% above the limit of the domino gate of the same fan-in (110 ps for `doe_nor4_k3`) |
| keeper hold | with all inputs low, the dynamic node stays above 97% of the corner's VDD for 100 ns of evaluation, fast corner at 125 C |
| keeper restore | with all inputs low in evaluation, a 0.3 V dip forced on the dynamic node (a 100 ps current pulse) recovers above 97% of VDD within 2 ns, typ |
| noise | a 300 mV, 200 ps glitch on one input in evaluation leaves a domino Y below 10% of VDD, and a DOE Y above 90% of VDD at the end of evaluation, typ |
| charge-sharing droop | the worst simulated droop on the dynamic node is at least 100 mV below the output stage's switching margin (VDD minus its switching threshold), typ and slow |
| clock driver | CK1 to CK3 edges within 40 ps (20% to 80%) into one 16-stage row of `dom_or16_k3` slices with their extracted straps, typ |
| DOE output stage | the delay from the delayed clock at the NAND input to Y rising, at the standard load and typ, at most 65 ps for `doe_nor4_k3` |

| tap slice load | `tap_end` adds at most 5 fF to the data track and at most 5 fF to one clock phase, at every corner |

The tap slice has no logic, so its feedthrough bench (`benches/tap_feed.sp`, and `benches/tap_x3_feed.sp` for the three-bit array) stands in for the logic and arcs checks. It measures the charge that one rising edge on the data track and on CK1 draws, over the swing.

The evaluation delay is measured from CK rising to Y rising, at the standard load, with one input high for a domino gate and with all inputs low for a DOE gate.

The DOE output stage's limit was set with the first layout of `doe_nor4_k3`, whose stage measured 62.91 ps (row `doe_nor4_output_stage`, typ, on the extracted netlist, in the sign-off run of `.ci/run` on a clean clone at commit ca006b2), rounded up to the next 5 ps. The row guards the order of the NAND's inputs: in the same run, the planted fault `doe_nand_swap` (the inputs swapped) measured 70.19 ps on it and was caught.

A DOE gate must not pulse. With one input high from precharge, Y stays below 10% of VDD through evaluation at typ, slow and fast (`benches/doe_nor4_nopulse.sp`). Its inputs carry a setup time to CK rising, which char writes into the Liberty and `scripts/setup_check.tcl` checks for A at each corner, because sign-off simulates no constraint of a cell with `vectors`. The Liberty's latest arrival must hold Y low when simulated, and must lie within 10% or 2 ps (whichever is larger) of the latest arrival that the check's own bisection finds (0.5 ps wide).

The droop is predicted from Magic's extraction with the charge-sharing relation dV = -VDD Cx/(Cy+Cx), where Cx and Cy are the totals on the internal node and the dynamic node. This is the second case of charge sharing in *VLSI Design 2021-22, Lecture 13: Domino Logic*. Only a node inside a series stack can share charge (the A-B node of `dom_and2`). The relation is an upper bound, because the internal node can stop a threshold below the dynamic node, so the simulated droop must lie between 0.5 and 1.1 times the prediction. A footed OR or NOR has no sharing node, since its foot holds the only inner node at VSS while the dynamic node floats.

## Characterisation

`lineslice char` simulates the netlist that `signoff extract` writes, which is the one sign-off simulates too, with the kit's MOS models of the corner. The runs of one cell and corner are split into decks of about 3000 device-ns each (roughly 15 s of ngspice), each in one ngspice process with one thread, in the cell's folder under `build/char/CORNER/CELL`, and the job pool runs as many of these side by side as `nproc` allows. A run that ngspice does not finish, a missing or doubled measurement, or a line it cannot read fails the cell, and no Liberty file is written for that corner.

| item | value |
|---|---|
| input slews (20% to 80%) | 10, 40, 100, 250 and 600 ps |
| loads | 2, 5, 10, 25 and 60 fF |
| input waveform | a straight ramp, which covers the full swing in slew / 0.6 |
| settling | each edge is followed by 1.5 ns, at the end of which every measured output must be within 2% of VDD of its rail; the edge on which a dynamic cell precharges gets 25 ps more per fF of load (3.0 ns at 60 fF), and so does a data input's rise in evaluation where a precharged output falls on it, as in a DOE gate |
| internal step | at most 4 ps |

Both standard-point values are on the grid, so the datasheet reads them without interpolation. The index values are those of `tcl/lineslice/char.tcl`, and every table uses them, except those of a cell that carries a load grid of its own. The clock driver and its array do, because their outputs carry a row's clock: 10, 25, 60, 120 and 250 fF. Such a grid must hold five loads, rising, and the standard load, and its tables and `max_capacitance` use it. A row that places the driver keeps the library's grid, because its other outputs could not settle at 250 fF. Side states are screened at the corners of the cell's own grid and at the standard point.

The 4 ps step was checked against a 1 ps step on the typ deck of `row_tap_inv` at commit 33dce38. The 100 delays moved by at most 0.19 ps and the 100 transitions by at most 0.25 ps, well inside the 2 ps that sign-off allows, and the run took 2.5 s instead of 9.0 s.

A transient drives one input up and, after the settling time, down again, so one run gives both edges. Inputs that the function does not depend on are held low. Arcs from one input in one side state share their transients, and every output of the cell carries the load of the grid point, as sign-off's own simulation does. Where several side states switch an output, the table keeps the slowest delay and transition and the largest energy. A function that is not unate in some input is refused for now.

The internal energy of an edge is the energy drawn from VDD over the edge's window, less the leakage over the window and less C VDD^2 for each output that rises in it. So rise_power plus fall_power plus C VDD^2 is the supply energy of one full input cycle. In a cell with several outputs, each output's internal_power holds the whole energy of its input's edge, which is what sign-off compares it with, so a power tool that adds the outputs counts it more than once. Leakage is the power of every source at an operating point, a high input's source included, because the gate current flows from it. It is taken for every state of the inputs that reach a device, and `cell_leakage_power` is their mean. Beyond eight such inputs the states grow too many (32768 for `dom_or4_k3_x3`), so they are taken one bit of a tiled cell at a time, with the other bits' inputs low, and `cell_leakage_power` is the all-low value plus each bit's mean above it. Pin capacitance is the charge that the input's source delivers over one edge at the standard slew and load, over the swing, for each edge apart. Pins wired to no device, such as the clock tracks of `inv_1`, get a transient of their own.

A tiled cell whose instances share no net but supplies and tracks that all of them carry and that no function names is a cell of bits: the three-bit arrays `inv_1_x3`, `tap_end_x3`, `row_tap_inv_x3`, `dom_or4_k3_x3` and `doe_nor4_k3_x3`. Each bit is then its slice with pins of its own, so the cell takes its delay, transition and energy tables from its slices at the same corner, under its own pin names. Its own netlist still runs every arc and side state, at the standard slew and load only, and each of those figures must lie within 1% of the slice's delay or transition, and within 3% or 0.2 fJ of its energy, or the cell fails. Its pin capacitances and leakage are its own. A full run of every array at 2026-12-20, before this rule, found the bits within 0.3% of their slices' delays and transitions at the standard point and within 0.6% anywhere on the grid, and their energies within 2.4% or 0.14 fJ (the middle bit of `row_tap_inv_x3`, whose neighbours add wire). The arrays had taken 57% of characterisation time. A row whose slices drive one another, such as `row_tap_dom`, is characterised whole.

### Dynamic cells

A dynamic cell carries `precharge = "!CK"` in the sign-off configuration and the line `precharge !CK` in its description, which gen writes from the topology. A tiled cell lists one `!CLOCK` term for each of its slices' clock nets (`precharge {!CK_0 !CK_1 !CK_2}` for `dom_or4_k3_x3`), and each output is timed against the one clock in its function; an output that depends on no clock or on two fails the cell. Sign-off's logic check then lets the data inputs rise only while CK is high, so the Liberty function stays combinational (`Y = CK & (A|B|C|D)`). Every arc of `dom_or4_k3` is `positive_unate` and `combinational`, and CK needs no `clock` attribute. An output that is negative in the precharged function, such as OUT of `row_tap_dom` behind its inverter, gets the same arcs with the edges of the output swapped.

The DOE gate `doe_nor4_k3` (`Y = CK & !(A|B|C|D)`) has the dynamic stage of `dom_or4_k3`, and its output NAND opens on CK delayed by two inverters. Its CK arcs are timed with every data input low, where Y rises in evaluation. A data input that rises while CK is high makes Y fall, so the data arcs are `negative_unate` with falling tables only. Sign-off checks its logic on configured `vectors` in which the inputs rise only while CK is high and fall only while CK is low.

| arc | tables |
|---|---|
| CK rising to Y rising (evaluation) | cell_rise, rise_transition, rise_power |
| CK falling to Y falling (precharge) | cell_fall, fall_transition, fall_power |
| each data input rising to Y rising, CK high | cell_rise, rise_transition, rise_power |
| DOE: each data input rising to Y falling, CK high | cell_fall, fall_transition, fall_power |
| DOE: each data input rising, setup to CK rising | rise_constraint of a `setup_rising` group in the input's pin |

There is no input-fall arc, because an input that falls while CK is high leaves the dynamic node discharged. We time a data input in evaluation: CK rises at the standard slew, the input rises 0.5 ns later, CK falls 1.5 ns after the input's ramp, and the input falls once CK is low. The input's fall capacitance is taken on that return, during precharge. A data run returns to precharge at the standard point only, where the fall capacitance is taken. The CK arc starts in precharge with the side state held, and both of its edges are measured in one transient. Its tables keep the slowest side state of the data inputs, which is one input high for CK rising and all inputs high for CK falling, since a precharge then restores the most charge. To keep the run count down, every side state is first simulated at the two opposite corners of the grid (10 ps and 2 fF, 600 ps and 60 fF) and at the standard point, and only the states slowest in delay, transition or supply charge at one of these points run the whole grid. States within 0.1% count as tied, and the first is kept. For `dom_or4_k3` this keeps 2 of the 15 states. On an earlier trial sizing of the cell (a 0.30 um output NMOS), where both were run, every table value came within 0.002% of the slowest of all 15.

Leakage states with CK high are reached by a short transient from precharge, because an operating point may settle with the dynamic node discharged. A state whose power moves by more than 1% between the first and last quarter of its 2 ns window has not reached its operating point, so its transient runs on to 100 us and the last 10 us are averaged, which must move by no more than 1% from the 10 us before. This happens in `doe_nor4_k3`, whose NAND stack node floats once the dynamic node has discharged and charges through the upper NMOS in subthreshold for microseconds. With D and CK high at typ, the 2 ns window gave 15.5 nW, against 378.02 pW over the last 10 us of 100 us, which is the value in the typ library committed at ca006b2 (`tests/cases/char/doe_nor4_k3_leak_follow.sp`, run once with `ngspice -b` after `make char` on the netlist of signoff extract at 8c1ae84, not in CI). In the CI run at 8c1ae84 no leakage state of a cell without a DOE slice moved by more than 0.00003% in its window, so their leakage is that of the 2 ns window.

An input of a DOE gate that is already high when CK rises must discharge the dynamic node before the delayed clock opens the NAND, or Y pulses high. The description lists such inputs against their clock (`setup {CK {A B C D}}`), and each gets a `setup_rising` group to CK with a `rise_constraint` table. The setup is the latest arrival of the input's rising edge (50%) before CK's rising edge (50%) at which Y stays below 10% of VDD, with every other input low and 10 fF on Y. It is negative where the input may arrive after CK, as at the standard slew (-29.87 ps for A at typ in the library committed at ca006b2). In a tiled cell every output timed against the clock is watched, and one that is high in precharge, such as an output behind an inverter, must stay above 90% of VDD.

Each point is bisected in one ngspice process, and these processes share the job pool with the other decks. The early end of the bracket has the input settled 50 ps before CK starts to rise and must hold Y low, and the late end starts the input 400 ps after CK has risen and must let Y pulse. Thirteen halvings follow, which leave at most 0.23 ps of the widest bracket (1.87 ns), and the table takes the early end of the last bracket. Every trial runs to 700 ps after the later of the two ramps, where each output must be back within 2% of VDD of its precharged level. char then repeats the bisection on the logged values, so a trial away from the point it asks for, a missing or garbled value, or a bracket end that does not behave fails the cell.

A tiled cell takes the setup tables of its slices at the same corner, under its own pin names, because the bisections of a three-bit array were most of its characterisation time, and bit 0 of `doe_nor4_k3_x3` came within 0.2 ps of the slice when both were run, on a tree of the session that built the cell that was never committed; its logs were not kept. An input that the cell drives from inside gets none. No cell of the library drives a DOE slice's input from a slice on the same clock, because nothing would then hold that input to its setup.

The table has input slews of 10, 100 and 600 ps by CK slews of 10, 40 and 250 ps. The setup is nearly straight in the input's slew, so three points span the grid, and it is convex in CK's slew, so interpolation errs on the safe side. In a study on the schematic in the session that built the cell, whose decks were not kept, on a grid of five input slews and four CK slews (10 to 250 ps) at all three corners, the interpolated setup was never more than 0.02 ps below the simulated one and at most 16 ps above it (600 ps input, 100 ps CK, fast). The CK axis stops at 250 ps because the gate fails beyond it however early the input rises. In the same study, with A high from precharge, Y peaked at 20% of VDD for a 600 ps CK edge at typ and at 18% for a 400 ps edge at fast, so CK has a `max_transition` of 0.25 ns in this cell. OpenSTA checks the setup against CK whether or not CK has `clock : true`, and sign-off reads neither, so CK carries no clock attribute here either. Sign-off does not simulate constraints of a cell with `vectors`, so our own bench checks them. A separate deck with Gear integration and a 0.5 ps step (`tests/cases/char/doe_nor4_k3_setup.sp`, run once with `ngspice -b` on the schematic, not in CI) found the setup of A at typ, 100 ps on A and 40 ps on CK, at -2.718 ps against -2.749 ps from char.

The Verilog model of a cell carries one specify path per arc, with the rise and fall delays at the standard point from the typ Liberty. An arc timed one way only, such as a data input of a domino or DOE gate, gives its one delay both ways. Setup stays out of the specify block, because sign-off asks for none there. A tiled cell is modelled in one module with its own paths rather than by instances of its slices. Its static outputs are the functions of its slices, and each dynamic slice in it keeps a held node of its own (`X0_dynamic`), as described under Sizing and models of dynamic gates.

### Cross-checks

Sign-off simulates our delays, slews, pin capacitances, leakage states and energies again. The figures it does not re-simulate are compared once with a hand calculation or a second simulation, tightly enough that a factor of 2 or a swapped rise and fall shows.

| figure | compared with | where |
|---|---|---|
| kit-side delay at the standard point, interpolated | a bilinear hand calculation from the four grid values of `sg13g2_inv_1`, cell_rise and cell_fall apart | `tests/test_liberty.tcl` |
| area ratio | a hand calculation on a test library | `tests/test_datasheet.tcl` |
| energy per transition, formula | a hand calculation on a test library | `tests/test_datasheet.tcl` |
| energy of one rising transition of a rise-only arc, formula | a hand calculation on a trimmed dynamic library and a made-up peer, which would show a halved energy, the falling edge or an average of both edges | `tests/test_datasheet.tcl` |
| energy per transition of `inv_1`, typ | a second simulation, `benches/inv_energy.sp`, which integrates the supply current over one whole input cycle; within 3% | `make cross` (`scripts/energy_cross.tcl`, tested in `tests/test_energy_cross.tcl`) |
| internal energy of an edge | a hand calculation of one grid point, with C VDD^2 taken from the rising edge | `tests/test_char.tcl` |
| `cell_leakage_power` of `dom_or4_k3_x3`, from the states taken one bit at a time | a hand calculation, three times the `cell_leakage_power` of `dom_or4_k3` (the mean over all its 32 states): 605.035 against 605.037 pW at typ, 2627.66 against 2627.65 pW at slow, 1441.94 against 1441.94 pW at fast; and a second simulation of 12 whole-array states with every bit away from all-low (seed 1), within 0.0007% | `tests/cases/char/dom_or4_k3_x3_leakage.tcl`, run by `tclsh` from the project's root after `make char`, on the libraries committed with this sizing; not run in CI |
| CK rising to Y delay and slew of a domino OR4, typ, standard point | a separate ngspice deck with Gear integration and a 0.5 ps step: 140.30 ps and 62.43 ps against 140.29 ps and 62.52 ps from char on the same netlist, within 0.15% | `tests/cases/char/dom_or4_k3_ck_delay.sp`, run once with `ngspice -b` on `tests/cases/char/dom_or4_k3.spice`, the schematic of an earlier trial sizing (one foot finger, a 0.50 and 1.00 um output stage); not run in CI |
| energy of one falling transition of a fall-only arc (a DOE data input), formula | a hand calculation on a trimmed DOE library and a made-up peer, which would show a halved energy, an added C VDD^2 or the rising edge | `tests/test_datasheet.tcl` |
| setup of A to CK of `doe_nor4_k3`, standard point, every corner | a second simulation with its own bisection and a 1 ps step: the Liberty's latest arrival must hold Y low when simulated and lie within 10% or 2 ps of the bisected one | `make setup-check` (`scripts/setup_check.tcl`, tested in `tests/test_setup_check.tcl`) |
| CK1 to CK3 edges of the clock-driver row, typ | `clkdrv3`'s Liberty transition at each phase's lumped load from the extracted netlists; within 25% | `make clock-row` (`scripts/clock_row.tcl`, tested in `tests/test_clock_row.tcl`) |

## Datasheets

`lineslice datasheet CELL` (or `make datasheets`) writes `doc/datasheets/CELL.md` from the committed Liberty files. It sets area, delay and transition of each edge, input capacitance, leakage and energy per transition beside the same figures of the cell's nearest kit gate, read from the kit's Liberty of the same corner. The energy per transition is (rise_power + fall_power + C VDD^2) / 2 at the standard point. The kit's grid does not hold the standard point, so its figures are interpolated bilinearly, and a point outside a table fails rather than being extrapolated. CI regenerates each datasheet and fails when the committed one differs.

A dynamic cell's datasheet opens with a short section on how the cell is clocked. Its data-input arcs have rising tables only, so their rows give the energy of one rising output transition, rise_power + C VDD^2, beside the same figure of the peer's arc. The clock has no counterpart at the peer, so its rows show a dash for the peer and the ratio. Where the peer names a pin differently, the topology maps it (`peer_pins {Y X}` sets the peer's X beside our Y of `dom_or4_k3`).

The data arcs of a DOE gate have falling tables only. Their rows give fall_power alone as the energy of one falling output transition, because the load draws nothing from the supply as Y falls, and set it beside the peer's fall_power for the same input rising. A data arc with one edge must be timed on the input's rise, and every compared arc must have the peer's `timing_sense`, so that an output edge stands for the same input edge on both sides. The Operation section of a DOE gate also gives CK's `max_transition` and the setup of each input to CK rising at each corner, interpolated bilinearly from the `rise_constraint` table at 40 ps on both pins. A setup group that is missing, doubled, or not over the two slews fails, and so does any other timing group on an input.

The clock driver `clkdrv3` has no peer gate in its topology. Its datasheet gives its figures at the load of the heaviest phase of the clock-driver row, read from `doc/datasheets/clkdrv3_row.tcl`, and at the standard 40 ps input slew, interpolated in our tables and the kit's alike. The peer is the smallest of the kit's `sg13g2_buf_*` cells whose rising and falling transitions at that slew and load are both within 40 ps in the kit's typical library, with equal areas left in file order. Where none is, the page says so and sets the driver beside the buffer whose slower edge is quickest. At the row's 117.7 fF that is the case, since `sg13g2_buf_16` rises in 43.6 ps. One driver serves three phases, so its area and leakage stand beside those of three buffers.

## Sizing and models of dynamic gates

Sizing minimises the extracted energy per cycle under two constraints, the evaluation delay and the droop. A DOE candidate, and each of its neighbours, must also keep Y below 10% of VDD with one input high before CK rises, at every corner, because a foot too weak to beat the delayed clock lets Y pulse high. The dynamic stage that a domino gate and a DOE gate of the same keeper share is searched for both gates together.

The Verilog model of a dynamic gate holds its dynamic node as state. The node is set while CK is low and cleared by the pull-down while CK is high, so an input that falls while CK is still high leaves Y unchanged, as it does in every overlapped chain. Each style is checked against the extracted netlist with inputs that fall while CK is high.

## Chains

The demonstrator compares two ten-stage, 16-input chains, DOE NOR against domino OR, for each keeper variant K1 to K5. The bench drives an overlapped three-phase clock of period T, with phase k rising at (k-1)T/3, high for T/2, and 20 ps edges. IN alternates between 0 and 1 on successive cycles. A run has 4 fill cycles and 8 observed cycles, and it is correct when OUT, sampled at the end of each observed evaluation phase, is on the right side of VDD/2.

The frequency figures follow Section III of *Gate-level pipelines with domino and Delayed Output Evaluation (DOE) gates*.

| figure | passes at a frequency when |
|---|---|
| F1 | every dynamic node falls below 24 mV when it should discharge and rises above 1.176 V when it should precharge, and every '1' input reaches 90% of VDD before the clock of its stage crosses 50% |
| F2 | every dynamic node falls below 100 mV and rises above 1.1 V |
| F3 | the run is correct |
| F4 | the run is correct at ss, sf and fs with VDD at 1.08 V and at ff with VDD at 1.32 V, all at 25 C |
| F5 | the run is correct in each of 30 runs whose clock edges each carry an independent Gaussian offset of 5 ps sigma, with seeds 1 to 30 |

Each figure is the highest frequency below which every tested frequency passes. The search starts at 0.5 GHz, steps up by 0.25 GHz to the first failure, and then bisects to 1% of the frequency. The worst rail drop between tap slices in a chain must stay below 2% of VDD. Its bench is described in `doc/rail_drop.md`. In CI the K3 pair must be correct at its committed F3 and fail at 1.05 times it.

### The chain bench

One definition in `tcl/lineslice/chain_bench.tcl` drives both simulators. It writes the ngspice decks that signoff runs (`benches/chain_dom4_k3.sp` and `benches/chain_doe4_k3.sp`, written by `make chain-decks`) and the Icarus testbench of `scripts/chain_verilog_check.tcl`, so the clock, the input pattern, the sample times and the expected values are the same in both.

The run starts with 100 ps of quiet. PH1 then starts to rise at the beginning of every cycle, PH2 a third of a period later and PH3 two thirds later. Each phase starts to fall half a period after it starts to rise, and every ramp lasts 20 ps. At 1 GHz, PH1 rises at 0.1 ns, PH2 at 0.433 ns and PH3 at 0.767 ns, and each falls 0.5 ns later. Cycle n carries the bit n mod 2, so the first cycle carries a 0.

IN is a domino output of phase 1, which is the phase before stage 1. The deck builds it from the chain's own CK1 (`Bin IN 0 V = v(PATTERN) * v(xchain.CK1)`), where PATTERN carries the bit and changes a quarter period before PH1 rises, while CK1 is low. IN therefore rises and falls with CK1 in the cycles that carry a 1. We do not time IN from PH1, because CK reaches the stages through `clkdrv3`, and an IN that falls with PH1 falls early by the driver's delay. That cuts stage 1's overlap with its own clock. We ran both forms with `signoff sim` on the extracted chains at commit 2424430 (`clkdrv3` at its first layout). At slow, where CK2 lags PH2 by about 65 ps at half swing, an IN timed from PH1 crossed half swing on its fall only about 100 ps after CK2 had risen, stage 1's Y reached only 0.23 V, and both chains lost every 1. With IN on CK1, both chains passed at typ and slow. The testbench does the same with `assign IN = pattern & dut.CK1`.

Stage s evaluates on phase (s mod 3) + 1, and it evaluates the bit of cycle n in the phase window that opens sT/3 after PH1 of cycle n. So OUT of an S-stage chain lags IN by S phases. For ten stages that is three cycles and one phase, and OUT in PH2 of cycle n + 3 carries IN of cycle n. A chain whose lag in whole cycles passes the 4 fill cycles is refused, because its first observed sample would carry no bit. That holds from 15 stages on, so `chain_doe4_k3_s16` has no chain bench.

OUT is sampled 5 ps before the last stage's phase starts to fall at the bench's source. CK lags PH by the driver's delay, so the stage is still evaluating then. A domino OR stage passes its input and a DOE NOR stage inverts it, so a domino chain gives the bit back, and a DOE chain gives it back when S is even and inverted when S is odd. Both ten-stage chains therefore expect the same values.

| sample | cycle | IN of cycle | time (ns) | OUT expected |
|---|---|---|---|---|
| 1 | 4 | 1 | 4.928 | 1 |
| 2 | 5 | 2 | 5.928 | 0 |
| 3 | 6 | 3 | 6.928 | 1 |
| 4 | 7 | 4 | 7.928 | 0 |
| 5 | 8 | 5 | 8.928 | 1 |
| 6 | 9 | 6 | 9.928 | 0 |
| 7 | 10 | 7 | 10.928 | 1 |
| 8 | 11 | 8 | 11.928 | 0 |

The deck prints every sample (`out_01` to `out_08`, in V), the count of wrong samples (`wrong_samples`) and the worst margin of a sample from VDD/2 on its right side (`worst_margin_mv`). A sample that sits exactly on VDD/2 counts as wrong. The chains' rows in `signoff/chains.toml` hold `wrong_samples` at 0 at typ and slow, and this bench stands in for the chains' logic and arcs. A sample that ngspice cannot measure voids the run.

| chain | corner | wrong samples | worst margin (mV) |
|---|---|---|---|
| `chain_dom4_k3` | typ | 0 | 597.0 |
| `chain_dom4_k3` | slow | 0 | 534.2 |
| `chain_doe4_k3` | typ | 0 | 597.6 |
| `chain_doe4_k3` | slow | 0 | 535.6 |

These figures come from `signoff sim signoff/chains.toml BENCH --corner CORNER` at commit 2424430, on the netlists that `signoff extract` wrote from the chains' layouts, with `clkdrv3` at its first layout.

The Icarus check compiles the chain's structural Verilog with the Verilog views of its slices and fails unless every sample has the expected level. It runs without the specify delays, so it checks function and held state, not timing. `make chain-verilog-negative` runs it again with the combinational models of `tests/cases/state` in place of the slices' own, and each chain must fail there. In an overlapped chain every stage's input falls while the stage's CK is still high, because the stage before starts to precharge a third of a period before this stage's CK falls. A combinational model follows that fall. A domino stage's Y then drops back to 0 before the stage's window ends, so the next stage never sees the 1 and every OUT is 0. A DOE stage's Y rises to 1 once its input has fallen, so every OUT is 1. Either way half the samples are wrong, which is what the held dynamic node prevents.

### The clock-driver row

The specification's clock-driver row is written for sixteen stages of `dom_or16_k3`, which is not built yet. Until it is, the bench `benches/clock_driver_row.sp` runs `clkdrv3` into `chain_doe4_k3_s16`, which holds sixteen stages of `doe_nor4_k3` (the widest first-release slice) with their taps and a load stage, and the specification's own row stays pending. PH1 to PH3 carry the chain bench's clock at 1 GHz. IN stays low, which leaves every stage clocking, because a stage's clock load hardly depends on its data. The deck measures the third rising and falling edge of each phase from 20% to 80%, probed on the chain's inner nets CK1 to CK3, and six rows of `signoff/chains.toml` hold each edge to 40 ps at typ, the one corner the row names. Against a run with a 0.25 ps step, the deck's 1 ps step moved no edge by more than 0.011 ps.

signoff extracts capacitance only, so each phase is one node in the bench and the resistance of its Metal3 strap is left out. We estimate it in closed form. The strap is 0.20 um wide and runs the row's whole length, 288.48 um, and the kit's tech LEF gives Metal3 0.103 ohm per square, which makes 148.6 ohm. The phase's whole capacitance is taken as spread evenly along it: its wiring in the row's extracted netlist and the devices of the stages on it. A stage's devices are its CK pin capacitance in our typical library less the wiring of its CK stub, 7.890 - 2.838 = 5.052 fF for `doe_nor4_k3`, because the row's extraction already counts the stub. The far end of an open uniform RC line crosses 20% and 80% of a step 0.565 RC apart. We add that to the bench's edge in quadrature, as for a ramp into an RC line, and give the plain sum as a bound.

| phase | stages | capacitance (fF) | RC (ps) | line's edge (ps) | edge | bench (ps) | far end, quadrature (ps) | far end, sum (ps) |
|---|---|---|---|---|---|---|---|---|
| CK1 | 5 | 103.4 | 15.36 | 8.69 | rise | 31.18 | 32.36 | 39.86 |
| | | | | | fall | 28.02 | 29.34 | 36.71 |
| CK2 | 6 | 132.8 | 19.73 | 11.15 | rise | 38.19 | 39.78 | 49.34 |
| | | | | | fall | 32.00 | 33.89 | 43.16 |
| CK3 | 6 | 117.2 | 17.41 | 9.84 | rise | 34.26 | 35.65 | 44.10 |
| | | | | | fall | 29.99 | 31.57 | 39.84 |

The bench's figures are those of `signoff run signoff/chains.toml --only spec` at commit f883a4a. By the estimate, CK2's rising edge reaches 39.8 ps at the far end, 0.2 ps inside the limit, and the sum puts it at 49.3 ps.

A run with Magic's resistance extraction shows that the margin is not there. `tests/cases/clock_row/rc_row.tcl` extracts the row with `parasitics = "rc"` in a configuration of its own and measures every piece of the three phases with the bench's sources. Its slowest pieces rise in 35.48, 45.70 and 41.92 ps on CK1, CK2 and CK3, and fall in 31.65, 37.99 and 36.64 ps. With the straps' resistance the row therefore misses 40 ps on CK2 and CK3 rising. The script was run once outside CI at commit f883a4a and is not part of CI. The rows of `signoff/chains.toml` judge the C-only netlist that sign-off simulates and stay at 40 ps, and the miss is a finding against `clkdrv3` and its strap.

`make clock-row` checks the bench once against a second calculation. It takes each phase's load without the wiring inside `clkdrv3`, which the driver's own tables hold, and looks up `clkdrv3`'s Liberty transition at that load and at the bench's input edge, 12 ps from 20% to 80% (the chain bench's 20 ps ramp runs from rail to rail). Every edge of the bench must lie within 25% of its lookup, so that a factor of 2 shows. The same run prints the strap estimate above and holds `doc/datasheets/clkdrv3_row.tcl`, the load of the `clkdrv3` datasheet, to what the build gives (`make clock-row-record` writes it again).

## Energy

Energy per stage per cycle is the energy drawn from the supply and the clock sources over the observed cycles, divided by ten stages and eight cycles. It is reported at 1 GHz and at the chain's own F3.

We check it against an independent sum of C VDD dV over every rising swing. C is the node's extracted wiring capacitance plus its device capacitance from an ngspice operating point, and each clock net is counted once, on the side that charges it. Falling swings are not counted, because they draw nothing from the supply. The two figures must agree within 25%, and the integrated figure may not be more than 10% below the sum. A unit test toggles one capacitor once per cycle and must get C VDD^2 per cycle.

## Context only

The normalised frequencies of *Gate-level pipelines with domino and Delayed Output Evaluation (DOE) gates* (Section III, Table II) and its gain of about 50% in operating frequency (abstract and Section IV) are context. Nothing in lineslice passes or fails on them.
