# Slices

Every slice is generated from its topology in `cells/`, which returns the device list for a fan-in, a keeper rung and a sizing record. The schematic is written from that list, and the placer of the family draws the layout from the same list, so a change to the topology moves both. This page describes the layout of each placer. The template numbers that every slice shares are in `doc/template.md`.

A placer draws the device list exactly or refuses it. Before anything is drawn, it gives every device a place by its type and drain net, and then confirms each terminal of that device (drain, gate, source, bulk, width, length) and the number of fingers in each place against the wiring it is about to draw. Each port of the topology must be one that the placer draws, and each port it draws must be in the topology. Widths and lengths must be plain decimals on the 0.005 um grid, because Magic would round them and LVS allows 1%, and Tcl reads `0x1` as a number where SPICE does not. Net names must start with a letter and hold only letters, digits and `_`, no two may differ only in case, and none may be `gnd`, because SPICE folds case, splits a name at a space and reads `0` and `gnd` as ground. A device key other than `type`, `drain`, `gate`, `source`, `bulk`, `w` and `l` is refused, because the schematic would not write it. A refusal is one line that names the device and the terminal, for example

```
dom_or4_k3: device MKEEP gate is dynamic; the domino placer draws it on Y or on a net of its own
```

and nothing is written. The gen tests try every case in `tests/cases/gen` on the placers. A refused case must give its message, and a drawn case must match its schematic in `signoff extract`.

The placers take every distance that a design rule defines from the rules table, by the deck's rule name (`rule Cnt.c` for a contact's diffusion margin, `rule Gat.c` for a poly endcap), and keep as numbers only the template's and their own layout choices, such as row heights and pad positions. `tests/test_place_rules.tcl` lists each number in the placer files that equals a rule value, with its reason, and fails on one that is not listed. Every diffusion contact sits 0.125 um from its gate, half the 0.54 um stack gate pitch less half a contact and half a gate, so the contacts of a single device line up with those of a stack. That distance is above Cnt.f (0.11 um), and it does not depend on Cnt.f.

## Inverter and tap slice (`inv`, `tap_end`)

The pair placer of `inv_1` draws one NMOS under one PMOS on a straight gate. It accepts exactly one NMOS and one PMOS with the gate on A, the drain on Y and the source and bulk on the device's own rail, of one length, with the NMOS 0.30 to 0.86 um and the PMOS 0.30 to 1.20 um wide. Its ports are A, Y and the template's. The tap placer draws no devices, and its ports are D and the template's.

Arrays and rows place slices that gen has drawn. They refuse a cell without CK1 to CK3, VDD and VSS, which abutment joins, and a slice whose schematic in `build/spice` is not the one its topology gives now, because the layout beside it was then drawn from another device list. A row also refuses a slice that does not carry the data track, as A to Y or as D. Once an array or row of a Magic session places a slice, Magic cannot unload it, so gen refuses to draw that slice again in the same session rather than paint the new layout over the old one.

## Clock driver (`clkdrv3`)

`lineslice gen clkdrv3` builds the driver of the three clock phases. For each phase, a small input inverter on PHk drives `phk_inverted`, and a wide output inverter drives CKk, the phase's Metal2 track and Metal3 strap, which every other slice carries through. So the driver is non-inverting, and its Liberty functions are `CK1 = PH1`, `CK2 = PH2` and `CK3 = PH3`. It takes no fan-in and no keeper.

| port | class | layer | place |
|---|---|---|---|
| D | input | Metal3 | data track, carried straight through, as in `tap_end` |
| PH1, PH2, PH3 | input | Metal2 | columns 14, 48 and 82 (x = 6.96, 23.28 and 39.60 um), from 0.105 um above the bottom edge, over a Metal1 tab of VSS |
| CK1, CK2, CK3 | output | Metal2, Metal3 | the template's tracks and straps |
| VDD, VSS | | Metal1, Metal4 | rails, and a pair of supply stacks over each phase |

### Floorplan

