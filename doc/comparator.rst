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

The buffers keep the SR latch off the latch nodes. Without them the NAND gates' input capacitance depends on the latch's state, and a probe at ss, -40 C, 1.08 V with VCM 0.79 V showed a systematic offset above 1 mV from that hysteresis. The pair's drain nodes have no reset switch of their own, because a probe with reset PMOS on ``dip`` and ``din`` took 20.6 ns to decide at VCM 0.29 V (ss, -40 C, 1.08 V, 2.1 mV overdrive, schematic with the pair at L = 0.5 um) against 13.9 ns without them.

Sizes
-----

The sizes are PILAR's (``pilar size``, described in the sizing notes), read from the sizing record by the netlist and layout generators. Widths are whole fingers of the widths that the tables are swept at. The hand sizes of the first sign-off, from which the calculations below start, are listed beside them as the cross-check of the sizing step.

.. list-table::
   :header-rows: 1

   * - Role
     - Type
     - PILAR: finger x count, L (um)
     - Hand: finger x count, L (um)
     - Instances
   * - input
     - nmos
     - 2 um x 4, 1.4
     - 2 um x 6, 1.0
     - 4 a side
   * - tail
     - nmos
     - 2 um x 4, 0.13
     - 2 um x 4, 0.13
     - 1
   * - latch_n
     - nmos
     - 2 um x 2, 0.26
     - 2 um x 2, 0.26
     - 1 a side
   * - latch_p
     - pmos
     - 2 um x 2, 0.26
     - 2 um x 2, 0.13
     - 1 a side
   * - reset
     - pmos
     - 1 um x 1, 0.13
     - 1 um x 1, 0.13
     - 1 a side
   * - buffer_n, buffer_p
     - nmos, pmos
     - 0.5 um x 1, 1 um x 1, 0.13
     - the same
     - 2 a side
   * - nand_n, nand_p
     - nmos, pmos
     - 1 um x 1, 0.13
     - the same
     - 2 a gate

PILAR's offset model, with latch gains measured on each design, gives the hand sizes 1.68 mV at ff_hot_high, above the 1.5 mV target, which is what the sign-off run measured (1.66 mV). The sizing step therefore lengthens the latch PMOS to 0.26 um, whose length mismatch at 0.13 um is the largest latch share at that corner, and lengthens the pair. Its model gives 1.42 mV at ff_hot_high for its own sizes, with the pair at 2 um x 4 and L = 1.4 um, the least gate area that meets the target at every point.

Input type
----------

The inputs sit near VDD / 2, 0.54 V at the slow, cold, low corner, and up to the worst VCM shift away from it. A 1 um / 0.5 um device at ss, -40 C with VDS of 0.5 V carries the currents below (ngspice, one operating point each), so the NMOS pair has about seven times the current of a PMOS pair at nominal common mode and is chosen. The bottom of the range, 0.29 V, is then the hard case for decision time.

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

Input length
------------

The kit's NMOS has a strong reverse short-channel effect, so in weak inversion a longer device carries more current per um of width. At ss, -40 C, VDS of 0.5 V and a gate drive of 0.29 V, a 2 um finger carries the currents below (ngspice, one operating point). At 0.54 V the trend turns, but the loss is small.

.. list-table::
   :header-rows: 1

   * - L (um)
     - ID at 0.29 V
     - ID at 0.54 V
   * - 0.13
     - 0.58 nA
     - 3.9 uA
   * - 0.26
     - 13 nA
     - 18.6 uA
   * - 0.5
     - 63 nA
     - 23.6 uA
   * - 1.0
     - 125 nA
     - 18.8 uA

The pair was first drawn at L = 0.5 um in a single row of eight instances. That extracted layout took 25.7 ns to decide at ss_cold_low with VCM 0.25 V below VDD / 2 (full sign-off run), against 13 ns for the schematic, because 23 to 26 fF of wiring sat on each of ``dip``, ``din``, ``sa_n`` and ``sa_p``. A schematic probe with that wiring lumped onto the nodes did not decide within the 30 ns clock phase at L = 0.5 um and decided in 15.1 ns at L = 1.0 um, and at VDD / 2 in 1.06 and 1.18 ns. The pair is therefore 1 um long, which also doubles its gate area. With the same single-row layout it decided in 14.9 ns (sign-off run of a clean clone), and the compact layout described below brought it to 8.6 ns.

