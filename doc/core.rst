Converter core
==============

The core is every analog cell of the converter joined as the top will join them: the array ``cdac`` and its replica ``cdac_replica``, one bottom-plate switch cell a plate, a top-plate switch on VX and another on VXR, the comparator with VXR on its positive input and VX on its negative one, and ``vcm_network`` feeding both top-plate switches. The core bench (``benches/core.sp``) runs the extracted netlists of these cells through two or three whole conversions, with VIN, VREF and VDD from sources and the switch controls and comparator clock played by the bench as the SAR logic will drive them. Nothing ideal enters a cell.

Sequence
--------

The bench follows the frame of the plan's Bit cycling section at its shortest sampling window.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Timing
   * - copy of the result
     - 40 ns after the bit-0 decision; VIN steps to the next input 1 ns after that decision
   * - sampling
     - 160 ns: the top-plate switches close first, the drivers let go 1 ns later and the VIN gates close 1 ns after that; at the end the top-plate switches open, then the VIN gates, then the MSB trial starts
   * - bit k
     - 80 ns from the MSB trial plus (7 - k) periods: 40 ns with the trial on the plates, then 40 ns with the comparator clock high; the decision is read 1 ns before the clock falls
   * - edges
     - 100 ps on every control, 1 ns on VIN

The first conversion starts from an operating point with the plates on VIN and the top plates held at VREF / 2, where the divider puts VCM, while the bootstrap capacitors charge for 200 ns.

The bench forces the trials of the expected code, floor(VIN * 256 / VREF), and checks every decision against them instead of closing the loop through the comparator. A wrong decision therefore shows as a code that differs from the expected one, but the bits tried after it are not those that the converter would try, so the printed code after a first wrong decision is not the converter's code.

For each conversion the post script (``python -m pilar.core_figures``) prints the code that the decisions form, the number of wrong decisions, VCM at the sampling instant and its step since the conversion before, the greatest distance of VCM from VREF / 2 through the conversion, VX - VXR at the sampling instant, the residue at the bit-1 trial and its error, and the tracking error. The residue is VXR - VX at the end of the bit-1 trial's first phase over the array's gain at the comparator, and the gain is the step of VXR - VX from the bit-1 to the bit-0 trial, which is one LSB of trial level. The tracking error is the input-referred error of the sampled charge when the top-plate switches open, as in the settle bench.

Cases
-----

The cases are those of the design review, each at the corners that it names. They are rows of our own in ``signoff/sar_adc.toml``. The code rows are stretch rows while the core decides wrongly, because the pending list cannot take rows of our own; the specification's code rows stay pending with the core's codes.

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 40

   * - Case
     - Corners
     - Expected
     - Rows
   * - 0.852 VREF right after 0 (DR-5)
     - ss_cold_low
     - 218
     - core_step_from_zero (stretch)
   * - 0.852 VREF right after 0.6 VREF (R3-1)
     - ss_cold_low
     - 218
     - core_step_from_0600 (stretch), core_tracking (0.005 LSB)
   * - 0.26 VREF right after VREF (DR-6)
     - ss_cold_low, ff_hot_high
     - 66
     - core_step_down (stretch), core_vcm_excursion (0.25 V)
   * - a steady 0.998 VREF (SR-1)
     - ff_hot_high
     - 255
     - core_full_scale
   * - 0.26, 0.6 and 0.852 VREF in that order
     - tt
     - 66, 153, 218
     - core_code_66, core_code_153, core_code_218 (stretch)

After each sign-off run, ``python -m pilar.core_report`` writes every run's figures to ``reports/core.md`` and checks VCM's step at the sampling instant of the DR-6 case against a hand calculation: the plates move from the previous result to the new VIN and push their charge into the decoupling capacitor and both top plates, which VCM holds during sampling. It fails beyond 10 %.

Results
-------

