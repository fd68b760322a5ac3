# lineslice

lineslice draws pitch-matched dynamic-logic slices (domino and Delayed Output Evaluation) for gate-level pipelines in IHP SG13G2 at 1.2 V. It runs inside Magic 8.3 with the kit's tech file, generates every slice from a transistor topology in `cells/`, and tiles slices by abutment. Each slice is a LEF block with its own views: Magic layout, SPICE schematic, LEF, Verilog and Liberty at three corners.

The library holds the footed domino OR4 `dom_or4_k3`, the DOE NOR4 `doe_nor4_k3`, the static output inverter `inv_1`, the three-phase clock driver `clkdrv3` and the tap and row-end slice `tap_end`, with three-bit arrays of each (R0, MX, R0), and the rows `tap_end inv_1 inv_1 tap_end` (`row_tap_inv`, with a three-bit array of its own), `tap_end dom_or4_k3 inv_1 tap_end` (`row_tap_dom`) and `tap_end clkdrv3 inv_1 tap_end` (`row_tap_clkdrv3`). The chains `chain_dom4_k3` and `chain_doe4_k3` place ten stages of the domino or DOE slice behind the clock driver `clkdrv3`, and `chain_doe4_k3_s16` sixteen. Everything else the plan names is listed in `signoff/pending`, one row each.

## Set-up

