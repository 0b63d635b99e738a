Capacitor array
===============

The array holds the converter's weights: 128, 64, 32, 16, 8, 4, 2 and 1 units for bits 7 to 0 and one terminating unit, 256 units of the kit's ``cmim`` PCell in all. The unit comes from the sizing record (``capacitor.side_um``). Matching sets it at 1.925 um a side, 5.87 fF, so the array is 1.50 pF. Every unit is its own instance in the netlist, with the top plate as the capacitor's first terminal. The replica node VXR is a second cell drawn by the same generator, with every bottom plate on one net.

.. list-table:: Ports of ``cdac``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - VX
     - TopMetal2
     - top plate of every unit, to the comparator and the top-plate switch
   * - B7 to B0
     - Metal2
     - bottom plates of bits 7 to 0, one bus each below the array, to the bottom-plate switch cells
   * - BT
     - Metal2
     - bottom plate of the terminating unit
   * - VSS
     - Metal5
     - the dummies, the shield strips and the substrate ring

``cdac_replica`` has the ports VXR (TopMetal2), BOT (Metal2, all bottom plates, tied to VSS in the converter) and VSS.

Placement
---------

The units lie on a 16 x 16 grid inside a closed ring of dummy units whose plates are both on VSS. LVS drops the dummies because they are shorted, so they are not in the schematic. The centre group of four holds bit 1 on one diagonal and the single units of bit 0 and of the terminating unit on the other. Every other group of four cells, mirrored about both axes of the array, goes to one of bits 2 to 7. The groups are dealt from the centre outward, each to the bit that is furthest behind its share of the groups dealt so far. Each bit therefore spreads over every distance from the centre, and bits 4 to 7 each have a quarter of their units on the array's edge. Every bit of two or more units has its centroid exactly at the centre and is symmetric about it.

``pilar layout`` writes the map to ``build/gds/cdac_placement.txt``, and the committed copy ``views/cdac_placement.txt`` is compared with it by the sign-off's rebuilt check. ``pilar.cdac.check`` refuses a placement with a unit missing or doubled, a bit off its mirror positions or with its centroid more than 0.1 pitch from the centre, or an open dummy ring, and ``pilar layout`` stops on such a fault.

Layout
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - MIM, Vmim
     - the units, from the PCell
   * - TopMetal1
     - one sheet over all units, the top plate; a VSS frame over the dummies, a TopMetal1 space from the sheet
   * - TopMetal2
     - the top plate's port, from a TopVia2 on the sheet over the dummy ring
   * - Metal5
     - the bottom plates, widened to 245 nm from their neighbours and 240 nm from the frame; the dummies' plates joined in a VSS frame, tied to the TopMetal1 frame by TopVia1 outside the dummies' MIMs
   * - Metal4
     - a VSS strip under every gap between rows of plates, tied to the frame at both ends
   * - Metal3
     - one lane a bit and column under the plates, from the bit's top unit in the column down to its bus
   * - Metal2
     - one bus a bottom-plate net below the array
   * - Metal1, Activ
     - a closed ring of substrate ties under the frame and below the buses, tied to the frame by via stacks

The pitch is 4.54 um. It is set by the dummies' TopMetal1: the PCell draws a 1.26 um square over each MIM, which must be covered by TopMetal1 at least 1.64 um wide, and the sheet must keep 1.64 um from it while reaching halfway to the dummy row. The plates are widened to fill the pitch, so that every lane runs under a plate and sees the top plate only through the gaps. The plates are wider than 0.39 um and face each other over their whole side, so the gaps keep M5.e's 0.24 um rather than M5.b's 0.21 um. Each plate's margin past its MIM is a whole number of 5 nm grid steps, and the pitch less the unit's side (2.615 um) is an odd number of them, so the gaps between plates come out at 245 nm. The frame's inner edge is drawn 240 nm from the outer plates. The Metal4 strips close those gaps too. Without them the lanes of the low bits, which start near the centre and cross more gaps per unit than those of the high bits, coupled unevenly to the top plate. A local sign-off extraction of an earlier layout, with the lanes on Metal4 and no strips, gave bit 6 a weight error of -0.12 LSB.

