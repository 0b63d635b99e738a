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
     - the bottom plates, widened to 215 nm from their neighbours; the dummies' plates joined in a VSS frame, tied to the TopMetal1 frame by TopVia1 outside the dummies' MIMs
   * - Metal4
     - a VSS strip under every gap between rows of plates, tied to the frame at both ends
   * - Metal3
     - one lane a bit and column under the plates, from the bit's top unit in the column down to its bus
   * - Metal2
     - one bus a bottom-plate net below the array
   * - Metal1, Activ
     - a closed ring of substrate ties under the frame and below the buses, tied to the frame by via stacks

The pitch is 4.54 um. It is set by the dummies' TopMetal1: the PCell draws a 1.26 um square over each MIM, which must be covered by TopMetal1 at least 1.64 um wide, and the sheet must keep 1.64 um from it while reaching halfway to the dummy row. The plates are widened to fill the pitch, so that every lane runs under a plate and sees the top plate only through the 215 nm gaps. The Metal4 strips close those gaps too. Without them the lanes of the low bits, which start near the centre and cross more gaps per unit than those of the high bits, coupled unevenly to the top plate. A local sign-off extraction of an earlier layout, with the lanes on Metal4 and no strips, gave bit 6 a weight error of -0.12 LSB.

The TopMetal2 strap of the top plate stops 0.5 um short of the substrate ring. Each tie piece of the kit carries a ``sub!`` text on a layer that Magic does not extract, and Magic moves such a text to the topmost metal under it. On the strap it would give VX the substrate's name, and a probe extraction of a trial layout without lanes did join VX to VSS that way. The sign-off's own extraction of the earlier strap did not, but the strap is kept clear all the same.

Each unit's plate overlaps the sheet outside its MIM, which adds about 0.72 fF of extracted wiring to every unit (about 12 % of the unit). It scales every weight alike.

Checks
------

- ``signoff run signoff/sar_adc.toml``: kit DRC, LVS with ports and sizes, and extraction of ``cdac`` and ``cdac_replica``; the rebuilt check of the placement map.
- ``python -m pilar.cdac_caps`` (in ``make check``, after the sign-off run): the extracted netlists of both cells in ngspice, with 1 V of AC on the top plate and every other port held at 0 V, give the top plate's capacitance to each net. VXR's total must lie within 2 % of VX's. The same figures are summed by hand from every unit's drawn w and l with the kit's area and edge capacitance plus the extracted wiring, and the two must agree within 1 %. The report (``reports/cdac_caps.md``) also gives each bit's weight error without unit mismatch.
- ``tests/test_cdac.py`` and ``tests/test_cdac_caps.py``: the placement check with a unit moved off its mirror position, the map view, the netlists, the layout's instances and ports, and the capacitance check's limits.

Results
-------

From a local sign-off run of the drawn checks (``signoff run signoff/sar_adc.toml --only drc,lvs,pex,rebuilt``) on the tree of commit 3ec09d4 and ``python -m pilar.cdac_caps`` on its extraction (``reports/cdac_caps.md``), both of 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Figure
     - cdac
     - cdac_replica
   * - area (um2)
     - 7448.3
     - 7448.3
   * - extracted wiring (fF)
     - 1405.8
     - 585.4
   * - top plate in all (fF)
     - 1729.36
     - 1729.37
   * - top plate to VSS (fF)
     - 44.00
     - 44.00

The clean-clone CI run of commit b474a3e, two cores, found the same areas, DRC, LVS and extraction clean, and 1729.55 fF on both top plates (its strap still ran over the substrate ring). Generating both layouts took 0.2 s and Magic's extraction of ``cdac`` 0.7 s on one core (local timing).

The two cells together take 14,897 um2 against the target of 0.02 mm2 (each 82.3 um wide and 90.5 um high, the buses and the substrate ring below the array included). The cdac's extracted wiring is larger because its lanes and buses of different bits couple to each other, which loads the switches but does not move a weight. The weight errors without mismatch lie between -0.032 LSB (bit 6) and +0.018 LSB (bit 7). The linearity rows take these weights in a later step, with the units' mismatch.

Open points
-----------

- The weights come from Magic's extraction rules, not from a field solver. Their unevenness is a few hundredths of an LSB, which is below what those rules resolve with certainty.
- VX and VXR match here because the two cells are the same drawing. In the converter each node also carries its switch and the comparator's input, which the top assembly must keep equal.
