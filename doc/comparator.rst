Comparator
==========

The comparator is a StrongARM latch followed by two inverters a side and an SR latch of NAND gates. While CLK is low the reset PMOS hold the latch nodes ``sa_n`` and ``sa_p`` at VDD and the SR latch keeps the last decision. On the rising edge of CLK the tail switch turns on, the input pair discharges its drain nodes ``dip`` and ``din`` at a rate set by the input difference, and the cross-coupled latch regenerates. ``sa_n`` falls when INP is above INN, which sets OUTP high.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground and substrate
   * - CLK
     - input
     - evaluation while high, reset while low
   * - INP, INN
     - input
     - near VCM = VDD / 2, within the worst VCM shift
   * - OUTP, OUTN
     - output
     - OUTP high when INP was above INN at the last rising CLK edge, held until the next decision

The buffers keep the SR latch off the latch nodes. Without them the NAND gates' input capacitance depends on the latch's state, and a probe at ss, -40 C, 1.08 V with VCM 0.79 V showed a systematic offset above 1 mV from that hysteresis. The pair's drain nodes have no reset switch of their own, because a probe with reset PMOS on ``dip`` and ``din`` took 20.6 ns to decide at VCM 0.29 V (ss, -40 C, 1.08 V, 2.1 mV overdrive) against 13.9 ns without them.

Sizes
-----

The sizes are written by hand in the specification input under ``[comparator.ROLE]`` until the sizing step computes them. Widths are whole fingers of the widths that the tables are swept at.

.. list-table::
   :header-rows: 1

   * - Role
     - Type
     - Finger x count
     - L (um)
     - Instances
   * - input
     - nmos
     - 2 um x 6
     - 0.5
     - 4 a side
   * - tail
     - nmos
     - 2 um x 4
     - 0.13
     - 1
   * - latch_n
     - nmos
     - 2 um x 2
     - 0.13
     - 1 a side
   * - latch_p
     - pmos
     - 2 um x 2
     - 0.13
     - 1 a side
   * - reset
     - pmos
     - 1 um x 1
     - 0.13
     - 1 a side
   * - buffer_n, buffer_p
     - nmos, pmos
     - 0.5 um x 1, 1 um x 1
     - 0.13
     - 2 a side
   * - nand_n, nand_p
     - nmos, pmos
     - 1 um x 1
     - 0.13
     - 2 a gate

Input type
----------

The inputs sit near VDD / 2, 0.54 V at the slow, cold, low corner, and up to the worst VCM shift away from it. A 1 um / 0.5 um device at ss, -40 C with VDS of 0.5 V carries the currents below (ngspice, one operating point each), so the NMOS pair has about seven times the current of a PMOS pair at nominal common mode and is chosen.

.. list-table::
   :header-rows: 1

   * - Gate drive (V)
     - NMOS ID
     - PMOS ID
   * - 0.29
     - 22 nA
     - 0.45 nA
   * - 0.54
     - 10.5 uA
     - 1.43 uA
   * - 0.66
     - 30 uA
     - 5.6 uA

Offset
------

The kit draws four mismatch terms for every instance (the statistical section of the lv MOS model library). Two scale with the instance's gate area, and two do not, because they are one draw for the whole instance and are shared by its fingers.

.. list-table::
   :header-rows: 1

   * - Term
     - NMOS sigma
     - Scales with
   * - threshold (delvto)
     - 3.9 mV um
     - 1 / sqrt(W L)
   * - mobility factor (factuo)
     - 0.5 % um
     - 1 / sqrt(W L)
   * - length (dl)
     - 2 nm
     - nothing
   * - width (dw)
     - 4 nm
     - nothing

An input instance is 12 um wide (six 2 um fingers) and 0.5 um long, so W L is 6 um2. Four instances in parallel average their draws, which halves every term of one side, and the difference of two sides multiplies it by sqrt(2). The threshold term is then 3.9 / sqrt(6) / 2 x sqrt(2) = 1.13 mV. The other three terms change the drain current, and are referred to the input by dividing the relative current change by gm / ID. The current changes for 2 nm more length and 4 nm more width, and gm / ID, come from one input instance biased at the start of evaluation (source at VSS, gate at VDD / 2, drain at VDD / 2), in the study deck ``studies/input_pair_mismatch.sp`` run at the three CI corners.

.. list-table:: Input-referred sigma of the input pair
   :header-rows: 1

   * - Corner
     - gm / ID (1/V)
     - dID / ID for 2 nm of L
     - threshold
     - mobility
     - length
     - width
     - total
   * - ss, -40 C, 1.08 V
     - 10.7
     - -0.036 %
     - 1.13 mV
     - 0.13 mV
     - 0.02 mV
     - 0.03 mV
     - 1.14 mV
   * - tt, 27 C, 1.2 V
     - 6.0
     - -0.20 %
     - 1.13 mV
     - 0.24 mV
     - 0.24 mV
     - 0.04 mV
     - 1.18 mV
   * - ff, 125 C, 1.32 V
     - 3.8
     - -0.30 %
     - 1.13 mV
     - 0.38 mV
     - 0.55 mV
     - 0.06 mV
     - 1.31 mV

At L = 0.5 um the length term stays below half of the threshold term at every CI corner. At L = 0.13 um the same 2 nm moves the threshold through roll-off and reaches several mV, which is why the pair is long and split into four instances a side (DR-8). At the bottom of the VCM range (0.29 V at ss, -40 C) the device is in weak inversion (gm / ID of 40) and the length term falls to 0.11 mV.

The latch adds its own mismatch divided by the gain of the integration phase. A 16-sample Monte Carlo of the schematic at tt (kit mismatch library, seeds 1 to 16, offset read from a slow input ramp with a resolution of 0.2 mV) gave a sigma of 1.23 mV and a mean of 0.39 mV. Against the pair's 1.18 mV this leaves about 0.35 mV for the latch and the rest, with a wide uncertainty, since 16 samples scatter sigma by about 18 %. The target is 1.5 mV and the row's limit 2 mV.

Note that the ramp probe needed a relative tolerance of 1e-5. With ngspice's default of 1e-3 the schematic without mismatch decided erratically over about 3 mV of input, because the current imbalance at 1 mV of overdrive is about 0.1 % and drowns in the solver's error.