The TopMetal2 strap of the top plate stops 0.5 um short of the substrate ring. Each tie piece of the kit carries a ``sub!`` text on a layer that Magic does not extract, and Magic moves such a text to the topmost metal under it. On the strap it would give VX the substrate's name, and a probe extraction of a trial layout without lanes did join VX to VSS that way. The sign-off's own extraction of the earlier strap did not, but the strap is kept clear all the same.

Each unit's plate overlaps the sheet outside its MIM, which adds about 0.72 fF of extracted wiring to every unit (about 12 % of the unit). It scales every weight alike.

Checks
------

- ``signoff run signoff/sar_adc.toml``: kit DRC, LVS with ports and sizes, and extraction of ``cdac`` and ``cdac_replica``; the rebuilt check of the placement map.
- ``python -m pilar.cdac_caps`` (in ``make check``, after the sign-off run): the extracted netlists of both cells in ngspice, with 1 V of AC on the top plate and every other port held at 0 V, give the top plate's capacitance to each net. VXR's total must lie within 2 % of VX's. The same figures are summed by hand from every unit's drawn w and l with the kit's area and edge capacitance plus the extracted wiring, and the two must agree within 1 %. The report (``reports/cdac_caps.md``) also gives each bit's weight error without unit mismatch.
- ``tests/test_cdac.py`` and ``tests/test_cdac_caps.py``: the placement check with a unit moved off its mirror position, the map view, the netlists, the layout's instances and ports, and the capacitance check's limits.
- The dac bench and its SAR loop, the spread check and the ``msb_unit_removed`` fault, described under Linearity below.

Results
-------

From the local ``make check`` on the tree of commit 08274ac (two cores, 2026-12-26): the sign-off's drawn checks and ``python -m pilar.cdac_caps`` on their extraction (``reports/cdac_caps.md``):

.. list-table::
   :header-rows: 1

   * - Figure
     - cdac
     - cdac_replica
   * - area (um2)
     - 7448.3
     - 7448.3
   * - extracted wiring (fF)
     - 1362.7
     - 582.4
   * - top plate in all (fF)
     - 1730.16
     - 1730.16
   * - top plate to VSS (fF)
     - 45.16
     - 45.16

DRC, LVS and extraction are clean in that run. Generating both layouts took 0.2 s and Magic's extraction of ``cdac`` 0.7 s on one core, in a local timing of an earlier layout of the same size.

The two cells together take 14,897 um2 against the target of 0.02 mm2 (each 82.3 um wide and 90.5 um high, the buses and the substrate ring below the array included). The cdac's extracted wiring is larger because its lanes and buses of different bits couple to each other, which loads the switches but does not move a weight. The weight errors without mismatch lie between -0.035 LSB (bit 6) and +0.020 LSB (bit 7).

Linearity
---------

The dnl and inl rows of the specification are taken from the extracted array's weights in a behavioural SAR loop.

``benches/dac.sp`` drives one bottom-plate port of the extracted ``cdac`` at a time with 1 V of AC at 1 MHz, with every other port at VSS, and prints the top plate's response as that port's weight (``weight_b7`` to ``weight_b0`` and ``weight_bt``). An AC run is used because the top plate's bias path (1 Gohm to VCM) is then over 9,000 times the array's reactance and lowers every weight alike by less than 1e-8. The kit's ``cap_cmim`` has no voltage coefficient, so the DC levels of the plates do not matter.

``python -m pilar.sar_loop`` is the bench's post script. It reads the nine weights from the run's log and converts an input ramp of 16 points per LSB from 0 to VREF with an ideal comparator, trying bits MSB first and keeping a bit when the input reaches the sum of the kept bits' weights over the sum of all nine. Each code transition found on the ramp is refined by bisection to 1e-12 VREF, which the ramp's monotonic codes allow. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``dnl_lsb``, twice
     - the least and the greatest DNL of codes 1 to 254, against the endpoint LSB of transitions 1 and 255
   * - ``inl_lsb``, twice
     - the least and the greatest INL of transitions 1 to 255, endpoint fit
   * - ``error_code66_lsb``, ``error_code153_lsb``, ``error_code218_lsb``
     - the transition into the code less the code, in LSB of VREF / 256, the static error that the code rows see
   * - ``weight_error_b7_lsb`` to ``weight_error_bt_lsb``
     - each port's share of the whole response times 256, less its unit count