The machine needs Magic 8.3, ngspice, netgen, KLayout, Icarus Verilog, Yosys, OpenSTA, OpenROAD, tclsh and the kit under `$PDK_ROOT` (default `/opt/pdk`). Sign-off is the command `signoff`, installed on the machine, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make          # build and characterise every cell into build/ and views/, and regenerate doc/template.md and the datasheets
make test     # what CI runs
```

`make` runs gen in batch Magic, then `signoff extract` and char (ngspice, three corners) in tclsh, then views in batch Magic again, because the Verilog takes its delays from the typ Liberty.

`make test` is what CI runs. It:

1. runs the unit tests under tclsh, and reads the kit's tech LEF, the site LEF and every committed LEF into OpenROAD (below);
2. checks the rules table against a fresh dump and runs the rules study (below);
3. runs the gen and chain tests in batch Magic, among them the changed topologies of `tests/cases/gen`, which a placer must refuse with the case's message or draw so that `signoff extract` matches the layout with its schematic;
4. confirms that `doc/template.md`, the datasheets and the chain decks `benches/chain_*.sp` are the ones their generators write now;
5. builds and characterises the library into `build/` (its views go to `build/views`, so the committed ones in `views/` are compared with them rather than overwritten) and runs the template check on every slice and tiled cell;
6. runs `signoff run signoff/lineslice.toml` whole, with the specification's benches in `benches/` and the planted faults of `tests/faults/`, each applied to a copy, and `signoff run signoff/chains.toml` whole, where each chain's bench at 1 GHz stands in for its logic and arcs;
7. checks the tap slice's load figures against the extracted capacitance, the datasheet's energy per transition against a second simulation, and the clock-driver row's edges against `clkdrv3`'s Liberty at each phase's load (`make clock-row`, described in `doc/spec.md`);
8. simulates the Verilog of each dynamic slice in Icarus and its extracted netlist in ngspice through one sequence, with inputs that fall while CK is high, and expects the committed combinational models in `tests/cases/state/` to be caught there (`scripts/state_check.tcl`);
9. finds the latest arrival of `doe_nor4_k3`'s input A before CK at each corner and checks the Liberty setup value against it (`scripts/setup_check.tcl`), because sign-off simulates no constraint of a cell with `vectors`;
10. runs each chain's structural Verilog in Icarus with its slices' models against the expected OUT of the chain bench (`scripts/chain_verilog_check.tcl`), and expects the chains built from the combinational models to fail there;
11. measures the supply drop between tap slices of each chain on the slices' own netlists joined by the rails' and stacks' resistance (`make rail-drop`, `doc/rail_drop.md`), where a miss that `signoff/pending` lists is printed and does not fail.

It prints `signoff/pending` at the end and fails when any step fails.

## Using it by hand

```
magic -dnull -noconsole -T $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech -rcfile lineslice.tcl
lineslice gen inv
lineslice gen tap_end
lineslice gen clkdrv3
lineslice gen dom_or -fanin 4 -keeper K3
lineslice gen doe_nor -fanin 4 -keeper K3
lineslice array inv_1 -bits 3
lineslice row row_tap_inv tap_end inv_1 inv_1 tap_end
lineslice gen clkdrv3
lineslice chain -style dom -fanin 4 -stages 10 -phases 3
lineslice char inv_1 -corner typ
lineslice views inv_1
lineslice check inv_1
lineslice datasheet inv_1
```

| command | writes |
|---|---|
| `gen FAMILY ?-fanin N? ?-keeper Kn?` | `build/mag/CELL.mag`, `build/spice/CELL.spice` (the schematic, from the topology), `build/cells/CELL.tcl` (the description char and views read) |
| `array CELL -bits N` | `CELL_xN`, bits alternating R0 and MX so neighbours share a rail |
| `row NAME CELL ...` | a row of slices side by side, data track running through |
| `chain -style dom\|doe -fanin N -stages S -phases 3 ?-keeper Kn?` | `chain_domN_kn` or `chain_doeN_kn` (`_sS` appended unless S is 10): taps, `clkdrv3`, S stages and a load, each stage's phase and ties chosen by Via1 in the top cell, with its schematic and description from the placement list (`doc/chains.md`) |
| `char CELL -corner typ\|slow\|fast\|all` | runs `signoff extract`, then ngspice in `build/char/CORNER/CELL/`, and writes `build/lib/lineslice_CORNER.lib` from every cell characterised at that corner |
| `views CELL` | `build/lef/CELL.lef`, `build/verilog/CELL.v` (with specify delays from the typ Liberty, or for a chain one instance a slice), and copies of the four views in `views/CELL/` and of the three libraries in `views/lib/` |
| `rules -dump FILE` | the rules table: every statement of the DRC section of the kit's Magic tech file (style drc, variant full), with its kind, layers, value in um, line and the deck rules its message names |
| `rules -probes DIR` | `DIR/probes.gds` and `DIR/probes.tcl`, the rules study's probes (in Magic) |
| `check CELL` | nothing; confirms the template numbers on the built layout and LEF |
| `datasheet CELL` | `doc/datasheets/CELL.md`, the cell beside its nearest kit gate, from the committed Liberty |

`char` runs in tclsh (`tcl/lineslice/char_cli.tcl`), so it can wait on its ngspice jobs; inside Magic the subcommand calls it. Unknown subcommands, families and options give a one-line error naming what is allowed. A placer draws its device list exactly or refuses it with a one-line error that names the device and the terminal, before anything is written (`doc/slices.md`).

The placers take every distance that a design rule defines from the rules table, `tcl/lineslice/rules_ihp_sg13g2.tcl`, which `rules -dump` writes from the kit's tech file and CI holds current. A lookup goes by the deck's rule name (`rule Cnt.a`, or `rule PWB.f -layers {psd}` where one name has two values). The map in `tcl/lineslice/rules_names.tcl` turns the names of Magic's messages into deck rules, with the offset where a message is an expression (`V1.b - 2 * M2.c`) and the right name where it is misspelt (`Cnd.d`), and `tcl/lineslice/rules_corrected.tcl` would carry the deck's value of any rule that Magic holds looser. The package refuses to load when the 0.54 um stack gate pitch is less than Gat.a + 2 x Cnt.f + Cnt.a or the 0.42 um track pitch less than M1.a + M1.b.

The LEF of a cell is what Magic's `lef write` gives, with two changes made in `tcl/lineslice/lef.tcl`. The obsolete NOWIREEXTENSIONATPIN statement is dropped, and so is every port shape on a layer that is not a routing layer of the kit's tech LEF (`sg13g2_tech.lef`). Magic puts the gate poly of an input into that input's port, but no via of the kit reaches GatPoly, so a router can neither use that poly nor be blocked by it. We drop it rather than move it to OBS. OBS keeps exactly what Magic writes, which includes the poly of inner nets. A pin that has no routing-layer shape left cannot be reached, and `views` refuses it. The Metal3 tracks between the clock straps are then added to OBS. `make lef-read` reads the kit's tech LEF, the site LEF and every `views/*/*.lef` into OpenROAD (`openroad -exit -no_init`) and fails on any warning or error, on a file that OpenROAD does not report, or when OpenROAD does not run. `make lef-read-negative` expects the same read to fail on `tests/cases/lef/read_nowireextension.lef`.

`make rules` (part of `make test`) runs the rules study. Magic draws every statement at its value and one grid step (0.005 um) below in a cell of its own, the kit's `run_drc.py` checks the one GDS without density rules, and `scripts/rules_study.tcl` credits each marker to its probe by position, judges each statement and writes `doc/rules.md`, which must match the committed report. A statement passes when both tools leave the probe at the rule clean and flag the one below it with that rule. The study fails when a finding or a broken probe is missing from `signoff/pending` (rows `project:rules:RULE` and `project:rules:probe:RULE`) or a listed one no longer occurs. `make rules-doc` writes the report again after a change. The study needs `$PYTHON_EXE` to be a Python with the `klayout` module.

The template numbers live in `tcl/lineslice/template.tcl`, and `doc/template.md` is generated from it. The placers and the floorplans and first sizings of the domino and DOE slices are described in `doc/slices.md`, and the sizing records are in `sizing/`. The specification, with the characterisation conventions and the cross-checks, is `doc/spec.md`, the datasheets are in `doc/datasheets/`, the review of the plan is `doc/design_review.rst`, and `doc/budget.md` holds the run times.
