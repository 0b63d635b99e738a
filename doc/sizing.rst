Sizing
======

``pilar size specs/sar_adc.toml`` sizes the unit capacitor, the comparator, the bottom-plate switches, the bootstrapped top-plate switch and the VCM network from the gm/ID tables and the converter's own equations. It writes one record, ``build/sizing/sar_adc.json``, which the netlist and layout generators read and nothing else. Every requirement is evaluated at every process corner, temperature and supply of the specification input (45 points by default), the worst point is taken in the requirement's own direction, and the record keeps that point and the margin left. The lookups of the final evaluation are logged to ``build/sizing/lookups.json`` for ``pilar verify``.

The specification input fixes what is a layout or topology choice: finger widths, most lengths, the input pair's four instances a side, the latch's two fingers, and the budgets below. The sizing step picks every finger count, the input pair's type and length, the bootstrap capacitor, the decoupling capacitor and the divider current.

Every bias is a magnitude, as the tables hold PMOS values:

- Input pair at the start of evaluation: gate at VDD / 2 (and plus and minus the shift for the decision time), drain at VDD / 2, source at VSS.
- Tail and reset devices at full gate drive with VDS = VDD / 2, and the tail also at the 0.3 V of its headroom.
- Latch, buffer and NAND devices at the trip point of their inverters (VGS = VDS = VDD / 2), and the logic devices' drive at full gate drive with VDS = VDD / 2.
- Switches at VDS = 50 mV, so that ID carries the on-resistance, and the open top-plate switch at VGS = 0 with VDS = VDD / 2.

Requirements
------------

.. list-table::
   :header-rows: 1

   * - Requirement
     - Direction
     - Limit
     - Source
   * - unit capacitor
     - largest of three bounds
     - kT/C, matching, smallest legal ``cap_cmim``
     - ``[capacitor]``
   * - comparator offset sigma
     - largest
     - 1.5 mV
     - the target of the plan, under the 2 mV limit
   * - decision time at VCM and VCM plus and minus the shift
     - largest
     - 15 ns
     - three quarters of the 20 ns limit
   * - decision time at VCM
     - largest
     - 2 ns
     - the target at ss_cold_low
   * - reset of the latch nodes
     - largest
     - 5 ns
     -
   * - tail drop at VCM
     - smallest current ratio
     - 1 at 0.3 V
     -
   * - VIN gate time constant
     - largest
     - 8.88 ns
     - half of 160 ns / ln(256 x 32)
   * - top-plate switch time constant
     - largest
     - 8.88 ns
     - the other half
   * - driver time constant
     - largest
     - 4.21 ns
     - 35 ns / ln(128 x 32)
   * - hold drift at VIN = 0.998 VREF
     - largest
     - 0.25 LSB
     - half of the 0.49 LSB to the transition of code 255
   * - VCM slope error
     - largest
     - 0.02 LSB
     - the error budget of the code rows

Unit capacitor
--------------

The unit mismatch (1 % times the square root of the area in um2), the area capacitance (1.5 fF/um2) and the fringe (0.04 fF/um) are read from the kit's capacitor model files. A 3-sigma DNL of a quarter LSB at mid-code needs a unit sigma of 0.25 / (3 x 16) = 0.52 %, so an area of at least 3.69 um2. kT/C of the array and the replica at 125 C within 0.1 LSB at 1.08 V needs only 0.24 fF a unit, and rules MIM.a and MIM.f allow 1.145 um a side. Matching sets the unit at 1.925 um a side, 5.87 fF, and 1.50 pF for the 256 units.

Comparator
----------

The input type is chosen by the current of a one-finger device of each type at the common mode farthest from its rail (VDD / 2 minus the shift for an NMOS gate). At ss, -40 C, 1.08 V the NMOS carries 141 nA and the PMOS 0.69 nA, so the pair is NMOS.

The offset model refers every mismatch term of the kit to the input. For one instance,

    sigma^2 = (A_VT^2 + (A_beta / (gm/ID))^2) / (W L) + (dlnID/dL x sigma_L / (gm/ID))^2 + (sigma_W / (W gm/ID))^2

with gm/ID and d ln ID / dL from the tables at the start of evaluation. The four coefficients are measured by ``pilar mismatch``, which draws 200 instances of each of four geometries in one fixed-seed ngspice run (seed 11, ``mos_tt_mismatch``) and reads every instance's drawn delvto, factuo, l and w:

.. list-table:: Mismatch coefficients, ``pilar mismatch`` on this commit's tree
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - A_beta (% um)
     - sigma L (nm)
     - sigma W (nm)
   * - sg13_lv_nmos
     - 3.82
     - 0.475
     - 1.95
     - 3.96
   * - sg13_lv_pmos
     - 2.23
     - 0.334
     - 2.05
     - 3.74

These agree with the kit's statistical parameters (3.9 mV um, 0.5 % um, 2 nm, 4 nm for the NMOS) within the 5 % scatter of 200 draws. The length slope from the tables was compared once with ngspice: for a 2 x 2 um PMOS at 0.13 um, mos_ff, 125 C, VGS = VDS = 0.66 V, the lookup gives -15.3 /um and two operating points 2 nm apart give -15.6 /um.

The pair's four instances a side average their draws, and the two sides add. The latch devices' own sigma is referred to the input by a gain from each latch group's gate to the input, measured by a bisection of the input offset with 20 mV on one latch gate. Two copies of the comparator with the expected wiring share one ngspice run a point, and the inputs are moved with ``alter`` between the transients, so the deck is loaded once. The gain depends on the pair and on the latch lengths, so each design is judged with gains measured on itself. The measured shares explain the hand-sized comparator's sign-off figures: the model gives 1.09 mV at tt and 1.68 mV at ff_hot_high for it, against 1.09 mV and 1.66 mV from the 40-sample runs of the extracted cell.

The search sorts the designs that meet the decision, reset and tail requirements by gate area and walks them from the least up. A design whose pair alone exceeds the offset target fails without a gain run. Otherwise its gains are measured at the top temperature of every corner and supply, two runs at a time, worst estimate first, and the design fails at the first point past the target. The gain rises as the temperature falls (at every corner and supply, by 1.35 to 1.65 times for the latch NMOS and 2.5 to 3.8 times for the latch PMOS from 125 C to -40 C, and by at least 1.22 and 1.81 times at 27 C, in a run of all 45 points on the shipped design on 2026-12-25), so a colder point takes the top temperature's gain as a lower bound and is run only when that bound could fail the target or be the worst point. A design that meets is also run at the bottom temperature, and at every point if a bottom gain falls below its top gain. The record's ``comparator.search`` lists every design walked with its outcome, and a descent check: the pair one finger step smaller and one length step shorter, each run with its own gains or given the reason it was not tried. A descent step that meets goes into the record's ``open`` list and the command's output.

The decision time is modelled as the integration of the pair's current on ``dip`` and the latch nodes until the latch thresholds are crossed, the regeneration with tau = C / gm of the latch, and the three gate delays. The model leaves the drain junctions out. For the hand-sized comparator it gives 11.9 ns at ss_cold_low with VCM 0.25 V low, against 8.6 ns from the decision bench on the extracted cell, and 12.7 ns for its own sizes against 9.65 ns, so it errs on the slow side.

The latch devices are two fingers each because the layout shares their middle drain strip, and their lengths are fixed at 0.26 um: at 0.13 um the PMOS length mismatch alone gives it an input-referred share of 1.1 mV at ff_hot_high. The pair's and the tail's finger counts are even. An odd pair leaves a drain at the inner end of each input device, whose spine then collides with the clock line on the axis, and an odd tail is not mirror-symmetric: a first layout with five tail fingers extracted 0.23 fF more from ``din`` to ``tail`` than from ``dip`` and showed a nominal offset of 0.15 to 0.22 mV at the three CI corners, against 0.02 mV before.

Switches
--------

Each bit's VIN gate, PMOS to VREF and NMOS to VSS get the fewest fingers whose time constant with the bit's units meets the budget at every point. The gate's resistance is taken with the plate 50 mV above and below VIN at VIN = 0, 1/4, 1/2, 3/4 and 1 of VDD, whichever is worse, and a device with less than 0.1 V of gate drive is taken as open. Mid-supply at ss, -40 C, 1.08 V sets every gate. Bits with the same sizes share a cell.

The top-plate switch is the narrowest NMOS at 0.13 um that meets its time constant with VCM plus or minus the shift on its source and a gate drive of 0.9 VDD, and keeps the hold drift (its off current at VGS = 0, VDS = VDD / 2 over 640 ns on the array) within budget. The bootstrap capacitor is sized by running the on-resistance bench with the wiring of the extracted layout on the gate and on boot_top (2.5 and 3.0 fF to ground, ``[switches.top_wiring_ff]``), since that wiring divides the drive with the capacitor. A first capacitor of nine times the switch's gate capacitance gave 0.47 VDD, because the bootstrap devices' junctions and wells and the wiring load the gate too, and the second, 102 fF, gave 0.901 VDD. Without the wiring the loop stopped at 45 fF, and an intermediate layout with that capacitor reached only 0.82 VDD at the end of sampling at ss_cold_low once extracted.