The slice is 103 columns (49.44 um) wide. Ties sit at the left edge, under the clock tracks, and between two phases, so that no diffusion is more than 16 um from a tie (LU.a and LU.b allow 20 um). Each phase is built around its PH pin, from left to right:

```
left output half (9 fingers) | PH pin | input inverter (6 fingers) | right output half (9 fingers)
```

Every finger is an NMOS under a PMOS on one straight gate, at the 0.54 um stack gate pitch, NMOS from y = 0.38 um and PMOS from y = 2.20 um. The input inverter's gates join on a poly bar at y = 1.48 um, which starts at a pad with a Via1 on the PH pin. Its drains meet a Metal1 bar at y = 1.96 um, in the gap between the wells, and that bar runs on to one poly contact at the inner end of each output half. The gates of each half are joined by a poly bar at the same height, so each is fed from the middle of the phase and never carries more than 9 gates. Magic's extraction holds no poly resistance, so this layout choice is not visible in the benches.

Each output drain is a Metal1 bar from the NMOS to the PMOS with a Via1, a short Metal2 stub and a Via2 onto the phase's own strap. No stub crosses another phase's strap. CK2 and CK3 take their Via1 on the drain bar at the strap's height. CK1's strap lies too close to the VSS rail for that, so its Via1 sits just above the end of the drain bar (y = 0.545 um), and the NMOS drain contacts of phase 1 start above it. The empty Metal3 tracks stay empty, apart from the supply pads below.

The driver draws the largest current peaks of a chain, so it carries supply stacks of its own, built as in the tap slice: four Via1 cuts on a Metal2 bar along the rail, a Metal3 pad on an empty track with two Via2 and two Via3, and a Metal4 stripe 0.63 um wide over the full height, VSS and VDD in different columns. One pair sits over each phase's input inverter, starting at columns 12, 46 and 80 (the template's `supply_stacks`), where no Metal2 of the phase runs, so a block can drop its VDD and VSS stripes on the driver as well. The rail cuts need Metal1 beyond the 0.22 um rail, so a tab of each rail runs under them, and the input inverter's drain contacts keep M1.b clear of the tabs (NMOS from y = 0.555 um, PMOS up to y = 3.225 um).

### Limits of the placer

| item | range |
|---|---|
| input inverter | one or more pairs of fingers, every NMOS 0.405 to 0.93 um, every PMOS 0.30 to 1.20 um |
| output inverter | two or more pairs of fingers, split into two halves, every NMOS 0.495 to 1.20 um, every PMOS 0.30 to 1.20 um |
| gate length | 0.13 um |

The placer finds each device's phase and part by its drain: `phk_inverted` for the input inverter and CKk for the output inverter. An input finger's gate must be PHk, an output finger's `phk_inverted`, and every source and bulk is on the device's own rail. The fingers of one part of one phase share one width, and each NMOS has its PMOS. So an output finger on another phase's inverted net, an input inverter that drives a port, a finger taller than its row or a device with its bulk on the wrong rail is refused. The finger counts are limited by the room around each pin. With the committed sizing every phase is full: a 19th output finger leaves no room for the tie between two phases, or runs past the right keep-out in phase 3. The least NMOS widths come from the drain contacts. An input NMOS needs one contact above the rail tab, and an output NMOS of phase 1 one above its Via1.

### Sizing

`sizing/clkdrv3.tcl` holds a first sizing, which was not searched. The three phases are sized alike.

| device | fingers | width per finger (um) |
|---|---|---|
| input NMOS, PMOS | 6, 6 | 0.90, 1.20 |
| output NMOS, PMOS | 18, 18 | 0.85, 1.20 |

We sized each phase for its share of a 16-stage row of `doe_nor4_k3`, the widest first-release dynamic slice, with a tap slice after every third stage and a load stage. From the pin capacitances of the typ library that commit ddb4f5b wrote, the worst phase is CK2, which carries six CK pins (7.89 fF each) and the strap and track of 17 DOE slices (3.27 fF each) and of 7 tap slices (2.11 fF each), 117.7 fF in all. CK1 carries 88.9 fF and CK3 108.4 fF. The output inverter was then widened until a lumped 120 fF on each phase gave edges within the specification's 40 ps at typ, with some room for coupling.

