# SAR logic: break-before-make gaps at transistor level, and the block's cost

Written by hand from the runs below. The routed SAR logic (the flow's final netlist with the route of its SPEF) runs at transistor level with the kit's CDL cells and drives the extracted switch cells, array, replica and comparator clock as the top will wire them. The method and the pairs are in the SAR logic notes, section Break-before-make at transistor level.

## Gaps

Every one of the 98 pairs of the two conversions is in the right order at both corners, and no gap lies below 0.1 ns. There is no miss. The figures are those of the routed block of commit e9ccda2, the block that the CI run of that commit signed off.

| Kind | ff, -40 C, 1.32 V (ns) | ff_hot_high (ns) |
|---|---|---|
| sampling ends: top-plate switch off, VIN gates off | 0.868 | 1.213 |
| sampling ends: VIN gates off, driver on | 0.535 | 0.713 |
| trial: VSS driver off, VREF driver on | 0.519 | 0.697 |
| drop: VREF driver off, VSS driver on | 0.551 | 0.729 |
| sampling starts: top-plate switch on, driver off | 0.763 | 1.092 |
| sampling starts: driver off, VIN gates on | 0.393 | 0.561 |

The least gap, 0.393 ns at -40 C, lies between ZERO6 letting go and the VIN gates closing when sampling starts after a conversion that dropped every bit. `make logic-gaps` prints every pair's gap and order.

The earlier routed block of the digital sources of 6e3e78f, routed before the delay cells' supply pins were tied ahead of `set_dont_touch`, gave the same order everywhere and gaps within 0.03 ns of these (least 0.391 ns at -40 C and 0.559 ns at 125 C). The testbench runs at reltol 1e-4. The first runs on that block, at ngspice's default of 1e-3, put the crossings up to 0.28 ns later and moved the gaps by up to 0.19 ns, with the same order and no miss (least 0.370 ns at -40 C and 0.549 ns at 125 C). A run at -40 C with reltol 1e-5 moved no crossing by more than 12 ps and no gap by more than 5 ps against 1e-4 (least 0.388 ns).

A hand check of one pair: two delay cells in the fast_1p32V_m40C Liberty file take 0.240 to 0.29 ns each at a sharp input and 1 to 23 fF of load, so a bit's two cells give 0.48 to 0.58 ns. The trial and drop gaps at -40 C, 0.519 to 0.570 ns, lie inside that range.

## Cost

Three frames (START every 25 cycles, 3.16 us) of the routed block of 6e3e78f's digital sources alone, with its route and no other load, at ss_cold_low on one core. The block holds 276 cells, 2,546 PSP devices, 992 route resistors and 1,077 capacitors to VSS besides the coupling capacitors. Its 36 registers hold 1,152 of the devices, and the 36 tie cells on their unused resets another 144.

| Settings | PSP devices | Equations | Wall (s) | Analysis (s) | Accepted | Rejected | Newton iterations | Codes (expected 182 219 109) |
|---|---|---|---|---|---|---|---|---|
| fast (reltol 1e-4, KLU, 10 ns step) | 2546 | 10001 | 854 | 841.5 | 10190 | 3020 | 56800 | 182 219 109 |
| reference with KLU (reltol 1e-5, 500 ps step) | 2546 | 10001 | 2268 | 2250.6 | 29479 | 10330 | 147186 | 182 219 109 |
| reference (Sparse) | | | 1454 | | | | | stopped at 20.9 ns |

The block costs 5.8 us per PSP device and Newton iteration at the fast settings and 6.0 us at the reference with KLU, close to the figure for added devices in the Converter core notes, section Cost of a conversion. It takes 56,800 iterations over the three frames at the fast settings, where the core alone took 11,356. With the reference tolerances and KLU it takes 147,186 iterations and 2,251 s. The reference with ngspice's Sparse solver spent about 19 minutes in gmin stepping for the operating point and then reached 20.9 ns of the transient in 4 minutes, so it was stopped. The first operating-point step of each cost run is singular at a node of bit 4's first delay cell, and gmin stepping then finds the point. The gap runs needed gmin stepping too, without that warning.

## Runs

| Run | Command | Tree | Date | Cores | Time |
|---|---|---|---|---|---|
| final gaps, both corners | `taskset -c 4,5 make -o .venv/.done logic-gaps` | e9ccda2 (the block of `make digital` on that tree) | 2026-12-26 | 4, 5, one corner each | 1,534 s (-40 C), 1,465 s (125 C) |
| flow | `taskset -c 4,5 make digital` | branch gap at 6e3e78f | 2026-12-26 | 4, 5 | 1 min 42 s |
| block netlist and gaps at reltol 1e-3 | `taskset -c 4,5 make -o .venv/.done logic-gaps SWITCH_LOADS=build/loads` | generator, testbench and target as in 51b1ffc | 2026-12-26 | 4, 5, one corner each | 1,231 s (-40 C), 1,101 s (125 C) |
| gaps at -40 C, reltol 1e-4 | `pilar.logic_gaps.run` on a copy of the testbench with its reltol line | bedc8af but for a comment | 2026-12-26 | 5 | 1,645 s |
| gaps at 125 C, reltol 1e-4 | `taskset -c 4 .venv/bin/python -m pilar.logic_gaps --loads build/loads --out build/logic_gaps --corners ff_hot_high` | bedc8af | 2026-12-26 | 4 | 1,425 s |
| gap table | `taskset -c 4 .venv/bin/python -m pilar.logic_gaps --out build/logic_gaps --measure` | bedc8af | 2026-12-26 | 4 | seconds |
| gaps at -40 C, reltol 1e-5 | `pilar.logic_gaps.run` on a copy of the testbench with reltol 1e-5 | bedc8af | 2026-12-26 | 5 | 2,787 s |
| cost, fast | `taskset -c 4 .venv/bin/python studies/logic_cost.py --out build/studies/logic_cost --settings fast` | aba84c0 (the run), 86f7707 (`--reuse` for the table) | 2026-12-26 | 4 | 854 s |
| cost, reference with KLU | `taskset -c 4 .venv/bin/python studies/logic_cost.py --out build/studies/logic_cost --settings klu` | 86f7707 | 2026-12-26 | 4 | 2,268 s |
| cost, reference (Sparse) | `taskset -c 5 .venv/bin/python studies/logic_cost.py --out build/studies/logic_cost --settings reference` | aba84c0 | 2026-12-26 | 5 | stopped after 1,454 s |

The loads are the sign-off's extracted netlists of the local `make check` of 2026-12-26 02:19 UTC (copied into `build/loads` for the runs on the branch). `-o .venv/.done` keeps make from rebuilding the virtual environment, which this worktree links from the main one. Runs on cores 4 and 5 overlapped, one a core.

## Not run

- The gaps at the slow and typical corners.
- The cost with the gap testbench's loads beside the block, and the Sparse reference to its end.
- The controls' overshoot above VDD (up to 1.39 V on ZERO3 at -40 C) against the devices' voltage limits.