The latch NMOS was moved from 0.13 to 0.26 um for offset (see below). A schematic probe at ss, -40 C, 1.08 V gave 13.9 ns at 0.13 um and 13.0 ns at 0.26 um at VCM 0.29 V, and 0.61 and 0.55 ns at 0.54 V, so the longer latch costs no speed.

Offset
------

The kit draws four mismatch terms for every instance (the statistical section of the lv MOS model library). Two scale with the instance's gate area, and two do not, because they are one draw for the whole instance and are shared by its fingers.

.. list-table::
   :header-rows: 1

   * - Term
     - NMOS sigma
     - PMOS sigma
     - Scales with
   * - threshold (delvto)
     - 3.9 mV um
     - 2.2 mV um
     - 1 / sqrt(W L)
   * - mobility factor (factuo)
     - 0.5 % um
     - 0.33 % um
     - 1 / sqrt(W L)
   * - length (dl)
     - 2 nm
     - 2 nm
     - nothing
   * - width (dw)
     - 4 nm
     - 4 nm
     - nothing

A hand-sized input instance is 12 um wide (six 2 um fingers) and 1 um long, so W L is 12 um2. Four instances in parallel average their draws, which halves every term of one side, and the difference of two sides multiplies it by sqrt(2). The threshold term is then 3.9 / sqrt(12) / 2 x sqrt(2) = 0.80 mV. The other three terms change the drain current and are referred to the input by dividing the relative current change by gm / ID. The current changes for 2 nm more length and 4 nm more width, and gm / ID, come from one input instance biased at the start of evaluation (source at VSS, gate at VDD / 2, drain at VDD / 2) in ``studies/input_pair_mismatch.sp``, run at the three CI corners.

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
     - 9.4
     - -0.10 %
     - 0.80 mV
     - 0.11 mV
     - 0.08 mV
     - 0.03 mV
     - 0.81 mV
   * - tt, 27 C, 1.2 V
     - 5.6
     - -0.15 %
     - 0.80 mV
     - 0.18 mV
     - 0.19 mV
     - 0.05 mV
     - 0.84 mV
   * - ff, 125 C, 1.32 V
     - 3.7
     - -0.17 %
     - 0.80 mV
     - 0.28 mV
     - 0.34 mV
     - 0.07 mV
     - 0.91 mV

PILAR's offset model, with its measured coefficients and the tables' gm / ID and length slope, gives the same hand-sized pair 0.79, 0.82 and 0.89 mV at the three corners, 2 to 3 % below this table.

At L = 1 um the length term stays below half of the threshold term at every CI corner. At L = 0.13 um the same 2 nm moves the threshold through roll-off and reaches several mV, which is why the pair is long and split into four instances a side (DR-8). At the bottom of the VCM range (0.29 V at ss, -40 C) the device is in weak inversion (gm / ID of 38) and the length term falls to 0.02 mV.

The latch adds its own mismatch, divided by the gain of the integration phase. Its share was measured rather than calculated, with 16-sample Monte Carlo runs of the schematic at tt in which the kit's ``mm_ok = 0`` switched off the mismatch of every device but one group (``studies/offset_shares.py`` driving ``studies/offset_ramp.sp``, seeds 1 to 16, offset read from a slow input ramp in steps of 0.2 mV). With the pair at L = 0.5 um and the latch NMOS at 0.13 um, the latch NMOS gave 1.26 mV, as much as the pair, because of the same roll-off, and 0.76 mV at 0.26 um. With the hand sizes the groups gave:

.. list-table:: Offset sigma of one group, 16 samples at tt (schematic, commit c2675d3)
   :header-rows: 1

   * - Group
     - sigma (mV)
   * - input pair
     - 1.00
   * - latch NMOS
     - 0.69
   * - latch PMOS
     - 0.41
   * - tail, reset, buffers and NAND gates
     - 0.21, near the ramp's step

The pair's 1.00 mV is the second simulation of the hand figure of 0.84 mV at tt; the two differ by 19 %, about the scatter of sigma from 16 samples. The estimate for the cell at tt, with the hand figure for the pair and the measured shares of the rest, is

    sigma = sqrt(0.84^2 + 0.69^2 + 0.41^2 + 0.21^2) = 1.18 mV

