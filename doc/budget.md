# Run-time budget

CI must finish within 60 minutes on the machine that runs it, and we hold `make test` under 50 minutes on two cores. Each figure below names the commit it ran on. Times are wall-clock, measured with `/usr/bin/time` from an empty `build/` on this machine (8 cores, AMD EPYC).

| commit | what ran | 8 cores | `taskset -c 0,1` |
|---|---|---|---|
| 660e945 | `make test`: unit tests, gen tests in batch Magic, library build (two slices, their arrays, the row and its three-bit array), template check, `signoff run signoff/lineslice.toml` | 14.6 s | 22.4 s |
| 50c8c9f | `.ci/run` on a clean clone with an empty HOME: the above plus the tap load cross-check | 15.4 s | 21.7 s |
| a57a95d | `.ci/run` on a clean clone, after the tap supply stacks gained their extra cuts | 17.9 s | 23.8 s |
| 33dce38 | `.ci/run` on a clean clone, now with char of the six cells at three corners, the views after it, the datasheet check and the energy cross-check | 60.9 s | 129.6 s |
| 33dce38 | of which char alone (`char:` line of `build/char.log`), 18 runs of ngspice | 19.6 s | 50.4 s |
| 2e5152e | `.ci/run` on a clean clone, with `dom_or4_k3`, its three-bit array and the row `row_tap_dom` (nine cells), their specification benches and the two planted faults in sign-off | 340.9 s | 940.7 s |
| 2e5152e | of which char alone, nine cells at three corners in decks of about 15 s each | 246.4 s | 715.6 s |
| ca006b2 | `.ci/run` on a clean clone, with `doe_nor4_k3`, its three-bit array and the row `row_tap_doe` (twelve cells), their specification benches, three planted faults, the state checks and the setup check | 976.8 s | not run |
| ca006b2 | of which char alone, twelve cells at three corners, the three-bit arrays from their slices' tables | 518.4 s | not run |
| 5e7fb9d | `.ci/run` on a clean clone, the same build and checks, with the state check's and sizing readers merged | not run | 2507.9 s |
| 5e7fb9d | of which char alone | not run | 1529.7 s |
| 316be03 | `.ci/run` on a clean clone, the same build and checks, with the placers' device-list checks and 52 gen tests in batch Magic, four of them matched by `signoff extract` | 584.5 s | not run |
| de26c5b | `.ci/run` on a clean clone, with 76 gen tests, twelve of them matched by `signoff extract` | not run | 1595.6 s |
| de26c5b | of which char alone | not run | 1044.9 s |
| a87e35a | `.ci/run` on a clean clone, now with the rules table against a fresh dump and the rules study | not run | 1641.7 s |
| a87e35a | of which char alone | not run | 1036.1 s |
| a87e35a | `make rules` alone: the dump against the table, 452 probes drawn and checked in batch Magic, one run of the kit's `run_drc.py` on them, and the study | 41.1 s | 76.3 s |
| 10c923b | `.ci/run` on a clean clone, now with `clkdrv3`, `clkdrv3_x3` and `row_tap_clkdrv3` (fifteen cells), the OpenROAD read of every LEF, the chain tests, `signoff run signoff/chains.toml` on three chains with their benches, the chains' Verilog in Icarus, the rail-drop bench and the clock-row check; it stopped at its last step (`make clock-row`, a few seconds), whose load record was committed after this commit | not run | 3617.5 s |
| 10c923b | of which char alone | not run | 2082.4 s |
| 9d70d37 | `.ci/run` on a clean clone, the same build and checks, passed | 1784.4 s on six cores (`taskset -c 2-7`), beside the two-core run | not run |
| 9d70d37 | of which char alone | 929.3 s on six cores | not run |
| 2307ea1 | `.ci/run` on a clean clone, with `row_tap_doe` withdrawn (fourteen cells), passed | 2406.5 s on six cores (`taskset -c 2-7`), beside a two-core run of the same tree that was stopped in sign-off | 5250.5 s, with `make char` of 904e916 on cores 2 to 7 over its last 27 minutes |
| 2307ea1 | of which char alone | 1065.1 s on six cores | 2740.4 s |
| 904e916 | `make char` on a clean clone, the same day as the runs of 2307ea1, beside the two-core run | 1519.5 s on six cores | not run |
| 15f69e7 | `.ci/run` on a clean clone, the same build and checks, passed, with no other run of ours on the machine | not run | 4936.4 s |
| 15f69e7 | of which char alone | not run | 2313.2 s |

