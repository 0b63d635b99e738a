Switch cells
============

Each bottom plate of the array has its own switch cell: a transmission gate to VIN (``mvin_n`` and ``mvin_p``), a PMOS to VREF (``mref_p``) and an NMOS to VSS (``mref_n``). PILAR sizes the devices of each plate for its on-resistance, and plates that get the same sizes share a cell, so five cells serve the nine plates. The netlists and the layouts are generated from the same entries of the sizing record.

.. list-table:: Cells of the sizing record, every device at L = 0.13 um
   :header-rows: 1

   * - Cell
     - Plates
     - ``vin_n``, ``vin_p`` (1.0 um fingers)
     - ``ref_p`` (0.5 um fingers)
     - ``ref_n`` (0.5 um fingers)
   * - ``bottom_switch_1``
     - b3, b2, b1, b0, terminating unit
     - 1
     - 1
     - 1
   * - ``bottom_switch_2``
     - b4
     - 2
     - 1
     - 1
   * - ``bottom_switch_3``
     - b5
     - 4
     - 1
     - 1
   * - ``bottom_switch_4``
     - b6
     - 7
     - 1
     - 1
   * - ``bottom_switch_5``
     - b7
     - 13
     - 2
     - 1

Bottom-plate switch layout
--------------------------

``pilar/layout/bottom_switch.py`` draws each cell from the kit's ``nmos`` and ``pmos`` PCells, one instance a device with exactly the record's fingers. The cells will sit in a row below the array, one a plate, so we stack the same horizontal rows in all five. They share one height of 6.485 um, and the width grows by 0.51 um for each finger of the transmission gate or of a driver beyond the first. From the bottom, the rows are:

- a ``ptap1`` tie row under a Metal1 rail on VSS;
- the NMOS row, ``mvin_n`` on the left and ``mref_n`` on the right, aligned at their top edges;
- the gate bars of both rows;
- the PMOS row in an N-well, ``mvin_p`` over ``mvin_n`` and ``mref_p`` over ``mref_n``, aligned at their bottom edges;
- three Metal2 straps, VIN, VREF and PLATE from the bottom;
- an ``ntap1`` tie row, 1 um high for NBL.a, under a Metal1 rail on VDD.

The NMOS and PMOS of a column start at the same x and have the same length, so their source and drain strips lie at the same places. Each strip runs straight up on Metal1, across both gate bars, to the strap of its net. The VSS strip of ``mref_n`` runs down to the rail instead. The layout step refuses a column whose two devices differ in length and a device of more than one instance, because their strips would not line up.

Each gate bar is contacted beside its row, clear of the strips: SAMPLE and SAMPLE_B on the left, ZERO and REF_B on the right. From each contact a Metal2 line runs down to the bottom edge, where the control is labelled, so the controls face the logic below the row.

PLATE, VIN and VREF are labelled on their straps at the top of the cell, above every diffusion and gate. The cell has no Via2 or Metal3, so a Metal3 lane from the array's Metal2 bus can come down and land on the PLATE strap with a Via2 anywhere along it. The VIN and VREF straps, both rails, the N-well and the tie row's pSD run from edge to edge, so that cells placed side by side join them. Every other shape keeps more than half of its own spacing rule from the sides (0.135 um at the nearest, the Metal1 of a gate contact), but a row of abutted cells has not been run through DRC.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - PLATE
     - Metal2
     - top strap, across the devices
   * - VREF, VIN
     - Metal2
     - straps below PLATE, from edge to edge
   * - SAMPLE, SAMPLE_B
     - Metal2
     - lines on the left, labelled at the bottom edge
   * - ZERO, REF_B
     - Metal2
     - lines on the right, labelled at the bottom edge
   * - VDD
     - Metal1
     - top rail, over the ``ntap1`` row
   * - VSS
     - Metal1
     - bottom rail, over the ``ptap1`` row

Results
-------