against a target of 1.5 mV and a limit of 2 mV. Note that 16 samples scatter sigma by about 18 %. The ramp probe needed a relative tolerance of 1e-5, because at ngspice's default of 1e-3 its 100-cycle transient decided erratically over about 3 mV of input. The offset bench, which runs one short transient a trial, gave the same figure at both tolerances.

Layout
------

The cell is 467.2 um2 in the sign-off run's LVS with PILAR's sizes (754.8 um2 with the earlier 8-finger pair, 494.6 um2 with the hand sizes, whose pair was 6 fingers at 1 um), drawn by ``pilar/layout/comparator.py`` from the same device list as the schematic. It is mirror-symmetric about the pair's axis, with the INP half on the left.

- The input pair is four rows of two instances. INP sits at the lower left and upper right and INN in the other two places, so the two halves share a centroid. Each row has a dummy at both ends, with every terminal on VSS, so LVS drops it.
- The tail, latch, reset and buffer devices sit directly above the pair, which keeps ``dip``, ``din``, ``sa_n`` and ``sa_p`` short. The PMOS devices share one N-well with a closed ring of ``ntap1`` ties on VDD.
- A closed ring of ``ptap1`` pieces on VSS surrounds the cell, and the guard-ring rule of our own (``pilar/rules/guard_ring.py``) checks that it is one loop on VSS with every device inside.
- Every contact and via comes from ``via_stack``. Its Metal1 landing is smaller than M1.d allows, so each gate contact gets a small drawn Metal1 patch, and one Metal2 patch meets M2.d at the foot of the ``din`` spine.
- Every port is labelled on metal in the top cell, VDD and VSS on Metal1 and the others on Metal2.

The extracted wiring of PILAR's sizes is 53.9 fF in all (60.0 fF with the hand sizes), in the run of the results below. The mirrored nets match within 1.5 %.

.. list-table:: Extracted wiring capacitance, sign-off run with PILAR's sizes (hand sizes in brackets)
   :header-rows: 1

   * - Net
     - fF
   * - ``dip``, ``din``
     - 5.17, 5.19 (6.67, 6.71)
   * - ``sa_n``, ``sa_p``
     - 4.91, 4.91 (4.83, 4.83)
   * - ``tail``
     - 8.80 (11.73)
   * - OUTP, OUTN
     - 3.92, 3.87 (3.92, 3.87)
   * - INP, INN
     - 12.37, 12.35 (14.98, 14.99)
   * - CLK
     - 1.84 (1.84)

Most of the capacitance on ``tail`` is the coupling of the input devices' source strips to their own gates and drains inside the PCells. CLK couples 0.163 fF to ``sa_n`` and 0.166 fF to ``sa_p``. The largest mirrored difference is the coupling of ``tail`` to ``dip`` and ``din``, 2.53 and 2.63 fF.

Decision time
-------------

The decision time runs from the 50 % point of the rising CLK edge to the 50 % point of the output that must rise, at half an LSB of overdrive (VDD / 512). It has three parts: the integration, in which the input pair discharges ``dip``, ``din`` and the latch nodes until the latch NMOS conduct, the regeneration, and the delay of the two inverters and the NAND gate.

The hand estimate below is for ss, -40 C, 1.08 V, VCM = VDD / 2 and 5 fF loads, and for the schematic with the hand sizes. The inputs are read from ``studies/decision_regeneration.sp``, a one-decision transient of the schematic that prints the kit model's gm and capacitances of the devices on ``sa_n`` at the instant of peak latch gm.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - integration time
     - 0.255 ns
     - CLK at 50 % to the peak gm of the latch NMOS, with ``sa_n`` at 0.79 V
   * - initial imbalance dV0
     - 10.4 mV
     - ``sa_p`` minus ``sa_n`` at that instant
   * - C on ``sa_n``
     - 28.1 fF
     - drain, junction, gate and overlap capacitances of the seven devices on the node (20.7 fF), plus once more the 7.4 fF of gate-drain coupling of the four cross-coupled devices, because ``sa_p`` moves the other way
   * - gm
     - 506 uS
     - latch NMOS, 545 and 467 uS on the two sides, latch PMOS still off
   * - tau = C / gm
     - 56 ps
     -
   * - regeneration
     - 0.22 ns
     - tau x ln(0.54 V / 10.4 mV)
   * - gate delay
     - 0.14 ns
     - latch nodes apart by VDD / 2 to OUTP at 50 %, read from the same transient