The figures below are from the local ``make check`` on the tree of commit 08274ac on two cores, 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 24 14 10 10 10 12 10 10

   * - Case
     - Corner
     - Code
     - Expected
     - Wrong decisions
     - VCM excursion (V)
     - Residue error (LSB)
     - Tracking error (LSB)
   * - 0.852 after 0
     - ss_cold_low
     - 255
     - 218
     - 3
     - 0.146
     - -0.161
     - -0.0146
   * - 0.852 after 0.6
     - ss_cold_low
     - 255
     - 218
     - 3
     - 0.038
     - -0.033
     - -0.0048
   * - 0.26 after VREF
     - ss_cold_low
     - 71
     - 66
     - 2
     - 0.142
     - +0.371
     - +0.0091
   * - 0.26 after VREF
     - ff_hot_high
     - 79
     - 66
     - 3
     - 0.179
     - +0.331
     - +0.0083
   * - steady 0.998
     - ff_hot_high
     - 255
     - 255
     - 0
     - 0.019
     - -0.058
     - -0.0037
   * - 0.26, 0.6, 0.852
     - tt
     - 79, 191, 255
     - 66, 153, 218
     - 3, 3, 3
     - 0.006, 0.060, 0.103
     - +0.039, -0.069, -0.027
     - 0.0000, -0.0045, -0.0056

VX - VXR at the sampling instant stays within 0.014 mV in every case. VCM's step at the sampling instant of the DR-6 case is -134.3 mV at ss_cold_low and -162.5 mV at ff_hot_high, against -134.5 and -164.4 mV by hand, and the greatest excursion (0.179 V) stays inside the 0.25 V that the decision bench covers. Input tracking after the 0.6 to 0.852 VREF step meets its 0.005 LSB at ss_cold_low with little room (-0.0048 LSB), and after a step from 0 it is -0.0146 LSB, which the budget does not cover.

Only the steady 0.998 VREF converts right. Every other case has two or three wrong decisions, all of them towards keeping a bit.

Cost of a conversion
--------------------

The plan gives the transistor-level conversion of the whole converter 900 s on two cores: one transient of about 3 us a corner for the three codes and the supply current, three corners, one corner a core. ``studies/core_cost.py`` times the core bench's three conversions (0.26, 0.6 and 0.852 VREF, 2.7 us with the first sampling window) at ss_cold_low on one core, with the deck's settings (``reference``: reltol 1e-5, vntol 1e-8, a 500 ps maximum step), with KLU, and with a 10 ns maximum step, reltol 1e-4 and KLU (``fast``), and with 1,000 ``sg13g2_inv_1`` of the kit's cells on the comparator clock beside the core. The table is its output for runs made four at a time on cores 4 to 7 with ``taskset -c 4,5,6,7 .venv/bin/python studies/core_cost.py --workers 4`` on 2026-12-26, with the deck and the extracted cells of the local ``make check`` on the tree of commit c422b84 (the analysis time is ngspice's own; the other runs on the machine make it slower than a run alone by up to about a quarter):

::

   | Settings | Load | PSP devices | Equations | Wall (s) | Analysis (s) | Accepted | Rejected | Newton iterations | Codes | Largest bit-1 residue difference (LSB) |
   |---|---|---|---|---|---|---|---|---|---|---|
   | reference | core | 193 | 1730 |  | 68.7 | 9231 | 1288 | 32530 | 79 191 255 | 0.0000 |
   | klu | core | 193 | 1730 |  | 37.5 | 9311 | 1315 | 37457 | 79 191 255 | 0.0003 |
   | fast | core | 193 | 1730 |  | 11.2 | 2618 | 398 | 11356 | 79 191 255 | 0.0007 |
   | reference | inverters | 2193 | 8730 |  | 453.7 | 9425 | 1368 | 33561 | 79 191 255 | 0.0000 |
   | fast | inverters | 2193 | 8730 |  | 135.2 | 2713 | 443 | 11831 | 79 191 255 | 0.0008 |
   | fast | logic | | | | | | | | aborted at 0.98 us | |

The core holds 193 PSP devices and 1,730 circuit equations (the extracted VCM divider's segments and the MIM capacitors' series resistors add nodes). The extracted divider also makes Sparse's matrix fill in, so KLU halves the core's time without changing the code or moving a bit-1 residue by more than 0.0003 LSB. The ``fast`` settings move a residue by at most 0.0008 LSB, well inside the 0.02 LSB that a lever may cost, and take a sixth of the reference's time. The added devices cost about 5.8 us each per Newton iteration at the reference settings, and they are evaluated in every iteration whether they switch or not.