A missing port, a second line for a port, a value that is not a positive finite number or an unreadable weight line stops the script with an error, which voids the run. The sign-off judges both printed values of each row at every CI corner, and the two mismatch rows over 40 fixed-seed samples at tt, where the kit's ``cap_typ_mismatch`` library draws every ``cap_cmim`` instance.

``python -m pilar.dac_spread`` (in ``make check``, after the sign-off run) shows that those samples do vary the capacitors. It reads the LSB's share of the array from the weights of each of the 40 samples and compares its relative spread with the unit's sigma from the kit's mismatch model of ``cap_cmim``, which draws 1 % at 1 um2 divided by the square root of the area. The two must agree within 30 % (``reports/dac_spread.md``).

The planted fault ``tests/faults/msb_unit_removed.patch`` leaves one MSB unit out of both the netlist and the layout of ``cdac``, so LVS still matches. The layout keeps that unit's Metal5 plate, which still couples to the top plate through the sheet.

Tests (``tests/test_sar_loop.py``, ``tests/test_dac_spread.py``) cover ideal weights (no DNL, INL or static error), an MSB one unit short (DNL of exactly -1 LSB at code 127, by hand), the transitions into codes 66, 153 and 218 against the sum of the set bits' weights, weights that give a DNL just past and just inside 0.5 LSB of either sign, the least and greatest of unequal values in both orders, every kind of bad input, and the bench itself in ngspice on the schematic netlist (binary weights within 1e-6), on the schematic with one MSB unit removed (-1 LSB) and with the mismatch library.

Results of the same local ``make check`` of commit 08274ac. The figures without mismatch are the same at the three CI corners within 1e-4 LSB.

.. list-table::
   :header-rows: 1

   * - Figure
     - Without mismatch (tt)
     - 40 samples at tt
     - Limit
   * - DNL (LSB)
     - -0.048 to +0.042
     - -0.183 to +0.233
     - -0.5 to +0.5
   * - INL (LSB)
     - -0.051 to +0.049
     - -0.148 to +0.148
     - -0.5 to +0.5
   * - static error at 66, 153, 218 (LSB)
     - -0.035, +0.041, +0.0035
     - -0.147 to +0.019, -0.031 to +0.126, -0.056 to +0.044
     -
   * - LSB share sigma against the kit's unit sigma
     -
     - 0.539 % against 0.519 % (ratio 1.04)
     - ratio 0.7 to 1.3

Every sample lies within the 0.25 LSB that the unit was sized for. The weights agree with the capacitance check by reciprocity: the MSB's 842.63 fF over the top plate's 1730.16 fF in ``reports/cdac_caps.md`` is 0.48702, and the bench prints 0.48702. The bench takes 0.18 s a sample and the loop 0.19 s on one core.

The ``msb_unit_removed`` fault gives -0.825 LSB at code 127 at every corner, not -1 LSB, and fails the dnl row. The unit's plate that the fault leaves behind carries 0.175 of a unit to the top plate (about 1 fF: the 0.72 fF overlap with the sheet outside the MIM, and the Metal5 to TopMetal1 coupling over the missing MIM). By the hand formula of the tests, an MSB 0.825 units short gives a DNL of -0.825 LSB.

Against the error budget of the code rows, the static error at the 218 transition without mismatch is +0.0035 LSB. It is not one of the budget's entries and takes 0.0035 LSB of the 0.007 LSB that the budget leaves. With mismatch it reaches +0.044 LSB in the 40 samples, more than that margin. The code rows are judged without mismatch, so this is a yield figure and not a failing row.

Open points
-----------