The bench `benches/clkdrv3_edges.sp` drives each PH with 20 ps edges (20% to 80%) on the extracted driver and loads each phase with a lumped capacitor. It reports the slowest edge (20% to 80%) of the three phases. The output's rising edge, through the PMOS, is the slower one. The table comes from runs of the bench through `signoff sim` on the driver of commit 97ddca2, whose layout the later commits keep. CI does not run it, because no row of the specification reads it.

| load per phase (fF) | 60 | 100 | 120 | 150 |
|---|---|---|---|---|
| slowest edge, typ (ps) | 25.0 | 32.8 | 36.8 | 42.8 |

The specification's row (a row of `dom_or16_k3` with its extracted straps) is not measured here. It stays pending until that slice exists, and the rail drop of a chain's head is measured by the rail-drop bench.

The driver is 186.9 um^2. Three `sg13g2_buf_16` (45.4 um^2 each, an output stage of 11.84 um NMOS and 17.92 um PMOS) would take 136.1 um^2, and three `sg13g2_buf_8` 70.8 um^2. Each phase of the driver has an output stage of 15.3 um NMOS and 21.6 um PMOS, and the slice carries the template's tracks, straps, ties and three pairs of supply stacks.

### Characterisation

The driver's outputs drive a row's clock, far past the library's load grid, so the driver and its array carry a grid of their own: 10, 25, 60, 120 and 250 fF. It covers the row's worst phase twice over and keeps the standard load, at which input capacitances are taken. A row that places the driver, such as `row_tap_clkdrv3`, keeps the library's grid, because its inverter's output could not settle at 250 fF.

### Array and row

In `clkdrv3_x3` (R0, MX, R0) the three drivers of each phase drive one shared track, so PH1 to PH3 are shared ports of the array, not ports of each bit. Each bit labels its own PH pins, and the level above joins them (`joined` in sign-off). D is a port of each bit. The stacks' Metal4 stripes line up through the bits and join their rails. In `row_tap_clkdrv3` (`tap_end`, `clkdrv3`, `inv_1`, `tap_end`) the driver drives the tracks of the whole row, so CK1 to CK3 are outputs of the row.

## Footed domino OR (`dom_or`)

`lineslice gen dom_or -fanin N -keeper Kn` builds `dom_orN_kn`. The gate is a precharge PMOS on CK, N parallel pull-down NMOS, a foot NMOS on CK in series with them, a keeper PMOS from VDD to the dynamic node, and an output inverter that also drives the keeper's gate. Its Liberty function is `Y = CK & (A|B|...)`, and in sign-off it carries `precharge = "!CK"`, so the logic check moves the inputs only upward while CK is high.

| port | layer | place |
|---|---|---|
| A | Metal3 | left edge, data track at y = 2.94 um |
| B, C, D, ... | Metal2 | own column, from 0.105 um above the bottom edge, over a Metal1 tab of VSS |
| CK | Metal1 | phase-select stub at y = 1.68 um, under the three clock tracks |
| Y | Metal3 | right edge, data track |
| CK1 to CK3, VDD, VSS | | as in every slice |

### Floorplan

The NMOS devices form one diffusion strip from y = 0.47 to 1.21 um, so they all share its 0.74 um width. The foot fingers come first, from the left, and the pull-down follows. Each part is ordered by an Euler path through its diffusion graph (`tcl/lineslice/euler.tcl`), starting at VSS for an odd number of foot fingers and at the foot net for an even number, so the pull-down starts on the foot net where the foot ends. For a four-input gate with three foot fingers the strip reads

```
VSS | CK | foot | CK | VSS | CK | foot | A | dynamic | B | foot | C | dynamic | D | foot
```

with gates at the 0.54 um stack gate pitch. The drains of the pull-down are contacted low and joined by a Metal1 bus under the strip (y = 0.49 to 0.65 um), the sources high and joined by a bus over it (y = 1.03 to 1.19 um), so the two buses never cross. A VSS contact goes straight down to the rail.