The logic will also add events. In runs of 2026-12-26 on cores 6 and 7 outside the tree, the core with the logic stand-in of the plan's section Flow and CI beside it (2,725 PSP devices in all) took 42,862 Newton iterations against 11,311 for the core alone at the ``fast`` settings, and 626 s for the three conversions at ss_cold_low, with the same codes and residues within 0.0005 LSB. Scaled to 3 us that is about 690 s a corner, so three corners on two cores take about 1,380 s, and about 1,780 s if the converter holds 3,500 devices. The conversion does not fit its 900 s. The study's own logic stand-in (64 ``sg13g2_dfrbp_1`` in a feedback shift register through 80 ``sg13g2_nand2_1``) stopped at the ``fast`` settings on a time step too small at 0.98 us, so those settings are not yet safe with logic beside the core.

At the measured cost per device and iteration and the iteration count with the stand-in, 450 s a corner allows about 1,800 PSP devices in all, a logic block of about 1,600 devices. That, with the ``fast`` settings made to run with the logic, is the change to the plan that the measurements support. Running the reference settings with logic was not measured; from the core's iteration count and the stand-in's events it would take about half an hour a corner.

Comparator kickback
-------------------

When the comparator clock rises, the tail node falls by about 0.5 V and pulls both inputs down through the input pair's gate capacitance. VX's plates sit behind their drivers' on-resistance, so during the first nanosecond VX's node is the array in series with the plates' own capacitance, and it falls further and faster than VXR, whose plates are tied to VSS. In the study's run of the design at tt (``design``, ``codes`` below), at the bit-3 trial of code 66, VXR - VX is -23.3 mV 1 ns before the clock, +27.3 mV 0.25 ns after it and at most +31.5 mV 0.43 ns after it, while the latch regenerates, and -19.0 mV 20 ns later. VX falls by up to 107 mV and VXR by 70 mV. The comparator keeps a bit that it should drop. The DR-7 budget of 0.01 LSB assumed matched node capacitances only and does not cover this.

A large decision also leaves charge behind. In the study's run of the step down at ss_cold_low, VX stands 0.24 V above VXR at the MSB decision, and VXR, which nothing drives during the conversion, is 3.1 mV lower 40 ns after that decision than before it. The bit-1 residue of that conversion is 0.37 LSB off, which alone takes most of the 0.44 LSB between VIN and the next trial level.

``studies/core_levers.py`` runs the six cases with changes to the core, outside the sign-off and on the extracted cells of the same ``make check``: ``mirror`` makes the replica a second ``cdac`` whose plates sit on VSS through nine bottom-plate switch cells of their own, ``slow`` lets the comparator clock rise in 2 ns, ``reset`` adds two PMOS (1 um / 0.13 um) that pull the input pair's drains to VDD while the clock is low, as the latch's own nodes are, and ``both`` and ``all`` combine them. The table is the study's output of 2026-12-26 with the deck and the extracted cells of the local ``make check`` on the tree of commit c422b84, run four at a time on four cores (``--variants design,mirror,slow,both``, then ``reset,all``, then ``all`` with ``--edge 5n`` and ``all,both`` with ``--edge 10n``, the last two side by side on three cores each), so the run times are wall seconds of loaded runs. Codes, wrong decisions and residue errors are those of each conversion in order.

