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

Of the sign-off run at 2e5152e on 8 cores, logic takes about 54 s and arcs 60 s, the kit's KLayout DRC about 10 s, the planted faults 10 s and the specification benches 5 s, and the remaining checks 1 to 4 s each. The dynamic cells dominate char: the CK arc of each domino bit is screened over its 15 side states before the whole grid runs for the slowest, and their runs are split into decks of about 15 s so that no one cell sets the wall time. The pool starts the largest decks first. The chains and the study are not built yet. The plan's estimate for the whole library, with characterisation, is 47 minutes on two cores, and each later issue adds its own line here.