Each input gate has a poly pad with one contact and one Via1 at y = 1.52 um, on the pin column nearest the gate. Columns are 0.48 um apart and gates 0.54 um, so the offset between a gate and its column changes by 0.06 um from one input to the next. The placer puts the first input 0.12 um left of its column, so five inputs stay within the 0.145 um at which a pad would come too close to the next gate (Gat.b). A comes down on Metal2 from the data track to its pad, the other inputs come up from the bottom edge.

The foot gates and the precharge gate meet in a poly jog at y = 1.57 um, which ends in a contact under the CK stub, left of the strip. The precharge PMOS sits straight above the first foot finger in the NWell band (from y = 2.20 um), with the keeper on its own island beside it. A Metal1 bus in the gap (y = 1.86 to 2.02 um) joins the drains of both to the output inverter's gate and carries the label `dynamic`, so benches can probe the node on the extracted netlist. The keeper's gate has its pad above the keeper, and the Y route runs at that height from the output inverter.

The output inverter stands right of the strip. Its NMOS starts at y = 0.81 um, so a gate contact under it can take the dynamic bus, and a second contact on a jog in the gap takes the gap bus. Its PMOS may have two fingers, Y | gate | VDD | gate | Y, whose second Y joins the first by a strap in the gap. Y rises on Metal2 to the data track and leaves at the right edge on Metal3.

The first layout fixed the width at 11 + 9N/8 columns, one column more than the plan's first estimate, because the output stage needs a second PMOS finger for the evaluation delay. `dom_or4_k3` is 16 columns (7.68 um) wide.

### Limits of the placer

The placer draws what the first library cell needs and refuses the rest with a one-line error, before anything is written. Every gate is 0.13 um long and every body is on its rail.

| item | range |
|---|---|
| fan-in | 2 to 5 |
| foot | one to three fingers, each as wide as the strip, all on CK (or all on the first input, for the planted fault) |
| pull-down | one finger per input, as wide as the strip (0.74 um) |
| precharge | one finger, 0.30 um |
| keeper | one finger, 0.30 to 0.60 um (K3 to K5) with its gate on Y, 0.30 to 0.45 um on a net of its own |
| output NMOS | one finger, 0.30 to 0.69 um |
| output PMOS | one or two fingers of one width, 0.30 to 1.20 um; below the keeper's height its Y bar is drawn up to the Y route |

Wider gates (OR8, OR16) need more than one row of input pads, and the keepers K1 and K2 are narrower than a contacted diffusion, so both come with those cells.

The placer finds each device's place by its drain. A device on `foot` is a foot finger, from VSS. One on `dynamic` is a pull-down from `foot`, and its gate must be a data input that no other pull-down takes. A PMOS on `dynamic` is the precharge device if its gate is CK and the keeper otherwise, and both come from VDD. A device on Y belongs to the output inverter, whose gate is `dynamic`. Every data input needs exactly one pull-down, and no input may take the name of a net that the placer draws itself (CK, Y, the template's ports, `dynamic` and `foot`). A's pull-down goes first in the strip whatever its place in the list, because A comes down from the data track. The keeper's gate must be Y, or a net that no other terminal and no port uses, which gets a pad of its own. That second form is the planted fault `keeper_feedback_cut`. The foot fingers must all be on CK, or all on A, which a poly bridge under the strip joins (the planted fault `foot_gate_on_data`). So a keeper gate on `dynamic`, a keeper or precharge source on Y, or an output gate on `foot` is refused, where an earlier placer drew its usual wiring and left LVS to find the difference.

### Sizing

Until the sizing search exists, `sizing/dom_or4_k3.tcl` holds a first sizing, which was not searched. The strip width is the one the placer draws, so the foot takes three fingers (2.22 um in all). A high-skew output stage (a 0.60 um NMOS and two 1.20 um PMOS fingers) switches early on the falling dynamic node. Its NMOS is no narrower, because Y must still settle after a precharge into 60 fF at the slow corner within the characterisation window. The keeper is the K3 rung, 0.30 um at 0.13 um.