::

   | Variant | Case | Corner | Codes | Expected | Wrong decisions | Bit-1 residue error (LSB) | Run (s) |
   |---|---|---|---|---|---|---|---|
   | design | step_from_zero | ss_cold_low | 7 255 | 0 218 | 3 3 | -0.002 -0.161 | 50 |
   | design | step_from_0600 | ss_cold_low | 191 255 | 153 218 | 3 3 | -0.038 -0.033 | 48 |
   | design | step_down | ss_cold_low | 255 71 | 255 66 | 0 2 | -0.003 +0.368 | 54 |
   | design | step_down | ff_hot_high | 255 79 | 255 66 | 0 3 | -0.063 +0.328 | 31 |
   | design | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.058 -0.059 | 30 |
   | design | codes | tt | 79 191 255 | 66 153 218 | 3 3 3 | +0.036 -0.066 -0.027 | 52 |
   | mirror | step_from_zero | ss_cold_low | 0 218 | 0 218 | 0 0 | +0.000 -0.156 | 64 |
   | mirror | step_from_0600 | ss_cold_low | 155 218 | 153 218 | 1 0 | -0.035 -0.029 | 67 |
   | mirror | step_down | ss_cold_low | 255 67 | 255 66 | 0 1 | -0.001 +0.369 | 62 |
   | mirror | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.058 +0.330 | 41 |
   | mirror | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.054 -0.055 | 40 |
   | mirror | codes | tt | 67 155 219 | 66 153 218 | 1 1 1 | +0.039 -0.062 -0.024 | 68 |
   | slow | step_from_zero | ss_cold_low | 3 223 | 0 218 | 2 2 | -0.002 -0.161 | 51 |
   | slow | step_from_0600 | ss_cold_low | 159 223 | 153 218 | 2 2 | -0.038 -0.033 | 46 |
   | slow | step_down | ss_cold_low | 255 71 | 255 66 | 0 2 | -0.003 +0.368 | 52 |
   | slow | step_down | ff_hot_high | 255 79 | 255 66 | 0 3 | -0.062 +0.328 | 29 |
   | slow | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.057 -0.058 | 27 |
   | slow | codes | tt | 71 159 223 | 66 153 218 | 2 2 2 | +0.036 -0.066 -0.027 | 49 |
   | both | step_from_zero | ss_cold_low | 0 218 | 0 218 | 0 0 | +0.000 -0.156 | 62 |
   | both | step_from_0600 | ss_cold_low | 153 218 | 153 218 | 0 0 | -0.035 -0.029 | 62 |
   | both | step_down | ss_cold_low | 255 67 | 255 66 | 0 1 | -0.001 +0.369 | 60 |
   | both | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.057 +0.329 | 38 |
   | both | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.053 -0.054 | 37 |
   | both | codes | tt | 66 153 218 | 66 153 218 | 0 0 0 | +0.039 -0.062 -0.024 | 62 |
   | reset | step_from_zero | ss_cold_low | 15 255 | 0 218 | 4 3 | +0.000 -0.004 | 49 |
   | reset | step_from_0600 | ss_cold_low | 191 255 | 153 218 | 3 3 | -0.035 -0.006 | 48 |
   | reset | step_down | ss_cold_low | 255 71 | 255 66 | 0 2 | -0.000 +0.030 | 49 |
   | reset | step_down | ff_hot_high | 255 79 | 255 66 | 0 3 | -0.061 +0.063 | 30 |
   | reset | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.056 -0.057 | 27 |
   | reset | codes | tt | 79 191 255 | 66 153 218 | 3 3 3 | +0.039 -0.035 -0.010 | 49 |
   | all | step_from_zero | ss_cold_low | 0 219 | 0 218 | 0 1 | +0.001 -0.001 | 63 |
   | all | step_from_0600 | ss_cold_low | 155 219 | 153 218 | 1 1 | -0.034 -0.004 | 62 |
   | all | step_down | ss_cold_low | 255 66 | 255 66 | 0 0 | +0.001 +0.030 | 61 |
   | all | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.057 +0.063 | 41 |
   | all | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.052 -0.053 | 40 |
   | all | codes | tt | 67 155 219 | 66 153 218 | 1 1 1 | +0.040 -0.033 -0.008 | 69 |
   | all, 5 ns | step_from_zero | ss_cold_low | 0 218 | 0 218 | 0 0 | +0.001 -0.000 | 75 |
   | all, 5 ns | step_from_0600 | ss_cold_low | 155 218 | 153 218 | 1 0 | -0.034 -0.004 | 71 |
   | all, 5 ns | step_down | ss_cold_low | 255 66 | 255 66 | 0 0 | +0.001 +0.030 | 67 |
   | all, 5 ns | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.055 +0.062 | 41 |
   | all, 5 ns | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.051 -0.052 | 39 |
   | all, 5 ns | codes | tt | 66 153 218 | 66 153 218 | 0 0 0 | +0.039 -0.033 -0.008 | 63 |
   | all, 10 ns | step_from_zero | ss_cold_low | 0 218 | 0 218 | 0 0 | +0.001 -0.000 | 75 |
   | all, 10 ns | step_from_0600 | ss_cold_low | 153 218 | 153 218 | 0 0 | -0.034 -0.004 | 75 |
   | all, 10 ns | step_down | ss_cold_low | 255 66 | 255 66 | 0 0 | +0.001 +0.030 | 72 |
   | all, 10 ns | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.053 +0.060 | 40 |
   | all, 10 ns | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.048 -0.049 | 38 |
   | all, 10 ns | codes | tt | 66 153 218 | 66 153 218 | 0 0 0 | +0.039 -0.033 -0.007 | 65 |
   | both, 10 ns | step_from_zero | ss_cold_low | 0 218 | 0 218 | 0 0 | -0.000 -0.156 | 63 |
   | both, 10 ns | step_from_0600 | ss_cold_low | 153 218 | 153 218 | 0 0 | -0.035 -0.029 | 57 |
   | both, 10 ns | step_down | ss_cold_low | 255 67 | 255 66 | 0 1 | -0.001 +0.369 | 57 |
   | both, 10 ns | step_down | ff_hot_high | 255 67 | 255 66 | 0 1 | -0.053 +0.326 | 39 |
   | both, 10 ns | full_scale | ff_hot_high | 255 255 | 255 255 | 0 0 | -0.049 -0.050 | 36 |
   | both, 10 ns | codes | tt | 66 153 218 | 66 153 218 | 0 0 0 | +0.038 -0.063 -0.023 | 64 |

