# Rail drop

A chain draws its supply through the Metal1 rails of its slices, and the rails are fed only where a slice carries supply stacks up to the block's Metal4 stripes: every `tap_end` (one pair of stacks) and `clkdrv3` (a pair over each phase). The worst VDD drop and the worst VSS rise at any slice must stay below 2% of VDD (24 mV) at 1 GHz, typ. Review row L1 adds the head of the chain (`tap_end`, `clkdrv3`, stages 1 to 3 and the tap after them) at the most via resistance, because the driver draws the largest current. The bench is `scripts/rail_drop.tcl`, and `make rail-drop` runs it on the three chains of `signoff/chains.toml`.

## The supply network

We build the supply network ourselves from the chain's placement, because sign-off's extraction cannot feed the rails at the stacks (see below). The bench reads the slices' order and left edges from the chain's layout and their nets from its schematic, and simulates each slice with its own extracted netlist (`build/extracted/CELL.spice`, written by `signoff extract signoff/lineslice.toml CELL`). A slice's VDD and VSS join the rails at the slice's centre. The rails are 0.22 um wide, so a rail piece between two points d apart is R_sheet x d / 0.22 um.

The driver is 49 um wide and each phase sits around its own pair of stacks, so it is not drawn at its centre. Every device that is reached from PHk or CKk through nets other than the supplies belongs to phase k, and so does a capacitor from such a net to a supply. The bench writes a copy of the driver's netlist (`clkdrv3_phases`) whose phase k draws from its own ports, joined to the rails under the PHk pin. Everything else in the driver (the data track's capacitance) stays at the centre. Lumped at its centre, the driver gave 11.95 mV and 20.38 mV for the two figures of `chain_dom4_k3` below, against 12.96 mV and 22.59 mV split, because the centre draws phases 1 and 3 through the middle pair of stacks.

Every supply stack is modelled as the placer draws it from the template's `supply_*` numbers. Four Via1 cuts join the rail to a Metal2 bar at their own positions, and the bar carries current between them. A Metal2 column (0.63 um wide) runs from the bar to the Metal3 pad, and two Via2 cuts with a Via3 stacked on each reach the Metal4 stripe. The stripes are ideal sources. At typ one stack comes to about 11.3 ohm from the rail to its stripe:

| part | typ (ohm) | most (ohm) |
|---|---|---|
| four Via1 in parallel | 2.25 | 5.00 |
| Metal2 column, VSS (0.625 um) or VDD (1.045 um) | 0.09 or 0.15 | 0.10 or 0.17 |
| two Via2 in parallel | 4.50 | 10.00 |
| two Via3 in parallel | 4.50 | 10.00 |

The bar and the rail between the cuts add a few tenths of an ohm. The bench prints the resistance from each slice's centre to its stripes, with every stack of the chain in parallel (4.7 ohm at the driver, 5.6 to 7.9 ohm elsewhere in `chain_dom4_k3`).

### Resistances

| layer | typ | most | unit | source in the kit |
|---|---|---|---|---|
| Metal1 rail | 0.115 | 0.145 | ohm/sq | SG13G2 Process Specification Rev. 1.2, section 2.13, SNAKEM1 |
| Metal2 bar and column | 0.088 | 0.103 | ohm/sq | same, section 2.13, RSMET2 |
| Via1, Via2, Via3 | 9 | 20 | ohm/cut | same, section 2.14, RVIA1, RVIA2, RVIA3 |

For Metal1 we take the snake, measured on a 0.16 um line, rather than the sheet resistance RSMET1 (0.110 and 0.135 ohm/sq), because the rail is a narrow line and the snake reads higher. The kit's Magic extraction rules (`libs.tech/magic/ihp-sg13g2-extract.tech`, the default variant and `hrhc`) carry the same RSMET and RVIA values, and so does its ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`) at typ.

"Most" puts every sheet and every via at its maximum at once, as the kit's `hrhc` extraction corner does. That is stricter than L1, which asked for the vias alone at their most. With the vias at 20 ohm and both metals at typ, the head figures come to 21.11 mV for `chain_dom4_k3` and 22.78 mV for `chain_doe4_k3`, but the bench judges the stricter case.

## Why not sign-off's extraction