The sum is 0.62 ns. The decision bench gave 0.659 ns on the same netlist (the bench run by ngspice on the schematic at ss, -40 C, 1.08 V, case ``decision_pos_mid_ns``, on commit c2675d3), so the estimate is 6 % low, and the study's own transient gave 0.694 ns. The regeneration in the transient takes 0.30 ns from the peak of gm until the nodes are VDD / 2 apart, an effective tau of 75 ps rather than 56 ps. The gap was not split into its causes by a run; the likely ones are the input pair in triode, which degenerates the sources of the latch NMOS, and the drain capacitance of the long input devices on ``dip`` and ``din``, which the estimate leaves out. An earlier estimate on the pair at L = 0.5 um gave 0.54 ns against 0.553 ns from the bench.

Benches
-------

Both benches run the comparator on its own, with 5 fF on each output, and keep ngspice's maximum time step at 20 ps.

The offset bench finds the input difference INP - INN at which the decision changes. Each trial is one transient with a single rising CLK edge at 0.2 ns, read 3 ns after it. The SR latch starts every trial from a fixed state set through ``.ic``, and the inputs are DC sources that ``alter`` sets, so the deck is loaded once and loaded again only when that state changes. The search runs as follows:

- End checks at minus and plus VDD / 128 (9.4 mV at 1.2 V), each from the opposite output state, so that the output must really move.
- When either end does not flip, both ends are checked again at minus and plus VDD / 4, and the search goes on from there.
- Bisection from OUTP low until the bracket is VDD / 16384 wide (0.073 mV at 1.2 V), which takes 8 steps from the first bracket and 13 from the second. The bench prints the middle of the last bracket as ``offset_mv``.
- When the VDD / 4 bracket does not flip either, the bench prints no figure but ``offset search failed``, and the row fails.

The search is safe for the following reasons:

- The largest offset of 120 samples (seeds 1 to 40 at tt, ss_cold_low and ff_hot_high, on the extracted cell of the runs below) was 3.34 mV, well inside the first bracket. A cell beyond it costs seven more trials but is still measured, as the half-width fault shows.
- In a copy of the bench that also timed each trial, the slowest trial of those 120 samples, one near its trip point, decided 1.43 ns after the clock edge (ss, -40 C, 1.08 V), so the read at 3 ns leaves 1.5 ns. A trial that has not resolved by the read reads low, which only happens very close to the trip point.
- A maximum step of 100 ps moved the offsets of seeds 1 to 6 at tt by up to 0.15 mV, so the step stays at 20 ps.

Each change was measured on seeds 1 to 6 at tt before it was kept, three samples at a time on cores 2 to 4, each change on top of the ones above it. These runs used the cell with the 8-finger pair described below.

.. list-table:: Time of one offset sample while the bench was changed
   :header-rows: 1

   * - Change
     - s a sample
     - Offsets
     - Kept
   * - none (16 trials of 11 ns, a load each)
     - 12.2
     -
     -
   * - read at 4 ns
     - 7.3
     - unchanged
     - yes
   * - one load, inputs set by ``alter``
     - 4.8
     - unchanged
     - yes
   * - first bracket VDD / 128, 8 steps
     - 3.2
     - within 0.02 mV
     - yes
   * - clock edge at 0.2 ns, read at 3.2 ns
     - 2.8
     - unchanged
     - yes
   * - read at 2.2 ns
     - 2.4
     - unchanged
     - no, 0.5 ns left at ss_cold_low
   * - maximum step 100 ps, on the first bench
     - 5.8
     - up to 0.15 mV away
     - no

We did not try a secant step on the latch's differential voltage. It would need ``sa_n`` and ``sa_p`` of the extracted cell, and a sample already takes only 10 trials, 8 of them bisection steps.