Two mechanisms show. The transient one is the kick meeting unequal impedances: the replica behind driver cells of its own removes most wrong decisions, a slower clock edge alone does not, and both together convert every case but the step down. The lasting one is the input pair's drains, which no device resets: after a decision they keep a state that depends on it, and the charge that the pair gives back to VX and VXR at the next edge differs. With the drains reset, the bit-1 residue error of 0.852 after 0 at ss_cold_low falls from -0.161 to -0.004 LSB, and that of the step down from +0.368 to +0.030 LSB, so most of what looked like VCM slope and drift in the residues was this charge. The reset makes the transient kick larger, and with every change together and a 2 ns edge one case in three still has a wrong decision. With a 10 ns edge every case converts right but the step down at ff_hot_high, which gives 67 for 66: the bit-0 trial lies 0.44 LSB above VIN there and the comparator still keeps the bit.

The review's test of DR-7 steps VIN across the transition into code 218 and reads the bit-1 decision, whose trial level is that transition. ``studies/core_levers.py --sweep`` does it at tt after a conversion of 0.6 VREF (``--variants design,all --edge 10n``, six at a time on cores 2 to 7, 2026-12-26, the same cells). The bit-1 residue is the static VXR - VX before the clock in LSB, and the code is the one that the decisions form:

::

   | Variant | VIN less 218 LSB | Expected | Code | Bit-1 decision | Bit-1 residue (LSB) |
   |---|---|---|---|---|---|
   | design | -1.5 | 216 | 255 | 1 | -1.528 |
   | design | -1 | 217 | 255 | 1 | -1.028 |
   | design | -0.75 | 217 | 255 | 1 | -0.777 |
   | design | -0.5 | 217 | 255 | 1 | -0.527 |
   | design | -0.25 | 217 | 255 | 1 | -0.276 |
   | design | -0.1 | 217 | 255 | 1 | -0.126 |
   | design | +0.1 | 218 | 255 | 1 | +0.074 |
   | design | +0.5 | 218 | 255 | 1 | +0.473 |
   | all | -1.5 | 216 | 217 | 0 | -1.510 |
   | all | -1 | 217 | 217 | 0 | -1.009 |
   | all | -0.75 | 217 | 217 | 0 | -0.758 |
   | all | -0.5 | 217 | 219 | 1 | -0.507 |
   | all | -0.25 | 217 | 219 | 1 | -0.257 |
   | all | -0.1 | 217 | 219 | 1 | -0.106 |
   | all | +0.1 | 218 | 218 | 1 | +0.094 |
   | all | +0.5 | 218 | 219 | 1 | +0.493 |

As drawn, the core keeps bit 1 even 1.5 LSB below its trial level. With every change and a 10 ns edge the decision changes between 0.75 and 0.5 LSB below it, so the core's threshold still lies about 0.6 LSB low, where the plan's error budget allows 0.1 LSB in all.

The comparator therefore needs a reset of every internal node and a much smaller kick at its inputs, from a tail that turns on over about 10 ns (which costs decision time) or from inputs isolated from the latch (a preamplifier or input isolation devices), with the replica behind driver cells of its own, all sized together and measured on this bench. That changes the comparator's sizing and layout and is not done in this work.