``signoff run signoff/sar_adc.toml --only drc,lvs,pex`` on the tree of commit ba4e530 (2026-12-25, two cores) found zero DRC errors and an LVS match with sizes in all five cells, in 12.4 s for the whole run (DRC 12 s, LVS and extraction 6 s each, by the sign-off's own timings). The same run of ``signoff/sar_adc_corners.toml`` gave the same result. PLATE is the sum of that net's extracted couplings.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width x height (um)
     - Area (um2)
     - Extracted wiring (fF)
     - PLATE (fF)
   * - ``bottom_switch_1``
     - 4.39 x 6.485
     - 28.47
     - 6.08
     - 1.94
   * - ``bottom_switch_2``
     - 4.90 x 6.485
     - 31.78
     - 7.05
     - 2.32
   * - ``bottom_switch_3``
     - 5.92 x 6.485
     - 38.39
     - 9.01
     - 3.51
   * - ``bottom_switch_4``
     - 7.45 x 6.485
     - 48.31
     - 11.98
     - 5.50
   * - ``bottom_switch_5``
     - 11.02 x 6.485
     - 71.46
     - 18.56
     - 9.28

Side by side, the nine cells of the converter take 51.2 um of the array's 82.3 um width.

``tests/test_layout_bottom_switch.py`` checks each cell of the record for its four transistor PCells with the record's w, ws, l and ng, one tie row of each kind on its own supply, the PMOS inside the N-well and the NMOS outside it, every port labelled once over metal of its layer, one height for all cells and widths that grow with the fingers. A KLayout net trace through poly, contacts, metals and vias, but not through diffusion, finds every port on a net of its own. With a Metal1 bar planted between a VIN and a PLATE strip of ``mvin_p`` in a copy of the tree, that test failed in all five cells. Columns of unequal finger counts, in both orders, are drawn with their exact fingers and keep their ports apart in the trace, but those layouts have not been run through DRC or LVS.

Open points
-----------

- The on-resistance benches of the switch check run on the schematic cells, not on the extracted ones.
- The Makefile names the five cells, so a record with another number of distinct cells needs that list changed.

Top-plate switch
----------------

The top plate VX is held at VCM while sampling by ``mtop``, one NMOS of 0.5 um at 0.13 um whose gate is lifted to about VCM + 0.9 VDD by a bootstrap capacitor. The cell has the five ports VDD, VSS, PHI_B, VCM and VX, and the same cell samples the replica node VXR. PHI_B high is hold (switch open, capacitor charging) and PHI_B low is sampling. Two inverters inside the cell make ``sample``, PHI_B inverted, and ``hold``, PHI_B after both.

While ``hold`` is high, ``mboot_charge_p`` and ``mboot_charge_n`` charge the capacitor to VDD, and ``mboot_gate_n`` holds the gate at VSS through the cascode ``mboot_cascode_n``, whose gate is on VDD. While ``sample`` is high, the node ``lift`` is tied to boot_bottom by ``mboot_lift_n``, so ``mboot_gate_p`` connects the gate to boot_top with the capacitor's voltage across its gate and source. ``mboot_input_n`` then lifts boot_bottom to VCM and the gate to VCM plus the capacitor's voltage. The cascode and ``lift`` take the place of PHI_B on the gates of the earlier circuit's pull-down and ``mboot_gate_p``, which saw the lifted gate against VSS. At ff_hot_high that circuit held 1.86 V across ``mboot_gate_n`` (VDS) and ``mboot_gate_p`` (VGS) through every sampling time.

.. list-table:: Devices of the record, every one at L = 0.13 um and 0.5 um fingers
   :header-rows: 1

   * - Device
     - Fingers
     - Drain, gate, source, bulk
     - Sized by
   * - ``mtop``
     - 1
     - VX, gate, VCM, VSS
     - time constant and hold drift (sizing notes, section Switches)
   * - ``mboot_charge_p``, ``mboot_charge_n``
     - 4
     - boot_top, gate, VDD, boot_top; boot_bottom, hold, VSS, VSS
     - the least count of ``boot_charge_p``
   * - ``mboot_gate_p``, ``mboot_input_n``
     - 1
     - gate, lift, boot_top, boot_top; boot_bottom, gate, VCM, VSS
     - turn-on within 1.78 ns
   * - ``mboot_cascode_n``, ``mboot_gate_n``
     - 1
     - gate, VDD, pull, VSS; pull, hold, VSS, VSS
     - least size
   * - ``mboot_lift_p``, ``mboot_lift_n``
     - 1
     - lift, sample, VDD, VDD; lift, sample, boot_bottom, VSS
     - least size
   * - ``mboot_sample_p``, ``mboot_sample_n``
     - 1
     - sample, PHI_B, VDD or VSS
     - least size
   * - ``mboot_hold_p``, ``mboot_hold_n``
     - 1
     - hold, sample, VDD or VSS
     - least size
   * - ``cboot``
     - 8.195 um square, 102 fF
     - boot_top (top plate), boot_bottom
     - 0.9 VDD of gate drive with the layout's wiring

Edges of sampling
~~~~~~~~~~~~~~~~~

At the start of sampling ``sample`` rises first. ``lift`` falls to boot_bottom, which ``mboot_charge_n`` still holds at VSS, so ``mboot_gate_p`` turns on with the full capacitor voltage across it and nothing waits on the gate. One inverter later ``hold`` falls, the pull-down and ``mboot_charge_n`` let go, and the gate and boot_bottom rise together. We release ``mboot_charge_n`` with ``hold`` rather than with PHI_B because ``lift`` would otherwise discharge into a floating boot_bottom. In runs of the sketch with a single inverter that charge lifted boot_top 130 mV above VDD while the gate was still at VSS, so ``mboot_charge_p`` saw 1.48 V from gate to drain. Four charging fingers hold boot_top down in the same instant, which took the worst peak at ff_hot_high from 1.43 to 1.37 V (exploratory runs before the capacitor was sized with the wiring, not kept).

At the end of sampling ``sample`` falls and ``lift`` returns to VDD, then ``hold`` pulls the gate down through the cascode and boot_bottom to VSS in the same edge. boot_top falls with boot_bottom, so ``mboot_charge_p`` and ``mboot_gate_p`` see no more at this edge than in the table below. The two inverters delay the opening of the switch. Measured from the PHI_B edge at VDD / 2 to the gate below VCM, it opens in 171 ps at ff_hot_high and 366 ps at ss_cold_low on the extracted cell, against 36 ps for the earlier circuit at ff_hot_high. The break-before-make gap between the top-plate switch and the VIN gates must cover that delay.

Terminal voltages
~~~~~~~~~~~~~~~~~

``studies/top_switch_stress.py`` runs the cell through four sampling times of 160 ns and holds of 640 ns with 100 ps edges. VX sits on a 1.5 pF array whose plates take it to 0 V in the first and third holds and to VDD in the second, and back to VCM before sampling. The table gives the greatest of the magnitudes of VGS, VGD and VDS of each device at ff_hot_high, over the whole run and outside the PHI_B edges (from 1 ns after each edge to the next), for the schematic netlist and for the netlist extracted by the sign-off run below. The run was made on the tree of commit d109689 on 2026-12-26 with cores 4 and 5, 47 s for the schematic and 64 s for the extracted netlist at three corners.

.. list-table:: Greatest terminal voltage (V) at ff_hot_high, mos_ff, 125 C, 1.32 V
   :header-rows: 1

   * - Device
     - Schematic
     - Extracted
     - Extracted, outside the edges
     - Extracted, time above 1.33 V in four periods (ps)
   * - ``mtop``
     - 1.319 (VGD)
     - 1.319 (VGD)
     - 1.319
     - 0
   * - ``mboot_sample_p``
     - 1.362 (VGD)
     - 1.340 (VGD)
     - 1.320
     - 520
   * - ``mboot_sample_n``
     - 1.362 (VDS)
     - 1.340 (VDS)
     - 1.320
     - 520
   * - ``mboot_hold_p``
     - 1.345 (VDS)
     - 1.337 (VGD)
     - 1.320
     - 320
   * - ``mboot_hold_n``
     - 1.362 (VGS)
     - 1.340 (VGS)
     - 1.320
     - 700
   * - ``mboot_charge_p``
     - 1.342 (VGD)
     - 1.334 (VGS)
     - 1.321
     - 120
   * - ``mboot_charge_n``
     - 1.336 (VGS)
     - 1.336 (VGS)
     - 1.320
     - 60
   * - ``mboot_cascode_n``
     - 1.334 (VGS)
     - 1.328 (VGS)
     - 1.321
     - 0
   * - ``mboot_gate_n``
     - 1.336 (VGS)
     - 1.336 (VGS)
     - 1.320
     - 60
   * - ``mboot_lift_p``
     - 1.382 (VDS)
     - 1.384 (VDS)
     - 1.320
     - 360
   * - ``mboot_lift_n``
     - 1.344 (VGS)
     - 1.347 (VDS)
     - 1.320
     - 372
   * - ``mboot_gate_p``
     - 1.345 (VGD)
     - 1.349 (VGD)
     - 1.321
     - 284
   * - ``mboot_input_n``
     - 1.406 (VGD)
     - 1.327 (VGD)
     - 1.203
     - 0

In this study, where VX is back at VCM before each sampling, no device sees more than VDD plus 1 mV outside the edges. Every value above 1.32 V is a kick of an edge: the inverters' outputs pass VDD when PHI_B or boot_bottom couples into them, and boot_bottom dips 70 to 85 mV below VSS when the gate first takes charge from the capacitor, which ``lift`` follows. The worst is ``mboot_lift_p`` at 1.384 V for about 90 ps at each start of sampling. At tt the greatest value is 1.280 V on the extracted cell and 1.306 V on the schematic, and at ss_cold_low 1.198 and 1.252 V, all within 1.32 V. The schematic's higher ``mboot_input_n`` peak comes from its larger gate drive, since its netlist has no wiring.

.. list-table:: Switching on the extracted cell, from the PHI_B edge at VDD / 2
   :header-rows: 1

   * - Corner
     - Turn-on to 90 % of the drive (ps)
     - Gate below VCM (ps)
     - Least gate drive at the end of sampling (VDD)
   * - tt
     - 394
     - 232
     - 0.911
   * - ss_cold_low
     - 641
     - 366
     - 0.909
   * - ff_hot_high
     - 286
     - 171
     - 0.885

With VCM 250 mV above or below VDD / 2, ``lift`` still follows boot_bottom and the switch turns on within 380 ps at ss_cold_low and 186 ps at ff_hot_high. The greatest terminal voltage is then 1.413 V (``mboot_input_n``, VCM high) and 1.386 V (``mboot_lift_p``, VCM low) at ff_hot_high. These runs used the schematic netlist on the same tree.

Top-plate switch layout
~~~~~~~~~~~~~~~~~~~~~~~

``pilar/layout/top_switch.py`` draws the cell from the record with the kit's PCells, one instance a device with exactly the record's fingers and the bootstrap capacitor from the ``cmim`` PCell. The NMOS devices stand in one row and the PMOS in a row above it, in two N-wells. The VDD well holds the inverters' PMOS and ``mboot_lift_p``, and the boot_top well holds ``mboot_gate_p`` and ``mboot_charge_p``. The wells are 3.2 um apart, because each tie row of 1 um (NBL.a) draws nBuLay and NBL.c asks 3.2 um between nBuLay of different nets. A closed ring of ``ptap1`` pieces on VSS runs round the whole cell.

Every source and drain strip runs on Metal1 away from the rows, the NMOS strips down to a channel of Metal2 tracks below their row or to the VSS ring, and the PMOS strips up to a channel above theirs or to their well's tie row. The gate contacts face each other in a middle channel of gate tracks. Metal3 risers join the tracks of a net in different channels, each at one of its own landings. The boot_top well stands at the right end over ``mboot_cascode_n``, ``mboot_input_n`` and ``mtop``, next to the capacitor, so that the gate and boot_top stay short. Their wiring to nets that do not follow the capacitor is 2.45 and 2.95 fF in the extracted cell, within the 2.5 and 3.0 fF that the capacitor was sized with.

``mtop`` ends the NMOS row with its drain toward the VX port, so VX is one drain strip and 1.9 um of Metal2 on the track next to the row. Only VCM runs beside it. Its extracted wiring is 0.76 fF, of which 0.57 fF goes to VCM, 0.15 fF to VSS and 0.02 fF to the gate.

Two Via1 cuts of different nets in one column keep a free track between them. Magic reads cuts at the least spacing (0.22 um) as one contact array, and in a first layout it joined the gate and ``sample`` there while KLayout's trace kept them apart.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VX, VCM
     - Metal2
     - their tracks right of ``mtop``, with no metal above Metal2 over them, so that the top can land a via
   * - PHI_B
     - Metal2
     - the gate track at the left edge, free above likewise
   * - VDD
     - Metal1
     - the tie row of the VDD well
   * - VSS
     - Metal1
     - the left piece of the substrate ring

Sign-off
~~~~~~~~

``taskset -c 4,5 signoff run signoff/sar_adc.toml --only drc,lvs,pex`` on the tree of commit d109689 (2026-12-26) found zero DRC errors and an LVS match with sizes in every cell of the library, the top-plate switch among them, in 13.3 s for the whole run (DRC 12 s, LVS and extraction 7 s each, by the sign-off's own timings). The same run of ``signoff/sar_adc_corners.toml`` gave the same result in 11.5 s. The cell is 26.88 x 13.96 um with its ring, 377.7 um2 by the sign-off's figure, with 23.8 fF of extracted wiring.

``tests/test_layout_top_switch.py`` checks the cell of the test record for its 13 transistor PCells with the record's w, ws, l and ng, one ``cmim`` of the record's side, every port labelled once on metal of its layer, the two wells apart and each PMOS in the right one, and the substrate ring with the guard-ring rule. A KLayout net trace through poly, contacts, every metal and via up to TopMetal1, but not through diffusion, finds every port and internal net on a net of its own and each net in one piece across its channels, rails and capacitor plates. A Metal2 bar planted between the VX and VCM tracks is found. Other finger counts and capacitor sides are drawn exactly and keep their nets apart, but those layouts have not been run through DRC or LVS.

Open points
~~~~~~~~~~~

- The edge kicks at ff_hot_high pass 1.32 V by up to 64 mV on the extracted cell. Each device spends at most 700 ps above 1.33 V in the four periods, under 180 ps an edge. The worst comes at the start of sampling: when ``lift`` falls and ``mboot_gate_p`` turns on, boot_top gives charge to the gate and dips by 0.1 V, boot_bottom follows it through the capacitor to -64 mV before ``mboot_charge_n`` pulls it back, and ``lift`` follows boot_bottom, which puts 1.384 V across ``mboot_lift_p`` (hold bench on the extracted cell, ff_hot_high). PHI_B edges of 200 and 400 ps instead of 100 ps left it at 1.383 and 1.380 V (``signoff sim signoff/sar_adc.toml hold --corner ff_hot_high --at edge=...``), so the edge rate of the control is not the cause. No larger charging device, cascode on ``mboot_lift_p`` or later release of ``hold`` was tried.
- The switch opens 171 to 366 ps after PHI_B on the extracted cell, five to ten times later than the earlier circuit. The gap and order bench must measure it with the real control edges.
- The capacitor is 2.3 times the one sized without wiring, and most of the cell's area. By the same division a gate drive of 0.85 VDD would need about 65 fF, which was not run.
- The study holds VX at VCM when the switch closes. If VX starts sampling far from VCM, ``mtop`` sees the lifted gate against it until VX settles. That case fails when VIN changes between conversions. The top-plate switch closes first, the drivers let go a gap later and the VIN gates close a gap after that, so the plates move by the change of VIN while ``mtop``'s gate is already lifted. VX swings past a rail before ``mtop`` pulls it back to VCM, and ``mtop``'s gate-to-drain voltage passes 1.32 V for several nanoseconds at each start of sampling that follows a change of VIN.

Settle and hold benches
-----------------------

Two benches of the sign-off run join the extracted ``cdac`` to its nine extracted bottom-plate switch cells (``bottom_switch_5`` on b7 down to ``bottom_switch_1`` on b3 to b0 and the terminating unit) and to the extracted ``top_switch`` on VX, with VREF, VIN and VCM (VDD / 2) from ideal sources. Every control is an ideal PWL source with 100 ps edges and the plan's break-before-make gap of 1 ns: sampling opens with PHI_B, then the drivers let go, then the VIN gates close, and it ends in the reverse order, the MSB trial's drivers acting a gap after the VIN gates open. The bootstrap capacitors charge for 200 ns before the first sampling. Both benches run at ``reltol=1e-5`` because 1/32 LSB is 0.13 mV at 1.08 V, and hold the floating top plates at VCM for the operating point only (``.ic``), which otherwise has no solution. ``python -m pilar.switch_figures`` reads the waveforms that each run writes and prints the figures.

.. list-table:: Figures and rows of our own, judged at every CI corner
   :header-rows: 1

   * - Figure
     - Bench
     - Row and limit
     - How it is taken
   * - ``msb_settle_ns``
     - settle
     - msb_settle, 35 ns (PHI_A)
     - the array samples 0 V for 160 ns after every plate sat at VREF (a full-scale step), then the MSB driver takes its plate to VREF; the time until VX stays within 1/32 LSB of its value at the end of the 80 ns bit period
   * - ``track_error_lsb``
     - settle
     - track_error, +-0.005 LSB
     - at the top-plate switch's opening, each plate's lag behind VIN weighted by its units, less VX's distance from VCM over the array's share of the top plate (0.975 from the dac bench)
   * - ``injection_lsb``
     - hold
     - injection, +-0.02 LSB, at 0.852 VREF
     - VX - VXR at the end of the gap after PHI_B rises, less its value 1 ns before; the replica ``cdac_replica`` with its own ``top_switch`` and its plates on VSS
   * - ``drift_lsb``
     - hold
     - drift_218, +-0.01 LSB at 0.852 VREF; drift_full_scale, +-0.25 LSB at 0.998 VREF
     - the plates step through the eight trials of floor(fraction x 256) as the logic would set them, then every driver lets go and the VIN gates close again while the top plates still float; by charge conservation VX - VXR returns to its value after the opening, and what is left after 100 ns is the drift of the hold
   * - ``top_switch_terminal_v``
     - hold
     - top_switch_voltage, 1.32 V (stretch)
     - the greatest of abs(VGS), abs(VGD) and abs(VDS) over the run of every MOS device of ``top_switch``, read from the cell's netlist in the run's folder and from the waveforms of its every net; a device net missing from the waveforms fails

The 0.998 VREF input is 0.49 LSB above the transition into 255, so the code stays 255 only while the drift stays well inside that. Its row takes half of it, 0.25 LSB, which leaves more than the rest of the error budget of the code rows. The drift and injection rows are the budget's shares at the bit-1 trial of code 218.

The plan's sequence takes the MSB to VREF and every other plate to VSS at the same edge. A first version of the hold bench took the MSB a gap later, and in that nanosecond the other plates pulled VX far below VSS while the MSB plate floated, so the open switch conducted and the drift at 0.998 VREF read 0.79 LSB. The logic must keep that edge common.

Results of the clean-clone CI run of commit 8dd5d8f (2026-12-26, two cores), the same to every printed digit as a local ``signoff run signoff/sar_adc.toml --only spec`` of that tree, extracted cells throughout:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
   * - MSB settling (ns)
     - 21.4
     - 28.7
     - 16.9
   * - track error (LSB)
     - -7e-6
     - -8e-6
     - +3.6e-4
   * - injection at 0.852 VREF (LSB)
     - +5e-6
     - -3.7e-4
     - -1.2e-4
   * - drift at 0.852 VREF (LSB)
     - -1.3e-4
     - +2.3e-4
     - +5.3e-4
   * - drift at 0.998 VREF (LSB)
     - +7.1e-4
     - -1.1e-4
     - +0.0419
   * - greatest terminal voltage (V)
     - 1.283
     - 1.198
     - 1.384

One run on one core takes 1.9 to 2.5 s for the settle bench and 5.1 to 6.9 s for the hold bench at one input, so both benches take under 17 s a corner.

Hand checks:

- Settling. The MSB driver (``mref_p``, two 0.5 um fingers) measures 2.47 kohm at 50 mV across it at ss_cold_low, and the b7 plate of the extracted array loads it with 1.03 pF with the other plates grounded and VX floating (``studies/msb_driver_ron.sp`` and ``studies/msb_plate_load.sp``). The time constant of 2.55 ns gives 21.1 ns to 1/32 LSB of the 0.526 V step on VX, against 28.7 ns in the bench. The bench is 1.36 times longer because the driver starts in saturation with the whole step across it.
- Drift. At the MSB trial of 0.998 VREF, VX sits at 0.0198 V with VCM on the switch's other side. The extracted ``mtop`` carries 1.31 nA there at ff_hot_high (``studies/hold_leakage_extracted.sp``, one operating point with its extracted drain and source areas, the bias of ``studies/hold_leakage.sp`` but VX instead of VSS on the source), which over 80 ns moves the 1.73 pF top plate by 60 uV, 0.0117 LSB. The bench's VX - VXR rises by 0.0116 LSB per 80 ns over the settled part of that trial (30 to 79 ns). The later trials leave VX nearer VCM and add the rest of the 0.042 LSB.

The gap after PHI_B matters: the revised switch opens up to 0.4 ns after PHI_B at ss_cold_low, and VX - VXR is still moving by 0.04 LSB half a nanosecond after the edge, so the injection is read at the end of the 1 ns gap. The VIN gates must not open before the switch is off, which the gap measurement of the SAR logic has to confirm with the real control edges.