- The weights come from Magic's extraction rules, not from a field solver. Their unevenness is a few hundredths of an LSB, which is below what those rules resolve with certainty.
- VX and VXR match here because the two cells are the same drawing. In the converter each node also carries its switch and the comparator's input, which the top assembly must keep equal.

VCM network
-----------

VCM is VREF / 2 from a divider of the kit's ``rhigh`` resistor, decoupled to VSS by a ``cap_cmim``. Both are sized from the record's ``vcm`` entry (``divider_ohm``, ``rhigh_sheet_ohm``, ``resistor_width_um`` and ``decap_pf``) and the kit's ``rhigh`` subcircuit, and the netlist and the layout of ``vcm_network`` take their sizes from the same step.

.. list-table:: Ports of ``vcm_network``
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - VREF
     - Metal2
     - top of the divider, a line from the first segment to the bottom of the cell
   * - VCM
     - Metal2
     - the divider's middle and the capacitor's top plate, a line to the top of the cell
   * - VSS
     - Metal1
     - the substrate ring, the capacitor's plate and the bottom of the divider

Divider
~~~~~~~

The divider is a chain of equal straight segments at the record's width, half of them from VREF to VCM and half from VCM to VSS. In the kit's model a segment's body has the sheet resistance over a width 0.08 um less than drawn (0.04 um on the instance and 0.04 um in ``rmod_rhigh``), and each of its two contacts adds 80 ohm um over the drawn width. We therefore give each segment the body length that leaves its share of ``divider_ohm`` after the two contacts. The count is the least of the form 4k + 2 whose segments are no longer than the capacitor's side. Each half then has an odd count, so VCM comes out at the top of the row while VREF and VSS leave at the bottom.

For the record of this tree (12 Mohm at 0.5 um) that gives 58 segments of 63.795 um, 206.9 kohm each, of which 320 ohm is in the contacts. The sizing step's area estimate takes the drawn width (0.5 um) where the model conducts over 0.42 um, so the drawn divider is shorter than the record's ``resistor_area_um2`` suggests.

Decoupling
~~~~~~~~~~

The capacitor is one square ``cmim`` while its area stays within MIM.g (5625 um2), and equal squares otherwise. The segments carry the model's own capacitance to the substrate at both ends (3.08 fF at each end of a 63.795 um segment). At low frequency each end counts with the square of its node's share of VCM's voltage, which is about a third of each half's total and 119 fF in all. The cmim is drawn smaller by that share, at 65.17 um a side and 6.381 pF, so that VCM carries the record's 6.5 pF. With the cmim sized for 6.5 pF alone, the check below measured 6.647 pF on the extracted cell, 2.26 % over the record.

Layout
~~~~~~

``pilar/layout/vcm_network.py`` draws the segments with the kit's ``rhigh`` PCell, side by side at a 0.77 um pitch under the capacitor. The pitch lies between the poly space (0.68 um) and the pitch up to which the implants of neighbouring contact heads still join (0.86 um). Outside that range the PCell's SalBlock, EXTBlock and implant shapes leave gaps narrower than their spacing rules. Metal1 bars join neighbouring heads at alternate ends, so LVS sees each segment as a device of its own.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - PolyRes, GatPoly, implants
     - the segments, from the PCell, bodies upright
   * - Metal1
     - the bars between heads; VSS from the last segment down to the ring
   * - Metal2
     - VREF from the first segment's free head; VCM from the middle bar up past the plate to a via stack
   * - Metal5
     - the capacitor's plate on VSS, widened over both sides of the ring and tied down to it by via stacks every 10 um
   * - MIM, TopMetal1
     - the capacitor from the PCell; a TopMetal1 sheet over the MIM and the plate's margin, so that no MIM edge crosses it, with a tab up to the VCM stack
   * - Activ, pSD, Cont
     - a closed ring of ``ptap1`` pieces, 1 um wide, on VSS

The plate on VSS lies between the divider and the top plate, so the segments couple to VSS and not to VCM. Both port lines stop 0.5 um short of the ring, because each tie piece carries a ``sub!`` text that Magic moves to the topmost metal under it.