With the default `parasitics = "c"`, each supply of a cell is one node. With `parasitics = "rc"` (tried on `row_tap_dom` and on `chain_dom4_k3` in temporary copies of the configurations, with `signoff extract`), each supply becomes a resistor tree rooted at the port's label on the first tap slice's Metal1 rail and ending at transistor terminals. In `chain_dom4_k3` the tree holds 291 resistors on VDD and 572 on VSS. No stack and no stripe is a node of it, so the rails cannot be fed where a block feeds them. In `row_tap_dom` the branches to the transistors' bulk terminals on VSS are 0.8 to 424 kohm.

For the same reason the bench is not a `command` bench of `signoff/chains.toml`. Sign-off requires a command's figures to come from `$SIGNOFF_NETLIST`, and a trial with a command that did not read it was refused with "never read $SIGNOFF_NETLIST, so its figures are not this circuit's". That netlist is the chain flattened, with each supply as one node (or the tree above), so it has lost the slices' places along the rail and the stacks. The pending row therefore carries a `tool:` reason, and `make rail-drop` stands in. The bench does read the chain's own extracted netlist (`-netlist`), and fails unless it holds exactly the devices (model, W and L) of the slices' netlists that it simulates, so a stale slice netlist cannot pass.

## Stimulus and measurement

PH1 to PH3 get the overlapped three-phase clock of the chain bench: period 1 ns, phase k rising at (k-1)/3 ns, high for 0.5 ns, with 20 ps edges. IN is 1 in even cycles and 0 in odd ones, and it behaves as a domino output of the phase before stage 1, rising and falling 100 ps after that phase's edges. A run has 4 fill cycles and 8 observed cycles. Each slice's lowest VDD and highest VSS are taken over the observed 8 ns at every place the slice draws from, and the worst place counts for the slice. The transient step is 5 ps, and ngspice runs one thread. A 1 ps step moved no slice's figure on `chain_dom4_k3` by more than 0.11 mV, and the two judged figures by 0.01 mV and 0.11 mV, both down.

A chain that does not run draws almost nothing, and its drop would pass. So the bench samples OUT just before its stage's clock falls in every observed cycle, and it fails unless OUT alternates from cycle to cycle, clear of VDD/2.

The bench runs twice in parallel, once with typical resistances and once with every resistance at its most. It prints a table of every slice and then the two figures that are judged:

| figure | slices | resistances | passes when |
|---|---|---|---|
| `rail_drop_mv` | every slice | typ | below 24 mV |
| `rail_drop_head_most_mv` | first slice to the second tap slice | most | below 24 mV |

A drop of exactly 24 mV fails, and a figure that fails is printed as `miss`. The script exits 1 when a figure misses or the chain does not run, and it fails on a missing layout, schematic or slice netlist, a driver phase that draws nothing, a garbled log or a missing measurement.

## Results

The figures below come from the tree of commit 8af40ab (clkdrv3's first layout, 103 columns, and the chains of `make library`), at typ and 1 GHz. `clkdrv3` was extracted through a temporary configuration, because `signoff/lineslice.toml` did not list it yet. The worst place is the driver in every case, at its PH3 pin with typical resistances and at its PH1 pin, next to the first tap slice, at the most.

| chain | `rail_drop_mv` | `rail_drop_head_most_mv` | verdict |
|---|---|---|---|
| `chain_dom4_k3` | 12.96 | 22.59 | passes |
| `chain_doe4_k3` | 14.58 | 24.33 | miss (head, VDD at the driver's PH1) |
| `chain_doe4_k3_s16` | 15.90 | 26.38 | miss (head, VDD at the driver's PH1) |

In `chain_dom4_k3` the drop falls off quickly past the head. At typ stage 1 sees 8.8 mV on VDD and stage 4, behind the second tap, 2.8 mV. Both DOE chains miss the limit in the head at the most resistance. L1 named a second stack per net or decoupling in `clkdrv3` for the case that the head misses.

## Tests

`tests/test_rail.tcl` checks the network builder on a hand-worked pair of slices, a tap with one stack on each net and a stage beside it. Their resistances to the stripes are worked out in closed form (17.7 ohm from the stage to the VDD stripe), and an ngspice operating point of the same network must give a 17.7 mV drop for 1 mA drawn at the stage. The tests also cover a mirrored tap, a place where a slice draws apart, the split of a hand-written driver into its phases, the worst of unequal drops in both orders and the head's subset of them, 23.999 mV against 24 mV, missing and garbled values, logs and netlists, and two short chains in `tests/cases/rail/chain` run through the whole script.