| device | fingers | width per finger (um) |
|---|---|---|
| precharge | 1 | 0.30 |
| keeper (K3) | 1 | 0.30 |
| pull-down, each input | 1 | 0.74 |
| foot | 3 | 0.74 |
| output NMOS | 1 | 0.60 |
| output PMOS | 2 | 1.20 |

The specification's rows for the cell (evaluation delay, keeper hold, keeper restore and noise) are `[[spec]]` rows of `signoff/lineslice.toml`, run on the extracted netlist by `benches/dom_or4_*.sp`.

## DOE NOR (`doe_nor`)

`lineslice gen doe_nor -fanin N -keeper Kn` builds `doe_norN_kn`. Its dynamic stage is the one of `dom_orN_kn`, with the same sizes from `sizing/dom_orN_kn.tcl`: precharge PMOS, parallel pull-down, foot on CK and keeper. The output stage is a NAND2 of the dynamic node and a delayed clock, followed by an inverter to Y. Two inverters on CK make the delayed clock (`ck_delayed`), and a feedback inverter of its own drives the keeper, because the NAND output stays high until the delayed clock rises. The delayed clock drives the NAND's NMOS next to its output, since it arrives last. The Liberty function is `Y = CK & !(A|B|...)`. The ports and pins are those of the domino OR.

The gate evaluates when the delayed clock opens the NAND. With every input low the dynamic node stays high, and Y rises later than the domino OR's Y would: 104.25 ps after CK against 91.32 ps at typ, in the two evaluation delay rows of the sign-off run at ca006b2. An input that is high before CK rises must pull the dynamic node down before the delayed clock arrives, or Y pulses. Each input therefore carries a setup time to CK rising, which char measures and our own bench checks. An input that falls while CK is high changes nothing, because the node stays discharged. So the sign-off configuration gives the cell `vectors` in which inputs rise only while CK is high and fall only while it is low.

### Floorplan

Left of x = 5.5 um the slice is the domino OR's dynamic stage, drawn by the same code. The output stage follows in five islands of diffusion, each with its NMOS below and PMOS above on straight gates:

| island | NMOS | PMOS | gate |
|---|---|---|---|
| feedback inverter | feedback, VSS | feedback, VDD | dynamic, contacted under the NMOS on the bus from the strip |
| NAND | VSS, stack, nand | VDD, nand, VDD | dynamic (poly bridge in the gap from the feedback inverter), delayed clock (pad above the PMOS) |
| second delay inverter | ck_delayed, VSS | ck_delayed, VDD | ck_inverted, pad in the gap joined to the first inverter's output |
| first delay inverter | ck_inverted, VSS | ck_inverted, VDD | CK, pad above the PMOS |
| output inverter | Y, VSS | Y, VDD, Y | nand, pad in the gap |

The islands have devices of different widths, and a contact shared between two widths would bring a gate within 0.07 um of the wider diffusion, so each island has its own diffusion. The feedback inverter's output rises to the route at the keeper pad's height, which the domino OR uses for Y, so the keeper is fed from the right without crossing a VDD bar. The gap bus from the precharge drain therefore cannot reach the feedback inverter, and it joins the bus under the strip by a Metal2 riser right of the last input's pin instead. The riser stands 0.42 um right of that pin, so that its lower landing keeps M2.b to the Metal2 bar with which `chain` ties the pin low (Chains, Ties).

