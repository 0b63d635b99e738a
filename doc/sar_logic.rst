SAR logic
=========

``digital/sar_logic.v`` is the converter's sequencer: the START synchroniser, the frame counter, the one-hot pointer, the bit registers, the result register and EOC, and the controls of the array's switches and of the comparator. Every register is clocked by CLK, so the block has one clock domain and no generated clock.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 25 MHz master clock
   * - START
     - input
     - a rising edge requests a conversion; unrelated to CLK, it passes two synchroniser registers and a third that finds its rising edge
   * - DECISION
     - input
     - the comparator's OUTP: high keeps the bit on trial (VIN above the trial level); captured at the CLK edge that ends PHI_B
   * - D[7:0]
     - output
     - result, held from EOC to the next EOC
   * - EOC
     - output
     - rises when D takes a result, falls when the next START is recognised
   * - COMP_CLK
     - output
     - comparator clock, high in PHI_B of each bit
   * - TOP_B
     - output
     - PHI_B pin of both top-plate switches (array and replica): low closes them
   * - SAMPLE, SAMPLE_B
     - output
     - VIN transmission gates of all nine bottom-plate switch cells, NMOS and PMOS side
   * - REF_B[7:0]
     - output
     - REF_B pin of the bottom-plate cell of bits 7 to 0: low connects the plate to VREF
   * - ZERO[7:0]
     - output
     - ZERO pin of the bottom-plate cell of bits 7 to 0: high connects the plate to VSS
   * - ZERO_T
     - output
     - ZERO pin of the terminating unit's cell; its REF_B pin is tied to VDD at the top, since that plate never goes to VREF

Break-before-make at transistor level
-------------------------------------

The order of the switch controls comes from chains of ``sg13g2_dlygate4sd3_1`` behind the tracking register and behind each bit register. Four cells separate the top-plate switches from the VIN gates, two the VIN gates from the drivers, and two a plate's VREF driver from its VSS driver. We measure the gaps that these chains leave on the routed block at transistor level, at the gates of the extracted switch cells.

The routed block is turned into a SPICE subcircuit by ``python -m pilar.routed_block`` from the flow's final netlist and SPEF. Every cell with devices becomes the kit's CDL schematic, with VDD and VSS as the block's supply pins. Every net becomes the route's RC network: resistors between the SPEF nodes, capacitors to VSS, and coupling capacitors between the two nets they join. The cells' own wiring is not extracted, so the models' pre-layout estimate stands in for it. A missing or garbled SPEF section, an unknown cell, a net that the SPEF lacks, a pin that the route does not join, capacitors that do not add up to the net's total and any line that cannot be read stop the generator.

The testbench (``benches/logic_gaps.sp``) wires the block to the extracted bottom-plate cells of the nine plates, both top-plate switches and the comparator's clock as the top will, with the array and the replica behind them. VIN (VDD / 2), VREF (VDD) and VCM (VDD / 2) come from sources, CLK runs at 25 MHz with 100 ps edges, and D and EOC carry 10 fF each. The registers start from the operating point, so a first START is restarted by a second one after the array has held for six cycles, which leaves every register defined and the bootstrap capacitors charged. DECISION is low through the first measured conversion, so every bit is tried and dropped, and high through the second, so every bit is tried and kept.

A control switches where it crosses VDD / 2, and a top-plate switch where its internal node ``gate`` crosses VCM + VDD / 2. The VIN gates are off once SAMPLE has fallen and SAMPLE_B has risen, and on as soon as either has turned. Each pair is measured in the clock period after the edge that starts it, and its gap is the second event's time less the first event's. The first event is taken at its last crossing in that period and the second at its first, so that a glitch shortens a gap rather than hiding it. A negative gap is a wrong order, and any gap below 0.1 ns is a miss.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Kind
     - First event
     - Second event
   * - sampling ends
     - each top-plate switch off
     - VIN gates off
   * - sampling ends
     - VIN gates off
     - each driver on (REF_B7, ZERO6 to ZERO0, ZERO_T)
   * - trial of bit k
     - ZERO[k] off
     - REF_B[k] on
   * - drop of bit k
     - REF_B[k] off
     - ZERO[k] on
   * - sampling starts
     - each top-plate switch on
     - each driver that holds a plate off
   * - sampling starts
     - each driver that holds a plate off
     - VIN gates on

The two conversions give 98 pairs. The least gap of each kind is given below for ff at -40 C and at 125 C, both at 1.32 V with the ``mos_ff`` models. Every pair is in the right order and no gap comes near 0.1 ns. The least is 0.391 ns at -40 C, from REF_B4 letting go to the VIN gates closing at the start of sampling, and the VREF drivers of bits 6 and 3 to 0 come within 6 ps of it. A bit's two delay cells give 0.525 to 0.534 ns for a trial and 0.554 to 0.566 ns for a drop at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Kind
     - ff, -40 C (ns)
     - ff, 125 C (ns)
     - Least pair at -40 C
   * - sampling ends: top-plate switch off, VIN gates off
     - 0.872
     - 1.219
     - top-plate switch, conversion 2
   * - sampling ends: VIN gates off, driver on
     - 0.552
     - 0.732
     - REF_B7, conversion 1
   * - trial: VSS driver off, VREF driver on
     - 0.525
     - 0.703
     - bit 5, conversion 1
   * - drop: VREF driver off, VSS driver on
     - 0.554
     - 0.735
     - bit 4, conversion 1
   * - sampling starts: top-plate switch on, driver off
     - 0.773
     - 1.104
     - replica switch and REF_B5, conversion 2
   * - sampling starts: driver off, VIN gates on
     - 0.391
     - 0.559
     - REF_B4, conversion 2

The testbench runs at reltol 1e-4 with a 200 ps maximum step. At ngspice's default reltol of 1e-3 the controls' crossings moved by up to 0.28 ns and the gaps by up to 0.19 ns (0.713 ns instead of 0.552 ns for the MSB's driver at the end of sampling), because the delay cells' long-gate stages ramp slowly. A run at -40 C with reltol 1e-5 (2,787 s on core 5) moved no crossing by more than 12 ps and no gap by more than 5 ps against 1e-4, and its least gap is 0.388 ns.

The figures come from runs of 2026-12-26, one corner a core. The block netlist was written by ``taskset -c 4,5 make logic-gaps SWITCH_LOADS=build/loads`` from the flow's output of ``taskset -c 4,5 make digital`` on this branch, whose digital sources are those of commit 6e3e78f. The run at 125 C is ``taskset -c 4 .venv/bin/python -m pilar.logic_gaps --loads build/loads --out build/logic_gaps --corners ff_hot_high`` at commit bedc8af (1,425 s). The run at -40 C used a copy of that commit's testbench made before the commit, the same but for its comment, on core 5 (1,645 s). The table is ``python -m pilar.logic_gaps --out build/logic_gaps --measure`` at bedc8af. The switch cells, comparator, array and replica are the sign-off's extracted netlists of the local ``make check`` of 2026-12-26 02:19 UTC, copied into ``build/loads``. Each run holds 2,739 PSP devices, 2,546 of them in the block. The slow and typical corners were not run.

The controls overshoot the supply when their plates switch, up to 1.39 V on ZERO3 at -40 C and 1.37 V on ZERO0 at 125 C, and undershoot to -0.05 V, through the drivers' gate-drain capacitance. These peaks were not held against the devices' voltage limits.
