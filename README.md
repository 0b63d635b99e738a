# PILAR

PILAR sizes the transistors of a converter on IHP SG13G2 (`sg13_lv_nmos` and `sg13_lv_pmos`) and emits its Hdl21 netlists, klayout.db layouts and ngspice benches. It proves itself on an 8-bit charge-redistribution SAR ADC. `pilar size` sizes the unit capacitor, the StrongARM comparator, the bottom-plate and bootstrapped top-plate switches and the VCM network into one record, `build/sizing/sar_adc.json`, from which the netlists and layouts are generated (`doc/sizing.rst`). The comparator is the first cell signed off (`doc/comparator.rst`, with the hand calculation that cross-checks the sizing), the capacitor array with its replica the second (`doc/cdac.rst`, with its linearity from the extracted weights), the bottom-plate and top-plate switch cells the third (`doc/switches.rst`, with the settle and hold benches), and the VCM divider with its decoupling capacitor the fourth (the capacitor array notes, section VCM network). The core bench joins them all and runs whole conversions with the SAR sequence played by the bench (`doc/core.rst`); the core does not yet convert right, because the comparator's kickback flips decisions. The SAR logic (`digital/sar_logic.v`) is synthesised, placed and routed by the OpenROAD flow scripts and signed off as a digital block of its own (`doc/sar_logic.rst`). PILAR's gm/ID tables, their lookup and the accuracy check against ngspice are described in `doc/tables.rst`.

## Commands

```
make            # the venv if it is missing, then the gm/ID tables, the sizing record, every view and
                # the SAR logic's routed block into build/
make check      # unit tests, the guard-ring rule, pilar verify, the switch and offset-model checks,
                # signoff run signoff/sar_adc.toml and signoff/sar_logic.toml, the delay-cell check,
                # the array's capacitance and mismatch-spread checks, the VCM network's resistance
                # and capacitance check, the core bench's report, signoff/pending
```

`make check` prints a sign-off verdict for each configuration and then `signoff/pending`, the one list of what is not met yet. Only a verdict of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, so the design is not finished.

The steps of `make` can be run alone from the project's root:

