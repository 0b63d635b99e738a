Design review
=============

The findings below come from the design review of the plan, held before any design work, and each of them changed the plan. The table keeps every finding with the test or run that must show it cannot come back. A test is named only once it exists in the tree. The others come with the part they guard, and until then the part's rows stay on the pending list.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - Latching the comparator on the CKB edge that starts it takes the previous decision, so every bit shifts by one (0.26, 0.6, 0.852 VREF convert to 63, 192, 127).
     - Capture on the falling edge of PHI_B or on a valid strobe, set the next trial on CKA, copy to D after bit 0.
     - The SAR logic's RTL bench (``digital/bench/sar_logic_tb.sv``, run by ``signoff run signoff/sar_logic.toml`` in every CI run, on the RTL and on both netlists) with a comparator model whose output is the wrong decision until 20 ns after its clock rises: every code at its middle and 1e-6 VREF on either side of each transition, and 0.26, 0.6 and 0.852 VREF at 1 MS/s give their codes (SAR logic notes, section Bench). The planted fault ``capture_at_clock_edge`` clocks the comparator one period late, so that the capture falls on its clock edge, and the bench must fail. The conversion bench comes with the top.
   * - DR-2
     - high
     - Tables scaled by width miss by up to a factor of 3, and a switch point at VDS = 0 compares 0/0 as false and passes.
     - Tables at fixed finger widths, whole fingers, switch points at VDS = 50 mV, a zero denominator or NaN fails.
     - ``pilar verify`` in every CI run (``make check``) on every lookup of the sizing step's final evaluation, 4275 points over every corner, temperature and supply, among them the switch points at VDS = 50 mV (``reports/accuracy.md``). In ``tests/test_verify.py`` a single 10 um finger predicted from the 1 um finger fails against ngspice while ten 1 um fingers pass, and a NaN and a zero denominator fail. The lookup refuses a finger width that was not swept (``tests/test_lookup.py``), and so does the specification reader (``tests/test_spec.py``).
   * - DR-3
     - high
     - The flow's decap cells break M1.b, and its repair steps remove the phase generator's delay cells.
     - Fill cells only, ``set_dont_touch`` on the phase generator and the sequencer.
     - drc of sar_logic in every CI run (``signoff run signoff/sar_logic.toml``), with ``FILL_CELLS`` holding fill cells only. ``python -m pilar.delay_cells`` finds all 22 delay cells of the RTL in their chains in the routed netlist in every ``make check``, and the planted fault ``delay_cells_not_kept`` (the flow without ``set_dont_touch``, after which the routed block holds none of them) must fail it. The gap is measured at ff, -40 C, 1.32 V and at ff_hot_high (R3-2): every pair is in the right order, the least gap 0.393 ns and 0.561 ns.
   * - DR-4
     - high
     - A transistor-level conversion at three corners overruns the 60 minutes of CI.
     - Time the extracted core at ss_cold_low on two cores early, one transient per corner, KLU and a maximum step.
     - Stage times printed by CI (see the README). The core is timed at ss_cold_low on one core by ``studies/core_cost.py`` (core notes, section Cost of a conversion): three conversions take 68.7 s at the deck's settings and 11.2 s with a 10 ns maximum step, reltol 1e-4 and KLU, which move no bit-1 residue by more than 0.0008 LSB. With the plan's logic stand-in beside the core (2,725 PSP devices), a run outside the tree took 626 s for three conversions at those settings, about 1,380 s for three corners of 3 us on two cores against 900 s. The conversion does not fit; a logic block of about 1,600 devices would, at the measured cost per device and iteration.
   * - DR-5
     - high
     - The replica cancels the value of VCM but not its slope, and 0.852 VREF converts to 217 after a full-scale step.
     - The divider, decoupling and replica path are sized together for 0.02 LSB.
     - The sizing step sizes the decoupling capacitor and divider current for a slope error within 0.02 LSB at every point with the VIN gate's and top-plate switch's time constants (``build/sizing/sar_adc.json``, requirement ``vcm.slope_error``, unit tests in ``tests/test_sizing.py`` and ``tests/test_sizing_models.py``). The core bench (core notes) runs 0.852 VREF right after a conversion of 0 on the extracted core at ss_cold_low (row ``core_step_from_zero``, a stretch row while the core decides wrongly) and prints the sampled error: in the local ``make check`` on the tree of commit c422b84, 2026-12-26, the bit-1 residue of code 218 is 0.161 LSB low and the tracking error -0.0146 LSB, and the code is 255, three decisions wrong from the comparator's kickback (DR-7). Most of that residue error is charge that the comparator's input pair leaves on VX and VXR: with two reset devices added to the pair's drains in ``studies/core_levers.py`` (variant ``reset``), the same case's residue error is -0.004 LSB (core notes, section Comparator kickback).
   * - DR-6
     - high
     - An input step moves VCM by about 130 mV, and the NMOS pair's current falls about 4x, so a comparator that just meets 20 ns misses PHI_B.
     - The comparator meets its rows over VCM plus and minus the worst shift, VX held within -0.2 V to VDD + 0.2 V.
     - The decision bench prints ``decision_ns`` at VDD / 2 and at VDD / 2 plus and minus 0.25 V (in the sign-off run). The sizing step computes the shift after a full-scale step (0.248 V with its 6.5 pF decoupling) and sizes the comparator over it. The core bench's step from VREF to 0.26 VREF (rows ``core_step_down``, a stretch row, and ``core_vcm_excursion``, 0.25 V) measured VCM's greatest excursion at 0.142 V at ss_cold_low and 0.179 V at ff_hot_high, and its step at the sampling instant within 1.1 % of the hand calculation that ``python -m pilar.core_report`` makes in every CI run (``reports/core.md``), in the local ``make check`` on the tree of commit c422b84. The code is 71 and 79 against 66 (DR-7).
   * - DR-7
     - high
     - The pair's kickback on VX and VXR of unequal capacitance gives 0.78 mV.
     - The replica is built from the same unit cells as the array.
     - Node capacitance: the replica is its own cell, ``cdac_replica``, drawn by the array's generator with every bottom plate on one net. ``python -m pilar.cdac_caps`` runs the extracted ``cdac`` and ``cdac_replica`` of every CI sign-off run in ngspice and fails when VXR's total capacitance lies more than 2 % from VX's, or when a hand sum of the units and the extracted wiring differs from ngspice by more than 1 % (``reports/cdac_caps.md``). The local ``make check`` on the tree of commit 08274ac measured 1730.16 fF on both nodes. The top-plate switch's injection left after the replica is the hold bench's ``injection_lsb`` at every CI corner (row injection, 0.02 LSB), at most 3.7e-4 LSB in the clean-clone CI run of commit 8dd5d8f described under Settle and hold benches in the switch notes. The kickback part is not met. On the extracted core the comparator's clock edge pulls VX and VXR down by 70 to 110 mV, and VX, whose plates sit behind their drivers, falls further in the first nanosecond, so VXR - VX changes by up to about 50 mV while the latch decides and wrong decisions follow (core notes, section Comparator kickback, with ``studies/core_levers.py``). Stepping VIN across the 218 transition at tt (``studies/core_levers.py --sweep``), the core as drawn keeps bit 1 from 1.5 LSB below the transition up, so plus and minus 0.1 LSB both read as above it; with reset devices on the pair's drains, the replica behind driver cells of its own and a 10 ns clock edge, the decision changes between 0.75 and 0.5 LSB below the transition, still far outside the budget's 0.1 LSB.
   * - DR-8
     - high
     - An area-only mismatch model predicts 1.5 mV for a short pair that the kit simulates at 4.1 mV.
     - Every mismatch term of the kit in the offset model, four instances a side at L of 0.5 um or more, target sigma 1.5 mV.
     - PILAR's offset model against a 40-run fixed-seed Monte Carlo of the comparator at L = 0.13 and 0.68 um, at tt and ff_hot_high, within 15 % (``python -m pilar.offset_check`` in every CI run, ``reports/offset_model.md``). The 40-sample Monte Carlo of the sign-off run measures the extracted cell. Both use the offset bench's search, described under Benches in the comparator notes. With the record of the present sizes the check took 130 s with the earlier search (tree of e1fd95c) and 55 s with this one (tree of 8ed6bc6), on cores 2 to 4 on 2026-12-25, and no seed moved by more than 0.060 mV. Without the end transients it took 61 s on two cores, every seed unchanged. In ``signoff run signoff/sar_adc.toml`` on the tree of 0a2ffea and on a copy with the earlier benches (same date and cores), every seed at tt and ff_hot_high lay within 0.020 mV of the earlier bench, and every seed of the half-width fault within 0.055 mV.
   * - DR-9
     - medium
     - 0.852 VREF is only 0.112 LSB above the 218 transition, so a 0.5 mV nominal offset passes every comparator row and gives 217.
     - A budget of 0.1 LSB at the bit-1 trial of code 218, nominal offset printed at every corner.
     - The decision bench prints ``offset_nominal_mv`` at every CI corner (exists now). The dac bench's SAR loop prints the static error of the extracted weights at the transitions into codes 66, 153 and 218 at every CI corner and in the 40 mismatch samples. The clean-clone CI run of commit 446aebf, described under Linearity in the array notes, gave -0.032, +0.038 and +0.003 LSB without mismatch. The 218 placement run comes with the top.
   * - DR-10
     - medium
     - A START recognised one CLK late overruns the frame at a 20 MHz clock.
     - A 25 MHz clock and a frame of 25 cycles with two spare.
     - The SAR logic's RTL bench (every CI run): START at 16 phases against CLK, and a second START recognised at each count from 1 to 20 of a running frame and while idle; EOC comes 23 or 24 CLK edges after START and every code is right (SAR logic notes, sections Frame and Bench). The conversion bench with START at four phases comes with the top.
   * - DR-11
     - medium
     - A half-width input device gives 25 to 60 mV, which a narrow offset search does not find, so the fault run is voided.
     - The offset bench bisects over plus and minus VDD / 4 and checks both ends first.
     - The ``half_width_input`` fault of the sign-off run (exists now), and the offset bench's own tests with a 5 mV and a 40 mV source in series with one input.

