# Chains

A chain is one dynamic slice repeated along a row by abutment, behind the clock driver, with the phase of every stage and the ties of its unused inputs picked by vias in the chain's own top cell. The slices are placed as they are, all R0, so every junction in a chain is a junction the template already promises. We use chains to prove the clock driver, the phase-select vias and the slice junctions, and as the device under test of the chain study.

```
lineslice chain -style dom -fanin 4 -stages 10 -phases 3
lineslice chain -style doe -fanin 4 -stages 16 -phases 3 -keeper K3
```

Style `dom` places `dom_orN_kn` and style `doe` places `doe_norN_kn`. The keeper is K3 unless `-keeper` names another. The cell is `chain_domN_kn` or `chain_doeN_kn` for ten stages, and any other stage count is appended, so sixteen DOE stages of fan-in 4 make `chain_doe4_k3_s16`.

## Placement

From the left edge, the chain places a `tap_end`, `clkdrv3`, the stages with a `tap_end` after every third one, one more stage as a load, and a closing `tap_end`. For ten stages that is:

```
tap_end clkdrv3 1 2 3 tap_end 4 5 6 tap_end 7 8 9 tap_end 10 11 tap_end
```

Stage 11 is there so that stage 10 drives a real gate, and nothing is measured on it. With three stages the tap after stage 3 comes before the load, and with one stage there is no tap between the driver and the closing tap.

The data track runs from the chain's left edge through the first tap and the driver into stage 1's A. Each stage's Y meets the next one's A by abutment, through a tap where one stands between. The load's Y runs on through the closing tap and ends at the right edge.

## Phase select

Stage s (the load too) runs on phase (s mod 3) + 1, so stage 1 takes CK2, stage 2 CK3 and stage 3 CK1. Every dynamic slice brings its CK net out as a Metal1 stub at y = 1.68 um under all three Metal2 clock tracks, and the chain drops one Via1 where the stub crosses the chosen track. For a stage on CK2 that starts at x = x0, the cut is centred at (x0 + 0.72, 1.68). Before it draws, the chain confirms that the stub covers the via landing under the track it picks.

## Ties

Every signal input other than A is tied to VSS. Each of these Metal2 pins ends 0.105 um above the bottom edge over a Metal1 tab of the VSS rail, and the chain places one Via1 on each, at the pin's column with its bottom edge on the pin end (y = 0.205 um at the centre).

One Via1 alone breaks the kit's end enclosure of Metal2 (M2.c1, 0.05 um from the cut in one direction). The pin is only as wide as Magic's Via1 (0.20 um), and it cannot reach lower to enclose the cut from below, because two chains flipped about a shared VSS rail must keep M2.b (0.21 um) between their pin ends. We therefore draw a Metal2 bar 0.20 um tall along the pin ends, from 0.145 um left of the first tied pin to 0.145 um right of the last, so that every cut is enclosed from the side. The bar only joins nets that are VSS already. A chain refuses a slice whose tied pins end at different heights or that has an untied Metal2 pin under the bar.

On the right, the bar would come within M2.b of the DOE slice's dynamic riser, so the DOE placer places the riser 0.42 um right of the last input's pin. At 0.41 um a DOE chain failed Magic's DRC by 0.006 um at every stage.

## Ports and nets

| port | direction | where it is labelled |
|---|---|---|
| IN | input | Metal3 data track at the left edge |
| OUT | output | Metal3 data track at the right end of stage S |
| PH1, PH2, PH3 | input, clock | `clkdrv3`'s own Metal2 input pins |
| VDD | power | Metal1 rail of the first tap |
| VSS | ground | Metal1 rail of the first tap |

The schematic has the ports in this order. Inner nets carry labels too, so that benches can probe them by name:

| net | what it is |
|---|---|
| CK1, CK2, CK3 | the clock tracks, driven by `clkdrv3` |
| Ns | Y of stage s, for every stage but stage S |
| N(S+1) | Y of the load, which runs on through the closing tap |

OUT is labelled inside the chain, because the load follows stage S. A router reaches it from Metal4.

## Schematic, description and views

Like the arrays and rows, the chain writes its schematic from the placement list and never reads it back from the layout. There is one subcircuit instance a slice, named X0, X1 and so on from left to right, with the phase in the stage's CK net and the ties as VSS:

```
X2 IN VSS VSS VSS CK2 N1 CK1 CK2 CK3 VDD VSS dom_or4_k3
```

The description in `build/cells` keeps the instances, ports, style, fan-in, keeper, stage count, the load's number and each stage's phase, so that a later Magic session can write the views. `views` writes the LEF from the layout, as for every cell, and a structural Verilog model with one instance a slice, named as in the schematic, the ties as `1'b0` and no supplies. The slices' own models hold the logic, so the chain's model is read together with them:

```
dom_or4_k3 X2 (.A(IN), .B(1'b0), .C(1'b0), .D(1'b0), .CK(CK2), .Y(N1), .CK1(CK1), .CK2(CK2), .CK3(CK3));
```

## Built chains

`make library` builds three chains after the slices, and `make views` writes their views:

| cell | slice | stages | width (um) |
|---|---|---|---|
| `chain_dom4_k3` | `dom_or4_k3` | 10 | 153.12 |
| `chain_doe4_k3` | `doe_nor4_k3` | 10 | 205.92 |
| `chain_doe4_k3_s16` | `doe_nor4_k3` | 16 | 288.48 |

The widths include `clkdrv3` at its first layout's 49.44 um, so they move with the driver's sizing.

The sixteen-stage chain is the clock-driver row of the specification, measured into the widest first-release slice until `dom_or16_k3` exists.

## Sign-off

The chains are signed off in their own configuration, `signoff/chains.toml` (kind cells, kit ihp-sg13g2, corners typ and slow). Each chain is a block (`row = false`) with the same layout and LEF paths as the library cells. The slices are not cells of that configuration, so the schematic and the Verilog of each chain are listed together with the slices' own. Without the slices' models the logic check cannot compile the chain's structural Verilog.

A chain has no Liberty. Its chain bench at 1 GHz (described in the specification, under Chains) stands in for logic and arcs, as a `[[bench]]` per chain and a `[[cell]]` entry that names it with a reason, and its rows hold the count of wrong OUT samples at 0 at typ and slow. `make test` runs `signoff run signoff/chains.toml` whole. The sixteen-stage chain lags IN by more whole cycles than the bench's 4 fill cycles, so it has no chain bench, and the logic check simulates its extracted netlist against its Verilog instead.

## Refusals

A bad option is refused in one line before anything is read or written: a style other than dom or doe, a fan-in outside 1 to 16 or not a whole number, a stage count below 1, a phase count other than 3, and an unknown keeper. So is a slice that is not built (for example `-fanin 8`, while `dom_or8_k3` does not exist, or a missing `clkdrv3` or `tap_end`), or one drawn from another device list than its topology gives now. The chain must pass Magic's DRC before it is saved, and older files of its name are removed first, so a refused chain leaves no layout, schematic or description behind.