The cell is 70.70 um wide and 72.74 um high, 5143 um2 drawn (the sign-off reports 5151.3 um2, with the ring's implant). It is nearly square and can stand beside the array, whose cells are 90.5 um high. Drawing the divider under the capacitor saves the 3,000 um2 or so that its 45 um row would take beside it.

Checks
~~~~~~

- ``signoff run signoff/sar_adc.toml``: kit DRC, LVS with ports and sizes, and extraction of ``vcm_network``.
- ``python -m pilar.vcm_check`` (in ``make check``, after the sign-off run) reads the extracted netlist and runs it in ngspice with the kit's typical resistor and capacitor models at 27 C. The divider's resistance is 1.2 V over the current that VREF draws in an operating point with VCM open. VCM's capacitance is the imaginary part of the current that 1 V of AC at 1 kHz drives into VCM, biased at 0.6 V, with VREF and VSS at AC ground. At 1 kHz the segments act as lumped, since each half (6 Mohm and 0.18 pF to the substrate) has its RC corner near 150 kHz. Each figure must lie within 2 % of the record.
- The same check sums both figures by hand and holds them within 1 % of ngspice: the resistance from the segment count, the sheet and the contacts, and the capacitance from the kit's cmim area and edge values plus the segments' end capacitance and the extracted wiring, each weighted by the square of its nets' difference of AC voltage. A divider that is not one chain through VCM, an element of an unknown kind, a missing netlist or a missing or garbled ngspice line stops the check with an error (``reports/vcm_network.md``).
- ``tests/test_vcm_network.py``: the kit's ``rhigh`` as read against the model file's values, one segment's resistance and end capacitance against ngspice, the segment count, length and capacitor against the record by hand, the netlist's chain, the layout's PCells, labels and substrate ring, a KLayout net trace of every joint with a planted bar found, records with a split capacitor or another divider, and the check's limits (values just past and just inside 2 % and 1 % of either sign, a factor of two, half the segments) and bad inputs.

Results
~~~~~~~

From a local sign-off run of the drawn checks (``signoff run signoff/sar_adc.toml --only drc,lvs,pex``) and ``python -m pilar.vcm_check`` on its extraction, on the tree of commit 416ff93 (2026-12-26, cores 2 and 3):

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
     - ngspice
     - By hand
   * - divider, VREF to VSS (Mohm)
     - 12.0000
     - 11.9999
     - 11.9999
   * - VCM to VSS (pF)
     - 6.5000
     - 6.5276
     - 6.5269

The hand resistance is 11.9813 Mohm of bodies and 0.0186 Mohm of contacts. The hand capacitance is 6.3811 pF of cmim, 0.1193 pF of segment ends and 0.0266 pF of wiring. DRC found no violation, and LVS matched 59 devices (58 segments and the cmim) and three ports. The extraction holds 483.8 fF of wiring, most of it on a floating net that Magic gives each segment's body (about 4.7 fF to VSS and 3 fF to the next body, tied to ground through 1e15 ohm). Those nets touch the divider's nets through 20 to 30 aF each and are left out of the hand sum. The whole run took 12.7 s (DRC 12.1 s, LVS and extraction 6.4 s each, by the sign-off's own timings), the layout 0.07 s and the check 0.4 s. The same run of ``signoff/sar_adc_corners.toml`` gave the same result.

Open points
~~~~~~~~~~~

- The sizing step chooses the divider current and the capacitor for the least area of the two side by side, while the layout puts the divider under the capacitor. A network of another current may then take less area.
- Only the typical corner at 27 C is measured. The kit's ``rhigh`` sheet runs from 1020 to 1700 ohm over its corners, so the divider current, and VCM's recovery, move by -20 % to +33 %.
- The two halves are not interleaved, so a gradient of the sheet across the 45 um row moves VCM from VREF / 2. The replica takes the value of VCM as common mode.
- The cell has not yet been run with the array and the switches, so its slope error at the sampling instant is still the sizing step's figure.