Second review
-------------

A second reading of the plan and the specification raised the case below. It was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - SR-1
     - high
     - During the MSB trial with VIN near VREF, VX sits near 0 V while the open top-plate switch has VCM on its other side, so it leaks with VGS = 0 and VDS of about VDD / 2. The replica switch has no voltage across it and cancels nothing, and the dac rows see only capacitor weights. An off NMOS at mos_ff, 125 C, VDS = 0.66 V carries 4.5 nA per um of width at L = 0.13 um and 33 nA per um at L = 0.5 um (``studies/hold_leakage.sp``, one operating point). The Design review of the plan (its closing list of figures found to hold) gives 32 pA/um for this leakage, about 140 times below the simulated figure. A 4 um switch at L = 0.13 um leaks 18 nA, which moves a 1.3 pF top plate by 1.1 mV over the 80 ns of the MSB trial, about 0.25 LSB at 1.08 V.
     - Hold leakage joins the error budget of the code rows, sized at ff, 125 C, 1.32 V with VX at its lowest level. The top-plate switch is kept short (the leakage at L = 0.13 um is a seventh of that at 0.5 um) and no wider than its on-resistance needs.
     - The hold bench on the extracted array, switch cells and top-plate switch plays the trials of code 255 at 0.998 VREF and prints the drift of VX - VXR from the end of sampling to the bit-0 decision at every CI corner (row drift_full_scale, 0.25 LSB): 0.042 LSB at ff_hot_high in the clean-clone CI run of commit 8dd5d8f described under Settle and hold benches in the switch notes, and 0.0116 LSB of it in the MSB trial against 0.0117 LSB by hand from the switch's off current. The conversion of a steady 0.998 VREF at transistor level comes with the core bench, and the code_218 row of the pending list names it.