Of the sign-off run at ca006b2 on 8 cores, arcs takes 249 s and logic 78 s, the liberty check 23 s, the planted faults 20 s, the kit's KLayout DRC 18 s and the specification benches 11 s, and the remaining checks 2 to 8 s each. On two cores at 5e7fb9d, arcs took 762 s and logic 162 s, and the run stayed 8 minutes inside the 50 that we hold. On two cores at de26c5b, arcs took 394 s and logic 100 s. That run built, characterised and signed off the same twelve cells as the one at 5e7fb9d, and we have not found why it took 912 s less, so we plan on the slower figure. The gen tests at f6e86ea (89 of them, fifteen matched by `signoff extract`) took 22.8 s alone under `taskset -c 0,1`. After sign-off, the state checks, the setup check and the cross-checks take about 2 minutes on 8 cores, most of it ngspice on one core at a time.

The rules study adds about a minute and a quarter on two cores, most of it the deck's run, which splits into as many parts as there are cores. At a87e35a a second `.ci/run` on six cores (`taskset -c 2-7`), running beside the two-core one, passed in 778.6 s.

The dynamic cells dominate char. The CK arc of each domino bit is screened over its 15 side states, and then the whole grid runs for the slowest. Runs are split into decks of about 15 s, so that no one cell sets the wall time, and the pool starts the largest decks first. The DOE slice adds 36 setup bisections of 15 trials at each corner. On the tree before ca006b2, with every array characterised in full, char of the twelve cells took 1092.7 s on 8 cores, and its decks together ran 6604 s (the sum of each deck's own wall time, eight at a time), 57% of it in the two dynamic arrays. That tree was never committed, so it has no row. Since ca006b2 a three-bit array takes its slices' tables and simulates only the standard point, its capacitances and its leakage (`doc/spec.md`, Characterisation), and in the build whose views ca006b2 committed the decks together ran 2984 s, 45% of it in `row_tap_doe`. The chains and the study are not built yet. The plan's estimate for the whole library, with characterisation, is 47 minutes on two cores, and each later issue adds its own line here.

## Over budget since the clock driver

At 10c923b `make test` took 3617.5 s on two cores. That is past the 50 minutes that we hold and, by about 20 s, past the 60 minutes that CI allows, so this part of the budget is not met and is listed in `signoff/pending` as `project:budget:two_core`. Two steps grew. Char went from 1036.1 s to 2082.4 s, because `clkdrv3` and its array carry a load grid of their own up to 250 fF on a netlist of 144 and 432 devices, and the array's shared PH inputs drive three drivers at once, so it cannot take its slice's tables. `row_tap_clkdrv3` is characterised in full, like the other rows. Sign-off of `signoff/lineslice.toml` took about 17 minutes (arcs 987 s and logic 474 s, against 762 s and 162 s at 5e7fb9d), and `signoff/chains.toml` about 2 minutes. Char started 3 minutes after `.ci/run` began and ended at 38 minutes, and sign-off of both configurations ended at 57.

No lever of the plan that is open today closes the gap, and we eased no check to close it. The next lever is the one the plan names for the rows: a mixed abutment chain `chain_mix` in `signoff/chains.toml`, whose bench stands in for logic and arcs, covers every junction of the rows, and then `row_tap_inv`, `row_tap_inv_x3`, `row_tap_dom` and `row_tap_clkdrv3` leave the Liberty library and char. By the driver's own estimate `row_tap_clkdrv3` adds about 660 s of ngspice time. That step must come before any further cell.

`row_tap_doe` has since been withdrawn, because its DOE slice could not meet setup behind a domino slice on the same clock (design review C6). On six cores on one day, char of 904e916, which still held the row, took 1519.5 s and char of 2307ea1 took 1065.1 s, so the row was 30% of char. The two-core run at 2307ea1 still took 5250.5 s. The machine ran slower that day than at 10c923b, and sign-off's arcs and logic checks took 1477 s and 742 s on two cores, against 987 s and 474 s at 10c923b for one cell more. Char started 6 minutes after `.ci/run` began and ended at 52, and sign-off of both configurations ended at 82.

At 15f69e7, whose change touched only the specification's text, the two-core run took 4936.4 s with no other run of ours on the machine. Char started 5 minutes after `.ci/run` began and ended at 44, sign-off's arcs and logic checks took 1655 s and 872 s, and sign-off of both configurations ended at 78. The budget is still not met.