The charging pair grows together from four fingers, the least count that the specification gives ``boot_charge_p`` because one finger let boot_top rise 110 mV above VDD at the start of sampling. The cascode, the lift pair and the two phase inverters only move gate nodes and take the least size. The record gives every bootstrap device its reason under ``top_switch.reasons``. The circuit is described in the switch notes (section Top-plate switch).

VCM network
-----------

A full-scale input step moves C_total x VREF into the VCM node. The smallest decoupling capacitor that keeps the shift within the 0.25 V that the decision bench covers is 6.5 pF (0.248 V at 1.32 V). The divider current and decoupling of least area (capacitor plus rhigh strip, sheet resistance from the kit) whose slope error at the sampling instant stays within 0.02 LSB is 0.1 uA and 6.5 pF. The error is the slope times the VIN gate's time constant plus 2 % of the top-plate switch's, for the replica's node mismatch.

Sizes
-----

.. list-table:: The record of ``pilar size`` on this commit's tree
   :header-rows: 1

   * - Device
     - Finger x count
     - L (um)
     - Set by
   * - comparator input, 4 a side
     - 2 um x 4
     - 1.4
     - offset sigma 1.44 mV at mos_ff, 125 C, 1.08 V, the least gate area that meets 1.5 mV
   * - comparator tail
     - 2 um x 4
     - 0.13
     - the fewest fingers that carry the pair's current at VCM with 0.3 V across the tail
   * - latch NMOS, latch PMOS
     - 2 um x 2
     - 0.26
     - layout
   * - reset, buffers, NAND gates
     - 1 finger
     - 0.13
     - smallest, with a reset of 0.40 ns and a decision of 12.7 ns at mos_ss, -40 C, 1.08 V and VCM 0.25 V low
   * - VIN gate of bit 7, 6, 5, 4, bits 3 to 0 and the terminating unit
     - 1 um x 13, 7, 4, 2, 1
     - 0.13
     - 8.56 ns at mos_ss, -40 C, 1.08 V, VIN at mid-supply
   * - PMOS to VREF of bit 7, of the others
     - 0.5 um x 2, x 1
     - 0.13
     - 2.12 ns at mos_ss, 125 C, 1.08 V
   * - NMOS to VSS
     - 0.5 um x 1
     - 0.13
     - smallest
   * - top-plate switch
     - 0.5 um x 1
     - 0.13
     - 6.39 ns at mos_ss, 125 C, 1.08 V, and a hold drift of 0.19 LSB at mos_ff, 125 C, 1.08 V
   * - bootstrap charging pair
     - 0.5 um x 4
     - 0.13
     - the least count of ``boot_charge_p``, far within the 71 ns recharge
   * - other bootstrap devices
     - 0.5 um x 1
     - 0.13
     - smallest

Checks
------

- ``pilar verify`` simulates every lookup of the final evaluation. In the run of ``reports/accuracy.md`` none of the 4275 points failed and none was above 5 %. The worst error is 0.59 %, in the gm of the comparator's input pair at ss, -40 C. The 5 fA off current of the top-plate switch at ss, -40 C was 9.7 % low until the lookup added the model's drain-source shunt (gm/ID table notes, section Drain-source shunt), and is now within 0.05 %. At 125 C, where that current sets the hold drift, the shunt is below 0.01 % of it.
- ``python -m pilar.switch_check`` runs the on-resistance benches of the switch cells at the worst point that the record names (``reports/switch_ron.md``). The bottom-plate cells agree with the prediction within 0.1 %, and the top-plate switch, through its own bootstrap and with the wiring that the capacitor was sized with, within 0.5 %.
- ``python -m pilar.offset_check`` holds the offset model against a 40-run fixed-seed Monte Carlo of the comparator with the pair at L = 0.13 and 0.68 um (DR-8), with every other device from the record, at tt and ff_hot_high (``reports/offset_model.md``).
- ``tests/test_sizing_narrow.py`` sizes the converter for 1.14 to 1.26 V at 27 C (``tests/cases/narrow.toml``) and checks the direction of each change against the shipped specification's record.
- ``tests/test_sizing.py`` and ``tests/test_sizing_models.py`` hold the worst-point selection, the limits, the unit capacitor, the settling budgets, the VCM network and the models against hand calculations. The planted fault ``tests/faults/best_corner.patch`` makes the selection take the best point, and ``make test-sizing`` must fail on it.

