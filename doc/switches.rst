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