Three nets use Metal2. CK rises from the stub past the clock tracks, runs over the stage at y = 3.40 um (the one height at which Metal2 clears A's Metal2 column) and drops onto the first delay inverter's pad. The delayed clock runs at y = 2.805 um to the NAND's pad, and the NAND output at y = 1.00 um to the output inverter. The layout labels `dynamic` and `ck_delayed`, which the benches probe.

With an input swapped onto the NAND's other NMOS (the planted fault `doe_nand_swap`), the placer turns the stack round so the NMOS on the dynamic node still sits next to the feedback inverter, and only the NAND's two outer contacts change places.

The first layout fixed the width at 21 + 9N/8 columns, three columns more than the plan's first estimate. `doe_nor4_k3` is 26 columns (12.48 um) wide. At 25 columns the output inverter's PMOS came within 0.15 um of the right edge, inside the 0.31 um that its NWell must overlap it (NW.c).

### Limits of the DOE stage

| item | range |
|---|---|
| dynamic stage | as for the domino OR, but the keeper 0.30 to 0.45 um; one foot finger at fan-in 2 breaks M1.b, which Magic's DRC refuses |
| feedback inverter | one finger each, 0.30 um |
| NAND NMOS | one finger each, of one width, 0.63 to 1.13 um |
| NAND PMOS | one finger each, 0.30 um |
| first delay inverter | NMOS 0.30 to 1.13 um, PMOS 0.30 um |
| second delay inverter | NMOS 0.30 to 0.60 um, PMOS 0.48 to 1.20 um |
| output NMOS | one finger, 0.30 to 0.62 um |
| output PMOS | one or two fingers of one width, 0.315 to 1.20 um |

The keeper, the output inverter and the second delay inverter's PMOS have narrower ranges than in the domino OR, and the NAND NMOS a higher floor, because past these limits the DOE stage breaks Magic's DRC (M1.b beside the keeper pad and the output NMOS, M1.d on short output and delay PMOS bars, Gat.c where the delayed clock's poly crosses a short NAND NMOS). Each limit was found with the other devices at their committed sizes, and each has a gen case at the limit, which is drawn and matched by `signoff extract`, and one a grid step past it, which is refused. A probe of this change then drew every limit at its maximum, every limit at its minimum and several pairs of them, at fan-in 2 to 5, and `signoff extract` matched each. Other combinations were not tried, and Magic's DRC still refuses any that breaks a rule before the cell is saved.

The DOE gate adds places for its own devices, again by drain, and its inputs may not take their net names either. The feedback inverter drives `feedback` from `dynamic`, the delay pair drives `ck_inverted` from CK and `ck_delayed` from `ck_inverted`, and the output inverter drives Y from `nand`. The keeper's gate must be `feedback`. The NAND's PMOS pull `nand` up from VDD, one on `dynamic` and one on `ck_delayed`. Its two NMOS form one stack through `nand_stack` from VSS to `nand`, one on each of those gates, in either order, at the width of the one on `dynamic` (the swapped order is the planted fault `doe_nand_swap`). Since the islands are symmetric, a stack device may name either end as its drain.

### Sizing

`sizing/doe_nor4_k3.tcl` holds the DOE gate's own devices, a first sizing that was not searched. The delay pair is skewed for the rising edge of CK (a wide first NMOS and a wide second PMOS), which puts the delayed clock 41.3 ps after CK at typ (the evaluation delay less the output stage, 104.25 less 62.91 ps, two rows of the sign-off run at ca006b2 on the same stimulus). The NAND's NMOS are 1.10 um, as tall as their island allows, because the stage from the delayed clock to Y is most of the evaluation delay. With an input high from precharge, Y peaked at 0.23% to 0.41% of VDD over the three corners (row `doe_nor4_nopulse`, sign-off run at ca006b2), so the delay pair need not wait longer for the node.

The NAND's PMOS are the weak part of this sizing. An input that rises while CK is high pulls the dynamic node down, and the NAND output must then rise through one 0.30 um PMOS before the output inverter pulls Y low. At typ and the standard point A to Y takes 260.1 ps, against 62.40 ps for `sg13g2_nor4_1` (`doc/datasheets/doe_nor4_k3.md`, from the libraries committed at 5e7fb9d). The PMOS are held at 0.30 um because the delayed clock reaches its NAND gate by a pad above them, which leaves no height for wider ones; the sizing search, not built yet, is where that trade is to be made.

| device | fingers | width (um) |
|---|---|---|
| feedback inverter NMOS, PMOS | 1, 1 | 0.30, 0.30 |
| first delay inverter NMOS, PMOS | 1, 1 | 1.00, 0.30 |
| second delay inverter NMOS, PMOS | 1, 1 | 0.30, 1.20 |
| NAND NMOS (each) | 1 | 1.10 |
| NAND PMOS (each) | 1 | 0.30 |