The decision bench times the six cases on one comparator in a 720 ns transient. The parameter ``timed`` then turns the same sources into those of an offset trial (one clock edge, a steady input difference), and the offset bench's search gives ``offset_nominal_mv`` with one more step, to VDD / 32768. The bench used to carry a second comparator for the offset trials. It sat idle through the timed transient and still took more than half of that transient's 74 s (8-finger pair). The timed cycles now start from OUTN high by ``.ic``, the state that the first, untimed decision sets anyway. A maximum step of 100 ps would have cut that transient to 16 s, but it moved the mid and high cases by -1.8 and -4 %, and at 40 ps ngspice stopped with a time step too small at 150 ns.

The figures below compare the benches with the earlier ones, those of commit a2452c9, on the same extracted cell (the pair at 4 fingers of 2 um, L = 1.4 um). We ran ``signoff run signoff/sar_adc.toml`` on the tree of commit 0a2ffea and on a copy of it with the earlier benches, both on 2026-12-25 on cores 2 to 4. The per-sample times are from ``taskset -c 2 ngspice -b run.sp`` on the decks that those runs wrote, the mean of seeds 1 to 3, or seed 1 under the fault.

.. list-table:: Earlier and new benches on the same extracted cell
   :header-rows: 1

   * - Figure
     - Earlier
     - New
   * - offset transients a sample
     - 16 of 11 ns
     - 10 of 3.2 ns, 17 after a fall-back
   * - one offset sample on one core, tt and ff_hot_high (s)
     - 9.3 and 9.3
     - 2.3 and 2.2
   * - one offset sample with the half-width fault, tt (s)
     - 9.7
     - 3.8
   * - decision bench at tt on one core (s)
     - 68.1
     - 27.8
   * - sign-off stage spec, both benches at every corner (s)
     - 330
     - 86
   * - sign-off stage faults, the half-width fault and the sizing-test fault (s)
     - 378
     - 145
   * - whole sign-off run (s)
     - 709
     - 231
   * - offset sigma at tt and ff_hot_high (mV)
     - 1.255 and 1.547
     - 1.256 and 1.547
   * - mean minus and plus 3 sigma at tt (mV)
     - -3.894 and +3.637
     - -3.894 and +3.642
   * - largest difference of one seed at tt and ff_hot_high (mV)
     -
     - 0.018 and 0.020
   * - half-width fault, mean minus and plus 3 sigma at tt (mV)
     - 33.83 and 42.53
     - 33.83 and 42.51
   * - half-width fault, largest difference of one seed (mV)
     -
     - 0.055
   * - decision_ns at tt, ss_cold_low and ff_hot_high (ns)
     - 0.97745, 9.6461 and 0.60366
     - the same

No seed at either corner, nor under the fault, moved by more than 0.1 mV. The differences come from the last bracket, which used to be half as wide. Every sample of the fault fell back to VDD / 4. The six decision times and ``offset_nominal_mv`` agree to four digits at the three corners. The largest change is in ``decision_pos_mid_ns`` at ss_cold_low, 0.84533 against 0.84531 ns, the case that follows the first decision.

We first compared the benches on a copy whose record had the pair at 8 fingers and the tail at 6, the earlier cell in brackets in the results below, with ``signoff sim signoff/sar_adc.toml BENCH``. There the seeds differed by 0.055 mV at most at tt and 0.060 mV at ff_hot_high, the half-width fault read 25.29 to 32.39 mV with the earlier bench and 25.28 to 32.39 mV with the new one, and the decision figures were unchanged. A sample took 12.3 s on one core before and 2.8 s after.

The offset-model check (DR-8) uses the same search in its own decks, with a first span of VDD / 128 and a fall-back to VDD / 16. With the record of the present sizes, ``python -m pilar.offset_check`` took 130 s on cores 2 to 4 with the earlier search (tree of commit e1fd95c, whose check is still that of a2452c9) and 55 s with the new one (commit 8ed6bc6), both on 2026-12-25. Its four Monte Carlo sigmas moved by 0.002 mV at most, and no seed of the 160 by more than 0.060 mV. The check's decks then dropped the two transients at the first span's ends: every trial starts from OUTP low, so a trial that reads high has moved, and a span without a flip leaves one end of the bracket where it started, which sends the search to the wider span and, failing that, fails the sample. A sample takes 8 transients instead of 10, and on two cores (5 and 6, 2026-12-25, tree of 4ad5814 with this change) the check took 61 s against 76 s before it, with all 160 seeds the same to the last printed digit.