| Command | Writes |
|---|---|
| `pilar tables specs/sar_adc.toml` | `build/tables/CORNER.npz`, one ngspice run a process corner and temperature |
| `pilar mismatch` | `build/sizing/mismatch.json`, the kit's mismatch coefficients from the draws of one fixed-seed ngspice run |
| `pilar size specs/sar_adc.toml` | `build/sizing/sar_adc.json`, every device, capacitor and timing figure with the point that set it, and `build/sizing/lookups.json`, every lookup of the final evaluation |
| `pilar verify` | `reports/accuracy.md`, the counts and worst points of every logged lookup against ngspice, and `build/reports/accuracy_points.md`, the row of every point; exits 1 if a point is more than 10 % off |
| `pilar netlist`, `pilar layout` | `build/netlist/` (the comparator, the switch cells, `cdac`, `cdac_replica` and `vcm_network`), `build/gds/` (the comparator, `cdac`, `cdac_replica`, the array's placement map, the bottom-plate switch cells, the top-plate switch and `vcm_network`), all from the sizing record |
| `python -m pilar.switch_check` | `reports/switch_ron.md`, the switch cells' on-resistance benches against the record |
| `python -m pilar.offset_check` | `reports/offset_model.md`, PILAR's offset sigma against a 40-run Monte Carlo at L = 0.13 and 0.68 um |
| `python -m pilar.cdac_caps` | `reports/cdac_caps.md`, the top-plate capacitance of the extracted array and replica in ngspice and by hand; run after `signoff`, whose extracted netlists it reads |
| `python -m pilar.vcm_check` | `reports/vcm_network.md`, the divider's resistance and VCM's capacitance of the extracted `vcm_network` in ngspice, against the record and by hand; run after `signoff`, whose extracted netlists it reads |
| `python -m pilar.sar_loop` | nothing: the dac bench's post script, which `signoff` runs after each run of `benches/dac.sp`; prints DNL, INL, the static error at codes 66, 153 and 218 and each bit's weight error |
| `python -m pilar.switch_figures` | nothing: the settle and hold benches' post script, which `signoff` runs after each run; prints MSB settling, input tracking, top-plate injection and drift, and the top-plate switch's greatest terminal voltage |
| `python -m pilar.core_figures` | nothing: the core bench's post script, which `signoff` runs after each run of `benches/core.sp`; prints each conversion's code, wrong decisions, VCM, VX - VXR at the sampling instant, the bit-1 residue and the tracking error |
| `python -m pilar.core_report` | `reports/core.md`, every run of the core bench in a table and the hand check of VCM's step after the step from VREF to 0.26 VREF; run after `signoff` |
| `python -m pilar.dac_spread` | `reports/dac_spread.md`, the spread of the LSB weight over the dac bench's 40 mismatch samples against the kit's unit mismatch; run after `signoff` |
| `make test-sizing` | the unit tests of the sizing step, which the planted best-corner fault must fail |
| `make digital` | `build/sar_logic/`, the SAR logic through the OpenROAD flow scripts from `digital/flow/config.mk`: the synthesised netlist, the routed database, its netlist and GDS |
| `python -m pilar.delay_cells` | nothing: finds every break-before-make delay cell of the RTL in its chain in the routed netlist, and fails if one is missing or moved |
| `make logic-gaps` | `build/logic_gaps/`, the routed SAR logic at transistor level (`python -m pilar.routed_block` writes its subcircuit from the flow's netlist and SPEF) driving the extracted switch cells at ff, -40 C and at ff_hot_high, and every break-before-make gap and order; run after `signoff`, whose extracted netlists it loads, outside `make check` |

## Tools

The project needs these tools of the machine, none of which is copied into the tree:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS and extraction of the cells, the specification rows, the planted faults |
| ngspice | benches and studies |
| KLayout | layout generators (the kit's SG13_dev PCells) |
| Magic, Netgen | extraction and LVS, called by `signoff` |
| Yosys, OpenROAD, OpenROAD flow scripts at `$FLOW_HOME` (default `/opt/orfs/flow`) | the digital block's synthesis, placement and routing |
| Verilator | the digital block's bench, called by `signoff` |
| IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2` | models, PCells and rule decks |

`make setup` (called by `make` when needed) makes `.venv` on Python 3.11 with pinned hdl21 7.0.0, ihp-hdl21 7.0.0, numpy, scipy, klayout and pytest from PyPI. Every package named in the requirements is served under its own name. ngspice needs `PDK=ihp-sg13g2`, which the Makefile exports.

## Layout of the tree

| Path | Holds |
|---|---|
| `specs/sar_adc.toml` | specification input: supply window, temperatures, process corners, resolution, table grid, the sizing step's budgets and layout choices |
| `pilar/` | the package: specification reader, gm/ID tables and lookup, mismatch coefficients, sizing, accuracy check, cell generators, netlists, layouts, rules of our own |
| `benches/` | ngspice benches that `signoff` runs |
| `digital/` | the SAR logic's RTL, its bench and the flow's configuration and constraints |
| `signoff/` | sign-off configurations, the locked limits and `signoff/pending` |
| `runs/` | the digital block's recorded sign-off figures, which each run is held to |
| `views/` | small generated views that are committed: the array's placement map, compared with a rebuilt one by `signoff` |
| `studies/` | one-off ngspice decks behind figures in the notes |
| `tests/` | unit tests, test cases (`tests/cases/`, with a small table made by `pilar tables`) and planted faults (`tests/faults/`) |
| `reports/` | generated reports, each naming the run that made it |
| `doc/` | design notes and the review table |

## CI

`.ci/run` installs missing Debian packages, then runs `make setup`, `make tables`, `make digital`, `make` and `make check`, and prints the time of each stage. It fails unless both sign-off verdicts (`signoff/sar_adc.toml` and `signoff/sar_logic.toml`) are `SIGNOFF PASS` or `SIGNOFF OPEN`.

Stage times of `.ci/run` on a clean clone of commit e9ccda2 with an empty HOME, held to two cores with `taskset` (run of 2026-12-26). The budgets are those of the plan's section Flow and CI.

| Stage | Time | Of which | Budget |
|---|---|---|---|
| setup | 24 s | the venv from PyPI | 60 s |
| tables | 87 s | the gm/ID tables of five corners, one ngspice run a corner and temperature, two at a time | 90 s |
| digital | 100 s | the SAR logic through the OpenROAD flow scripts | 300 s |
| build | 61 s | `pilar mismatch`, `pilar size` (the comparator search's latch-gain runs, two at a time, and the bootstrap capacitor's runs), the netlists and layouts of ten cells | 90 s |
| check | 804 s | unit tests 93 s (952 tests); in the analog sign-off run DRC 10 s, LVS and extraction 8 s each, the specification benches 309 s (the 40-sample Monte Carlo at tt and ff_hot_high, the dac bench's 43 runs, the settle bench's 3, the hold bench's 6 and the core bench's 6 among them) and the three planted faults 143 s, by the sign-off's own timings; the digital block's sign-off about 105 s with its two planted faults; the rest is `pilar verify`, the switch and offset-model checks, the guard-ring rule, the delay-cell check and the array's, VCM network's and core bench's reports, which the log does not time one by one | 100 s unit tests, 100 s own checks, 240 s cell sign-off, 360 s short form, 180 s faults, 580 s digital block |
| total | 1076 s | | |

The unit tests took 115 s in the clean-clone run of f5acc65, while a helper's ngspice runs used two other cores of the machine, and 93 s here; the sizing of the narrow specification window alone takes 32 s of them. `make logic-gaps`, the SAR logic's break-before-make gaps at transistor level, is not part of CI (about 25 minutes a corner). The core bench joined the short form because the specification stage stays within its 360 s with it (309 s here, 168 s without it in the clean-clone run of 8dd5d8f). The project's CI run of 8e19817 stopped in the tables stage on an ngspice exit of 1; the race of table runs that shared a folder is the cause found for it (tables notes). A clean-clone run of eec00ca with all eight cores of this machine visible, where the sweep runs eight ngspice runs at a time, passed in 343 s.

The same stages took 2104 s on commit b474a3e (337 s of build, 1633 s of check).