Results of the checks
---------------------

The offset model against the Monte Carlo, in the run of ``reports/offset_model.md`` (``make check`` on 2026-12-25, the record of this commit's sizes with the pair at 2 um x 4, seeds 1 to 40):

.. list-table::
   :header-rows: 1

   * - L (um)
     - Point
     - Predicted (mV)
     - Monte Carlo (mV)
     - Error
   * - 0.13
     - tt
     - 3.17
     - 3.52
     - -9.8 %
   * - 0.13
     - ff_hot_high
     - 3.06
     - 3.69
     - -17.2 %, a listed miss
   * - 0.68
     - tt
     - 1.51
     - 1.44
     - +5.1 %
   * - 0.68
     - ff_hot_high
     - 1.90
     - 1.94
     - -2.0 %

The case at L = 0.13 um and ff_hot_high misses the 15 % and stays in the check as a listed miss, which the check reports without failing. On the earlier 8-finger pair it read -21.8 %, and runs outside CI with the mismatch switched off outside one device group (``mm_ok = 0``) split it up: the pair alone gave 2.48 mV in 120 seeds against the model's 2.10 mV, the tail, reset, buffer and NAND devices with the latch PMOS gave 0.58 mV in 40 seeds where the model counts 0.16 mV for the latch PMOS alone, and the latch NMOS matched (1.07 against 1.14 mV). That split was not run again on the 4-finger pair. The model does not yet explain the pair's shortfall at this length and corner. The table's length slope there is 18 % above ngspice's, so the length term is overestimated rather than missed.

The narrower specification (1.14 to 1.26 V at 27 C, ``tests/test_sizing_narrow.py``) sizes a pair of 2 um x 4 at L = 1.0 um with a tail of four fingers, no larger than the shipped pair, and shrinks the switches and the VCM network. Its search turned down four shorter pairs on the pair alone, failed 4 x 0.5, 4 x 0.7 and 6 x 0.5 um with their own gains in 21 gain runs, and took the next design (run of the test on 2026-12-25). The case that the tail should not grow stays as a listed miss, because the tail carries the pair's current at VCM and a shorter pair carries more.

``studies/milder_window.toml`` is the shipped specification with a supply of 1.1 to 1.3 V and a top temperature of 100 C. Before the search judged each design by its own gains, ``pilar size`` gave it a pair of 2 um x 16 at L = 2.0 um with a tail of eight fingers and 0.83 mV, 2.9 times the gate area of the shipped pair: the gains of the first, smallest design understated every larger one. Sized again on 2026-12-25 from tables of its own (``pilar tables studies/milder_window.toml``), it gets the shipped pair, 2 um x 4 at L = 1.4 um with a tail of four fingers, at 1.37 mV at mos_ff, 100 C, 1.1 V. The walk failed 4 x 0.7, 6 x 0.5, 4 x 1.0 and 6 x 0.7 um with their own gains (1.57 to 2.01 mV) in 38 gain runs, and the descent check names 4 x 1.0 um at 1.57 mV, while two fingers are below the least count.

Performance
-----------

``pilar size`` took 49.4 s on two cores in the sizing benchmark (``reports/sizing_benchmark.md``, with other runs on the machine's other cores), against 263 s for the three rounds of 4feeff2 in a clean clone and a target of 30 s. 39 s of it are 34 latch-gain runs of 2.0 to 2.4 s each, two at a time: two each for the two smaller designs that failed, and 30 for the chosen one at the top and bottom temperatures. A run holds 10 transients of 6 ns with both copies. The deck of 4feeff2 ran one process corner's nine conditions in one run, reset the circuit before each transient and ran one transient at each end of the span as well. On one core the 45 points of the chosen design took 162 s with it, 117 s with one run a point and no resets, and 104 s without the end transients, whose gains were the same to the last digit. ``pilar mismatch`` takes about 7 s.

The new deck was held against the one of 4feeff2 on the chosen design at all 45 points, one core each. The latch NMOS gains agree within 0.95 % (largest at mos_sf, -40 C, 1.2 V) and the latch PMOS gains are equal at every point. Against the same bisection with 16 steps instead of 10, both decks are within 0.5 % for the NMOS and 3.7 % for the PMOS, whose offset at mos_fs, -40 C, 1.08 V is only 0.24 mV, so 10 steps resolve it to plus or minus 5 %. The top temperature's gain is then 2.5 times too low there, which the bound tolerates. A larger maximum step was tried and set aside, because 50 and 100 ps moved the gains by up to 37 and 46 %.