Results
-------

The figures below are from ``signoff run signoff/sar_adc.toml`` on the extracted layout of PILAR's sizes, a pair of 2 um x 4 at L = 1.4 um and a tail of four fingers (``make check`` on the tree of commit 34607ec on 2026-12-25, two cores, verdict SIGNOFF OPEN because the converter's other blocks are not built yet). The figures of the earlier PILAR cell, a pair of 2 um x 8 with a tail of six fingers, from the clean-clone CI run of commit 16d27be, are given in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 27 C, 1.2 V
     - ss, -40 C, 1.08 V
     - ff, 125 C, 1.32 V
     - Limit or target
   * - decision_ns, worst of six cases
     - 0.98 (0.86)
     - 9.65 (6.95)
     - 0.60 (0.57)
     - at most 20 ns
   * - decision at VCM = VDD / 2 (ns)
     - 0.56 (0.56)
     - 0.85 (0.82)
     - 0.49 (0.50)
     - target 2 ns at ss_cold_low
   * - decision at VDD / 2 + 0.25 V (ns)
     - 0.57 (0.60)
     - 0.85 (0.89)
     - 0.50 (0.52)
     -
   * - decision at VDD / 2 - 0.25 V (ns)
     - 0.98 (0.86)
     - 9.65 (6.95)
     - 0.60 (0.57)
     -
   * - offset_nominal_mv
     - 0.092 (0.018)
     - 0.049 (0.016)
     - 0.101 (0.020)
     - 0.02 LSB share of the error budget (0.094, 0.084 and 0.103 mV)
   * - offset sigma, 40 samples (mV)
     - 1.26 (1.02)
     -
     - 1.55 (1.28)
     - at most 2 mV, target 1.5 mV
   * - mean plus and minus 3 sigma, 40 samples at tt (mV)
     - -3.89 and +3.64 (-2.81 and +3.34)
     -
     -
     - within 6 mV

The smaller pair trades offset and decision time at the bottom of the common-mode range for gate area: it has half the pair's gate area and a smaller tail, so it integrates less current at VCM - 0.25 V. PILAR predicted 1.33 mV at tt and 1.42 mV at ff_hot_high (its worst point, 1.44 mV, is mos_ff, 125 C, 1.08 V), 6 % above and 8 % below the Monte Carlo of the extracted cell, and 12.7 ns at ss_cold_low against 9.65 ns. The offset model takes the schematic with the expected wiring lumped on each node, and the decision model leaves the drain junctions out, so it errs on the slow side. The sigma at ff_hot_high is above the 1.5 mV target of the sizing step and within the 2 mV limit.

The nominal offset grew from about 0.02 mV to 0.05 to 0.10 mV, which is within the 0.02 LSB share at each corner's own supply but with only 2 % to spare at tt and ff_hot_high. The bisection ends at VDD / 32768, so the figures are good to about 0.02 mV. The 4-finger pair has only two drain columns, so its lower gate contacts take the inner one, under the ``din`` spine, and the upper ones the outer one. With the two swapped, the nominal offset read 0.27, 0.21 and 0.34 mV, and Metal1 stubs that mirror the two inputs' climbs on the ``dip`` side left it unchanged (both on a copy of this tree, ``signoff sim signoff/sar_adc.toml decision``). The extracted ``din`` carries 0.07 fF more to ``tail`` and 0.05 fF more to VSS than ``dip``, and the cause has not been pinned down by a run. A first layout of PILAR's sizes with five tail fingers read 0.15 to 0.22 mV here, because the odd tail is not mirror-symmetric, and the tail's finger count is now even.

With the planted half-width INP device the offset_3sigma statistic reads 33.8 to 42.5 mV in the same run, which the row catches (25.3 to 32.4 mV on the earlier cell).

Note that with four instances a side, one instance at half width moves the offset by only about 3.5 mV (schematic, pair at L = 0.5 um). The planted fault therefore halves every instance of the INP device, which is the drawn error that the plan's figure of 25 to 60 mV describes.
