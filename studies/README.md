# Studies

One-off ngspice decks behind figures in the design notes. They are not benches of the sign-off run. Each is run from this folder after `make`, with the kit's `.spiceinit` copied beside it:

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b DECK.sp
```

| Deck | Figures | Notes |
|---|---|---|
| `input_pair_mismatch.sp` | gm / ID and the current change for 2 nm of length and 4 nm of width of one input instance | written for ss, -40 C, 1.08 V; the tt and ff rows were run with the `.lib`, `.temp` and `vdd` lines edited |
| `offset_ramp.sp` | offset of one mismatch sample at tt | the seed is the `.option seed` line; `offset_shares.py` sets it and the `mm_ok=0` pattern for the shares of each group |
| `offset_shares.py` | offset sigma of each device group, 16 seeds at tt | drives `offset_ramp.sp` with `mm_ok=0` on every device outside the group; run from the project's root: `.venv/bin/python studies/offset_shares.py --out build/studies/offset_shares` |
| `hold_leakage.sp` | drain, source and bulk current of an off NMOS switch at ff, 125 C | |
| `hold_leakage_extracted.sp` | off current of the top-plate switch with the extracted device's drain and source areas, VX at 0.0198 V (the MSB trial of 0.998 VREF), beside the same device without areas | the hand check of the hold bench's drift in the switch notes |
| `msb_driver_ron.sp`, `msb_plate_load.sp` | on-resistance of the MSB's VREF driver at 50 mV, ss, -40 C, 1.08 V, and the b7 plate's load in the extracted array with the other plates grounded and VX floating (AC at 1 MHz) | the hand check of the settle bench; `msb_plate_load.sp` reads the sign-off run's extracted `cdac` |
| `decision_regeneration.sp` | integration time, initial imbalance, latch gm and the capacitance of `sa_n` for the hand estimate of decision time | ss, -40 C, 1.08 V, VCM = VDD / 2 |
| `table_benchmark.py` | wall time of the table sweep on two cores, table size on disk and in memory, lookups per second against one ngspice operating point, accuracy score of 400 random lookups | run from the project's root as `taskset -c 0,1 .venv/bin/python studies/table_benchmark.py`, which takes about 4 minutes and writes `reports/table_benchmark.md`. With `--skip-sweep` it reuses `build/tables` and the sweep is not timed |
| `sizing_benchmark.py` | wall time of `pilar size` from tables and the mismatch record on disk, and of `pilar verify` on its lookups, with the latch-gain runs' share | run from the project's root as `taskset -c 0,1 .venv/bin/python studies/sizing_benchmark.py`, which takes about 2 minutes and writes `reports/sizing_benchmark.md` |
| `milder_window.toml` | the comparator that `pilar size` gives a supply of 1.1 to 1.3 V and a top temperature of 100 C, every other entry as in `specs/sar_adc.toml` | run from the project's root: `.venv/bin/pilar tables studies/milder_window.toml --out build/studies/milder/tables --runs build/studies/milder/runs/tables`, then `.venv/bin/pilar size studies/milder_window.toml --tables build/studies/milder/tables --mismatch build/sizing/mismatch.json --out build/studies/milder/sar_adc.json --log build/studies/milder/lookups.json --runs build/studies/milder/runs/sizing`, about 2.5 minutes on two cores |
| `top_switch_stress.py` | greatest \|VGS\|, \|VGD\| and \|VDS\| of every device of the top-plate switch, over the run and away from the PHI_B edges, the time above 1.33 V, turn-on and turn-off times and the gate drive at the end of sampling | four sample and hold periods (160 ns and 640 ns, 100 ps edges) on the cell's netlist with VX on a 1.5 pF array taken to 0 V and to VDD in the holds; run from the project's root as `.venv/bin/python studies/top_switch_stress.py --out build/studies/top_switch_stress`, about 40 s on two cores for tt, ss_cold_low and ff_hot_high; `--shift` moves VCM off VDD / 2 and `--netlist` takes another netlist of the cell |
| `core_levers.py` | codes, wrong decisions and bit-1 residue errors of the core bench's six cases with the replica behind driver cells of its own, with a slower comparator clock edge (`--edge`, 2 ns unless given), with reset devices on the comparator's input-pair drains, and with their combinations; with `--sweep`, the bit-1 decision for inputs across the transition into 218 at tt | runs `benches/core.sp` on the extracted cells of the last `make check`, one ngspice run a case and variant; run from the project's root as `taskset -c 0,1 .venv/bin/python studies/core_levers.py --out build/studies/core_levers --workers 2`; with `--workers 4` on four cores the first four variants took about 8 minutes and the last two about 4 |
| `core_cost.py` | ngspice's time, steps, Newton iterations, device and equation counts of the core bench's three conversions at ss_cold_low with the deck's settings, KLU, or a 10 ns maximum step with reltol 1e-4 and KLU, alone or beside 1,000 inverters or a logic stand-in | run from the project's root after `make check` as `taskset -c 0,1 .venv/bin/python studies/core_cost.py --out build/studies/core_cost --workers 2`; the logic stand-in's run stops at 0.98 us with the fast settings, so the study exits 1; `--reuse` prints the table of the runs already in `--out` |
| `logic_cost.py`, `logic_cost.sp` | ngspice's time, steps, Newton iterations, device and equation counts of three frames of the routed SAR logic alone (START every 25 cycles, DECISION in a pattern of three cycles) at ss_cold_low, with the core cost study's reference, KLU and fast settings, and the codes of the three frames against those that the pattern asks for | runs the block that `make logic-gaps` writes from the flow's netlist and SPEF, with its own route and no other load; run from the project's root as `taskset -c 4 .venv/bin/python studies/logic_cost.py --out build/studies/logic_cost --settings fast`, one setting a core; the fast run takes about 15 minutes; `--reuse` prints the table of the runs already in `--out` |