Review of the revised plan
--------------------------

A review of the plan after its correction raised four more findings.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R3-1
     - high
     - The error budget of code 218 had no share for input tracking, and a full-scale step with four cycles of sampling leaves about 0.007 LSB.
     - Sampling from the copy of the result until four cycles after START, and a tracking share of 0.005 LSB in the budget.
     - The settle bench's ``track_error`` row at every CI corner, and the core bench's 0.6 to 0.852 VREF step at ss_cold_low (row ``core_tracking``, 0.005 LSB) with the shortest window of 160 ns: -0.0048 LSB in the local ``make check`` on the tree of commit c422b84. The same window after a step from 0 leaves -0.0146 LSB, which the budget does not cover.
   * - R3-2
     - high
     - Delay cells are fastest at ff, -40 C, 1.32 V, so a break-before-make chain sized at ff_hot_high can overlap at the cold corner.
     - Chains sized from the fast Liberty file, gap and order measured at both fast corners at the switch gates.
     - The chains are counted from the fast Liberty file's 0.240 ns a delay cell (SAR logic notes, section Break-before-make). ``make logic-gaps`` (outside CI, about 25 minutes a corner) runs the routed block at transistor level with its route from the SPEF and the extracted switch cells, array, replica and comparator clock as loads, and measures all 98 pairs of two conversions at the switch gates. On the routed block of commit e9ccda2 (runs of 2026-12-26, one corner a core) every pair is in the right order, and the least gap is 0.393 ns at ff, -40 C, 1.32 V and 0.561 ns at ff_hot_high, against 0.1 ns (SAR logic notes, section Break-before-make at transistor level).
   * - R3-3
     - high
     - Three transistor-level conversions of a converter of 3,000 to 3,500 devices cannot fit 900 s.
     - The conversion row is set from the timed core scaled by the synthesised logic's device count, and the levers are measured before use.
     - The core's cost is measured (DR-4 above). The routed SAR logic holds 275 cells with devices and 2,538 PSP devices by the kit's CDL (36 registers of 32 devices and a tie cell each, 23 delay cells, 43 port and hold buffers), in the flow run of commit e9ccda2 (SAR logic notes, section Cost at transistor level). Three frames of the block alone at ss_cold_low take 842 s on one core at the fast settings and 2,251 s at the reference tolerances with KLU (``studies/logic_cost.py``, an earlier routing of 2,546 devices). That is 1.6 times the 1,600 devices at which the conversion would fit, so the conversion row does not fit three transistor-level corners with this block; the plan has to change before the code rows are claimed.
   * - R3-4
     - medium
     - A core bench in the short form and a block bench repeated for mutants and gate-level runs break the stage budgets.
     - The core bench joins the short form only while that stays within 360 s; the RTL bench takes about 5 s.
     - The core bench joined the short form: the specification stage took 303 s on two cores with it in the clean-clone CI run of commit 16a76d7, against 168 s without it in that of commit 8dd5d8f (stage times in the README). The SAR logic's four bench runs take about 5 s together, compilation included, and the block's whole sign-off about 105 s with its two planted faults in the clean-clone CI run of commit e9ccda2 (SAR logic notes, section Sign-off).
