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
     - a rising edge requests a conversion; unrelated to CLK, it passes two synchroniser registers and a third that finds its rising edge. The first register samples START only at rising CLK edges, so START must stay high for at least one CLK period, and must then stay low for at least as long before the next request; a shorter pulse can fall between two edges and start nothing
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

Frame
-----

A conversion is counted in CLK cycles from the edge that recognises START. START passes two synchroniser registers, and a third register finds its rising edge, so it is recognised on the second or third CLK edge after it rises.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Count
     - Cycle
   * - 0 to 3
     - sampling: the top-plate switches stay closed and the plates stay on VIN (they have tracked VIN since the last copy); the bits wait as 1000 0000
   * - 4 to 19
     - bits 7 to 0, two cycles each: PHI_A (even count) holds the trial while the array settles, PHI_B (odd count) raises COMP_CLK; the decision is captured at the CLK edge that ends PHI_B, which also sets the next bit's trial
   * - 20
     - copy: D takes the bits and EOC rises at the edge that ends this cycle, and tracking starts again at that edge
   * - idle
     - tracking until the next START

EOC rises 23 or 24 CLK edges after START, so a START every 25 cycles gives 1 MS/s with at least one cycle to spare. The top-plate switches open exactly four cycles after the recognising edge, and have been closed since the copy of the last result or longer, so sampling lasts at least 160 ns.

A START recognised during a frame restarts it at count 0. The top-plate switches close at once, the drivers let go after the gap and the VIN gates close after that; the bits keep their value for one cycle so that no plate moves while its driver lets go. D keeps the last result and EOC falls. The first frame's counter can be at any count from 1 to 20 when a second START is recognised (count 0 would need two rising edges on consecutive cycles).

There is no reset pin. After power-up the registers hold arbitrary values, a frame that happens to be running completes within 32 cycles and the block goes idle. EOC is valid from the end of the first conversion that a START begins. D is valid from the end of the second conversion that a START begins after power-up: the first conversion can be wrong, and it fails at ss_cold_low after a slow supply ramp. The idle block keeps both top-plate switches closed, and their bootstrap capacitors charge only in hold, so after a slow ramp each switch's gate stands too little above VCM for ``mtop`` to bring the replica's top plate to VCM before the first sampling ends.

Break-before-make
-----------------

Each pair of controls on one plate comes from one register and its copy through a chain of ``sg13g2_dlygate4sd3_1`` cells. One control is the AND of the two and the other is the NOR, so both are off for the chain's delay after every change of the register, and no gate loop is needed. The tracking register passes two chains in turn.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Pair
     - Chain
     - Order
   * - top-plate switches, VIN gates
     - ``u_top_gap``, 4 cells
     - at the end of sampling TOP_B rises at the CLK edge and the VIN gates open after the chain; at the start TOP_B falls first
   * - VIN gates, drivers
     - ``u_vin_gap``, 2 cells
     - at the end of sampling the drivers take the plates (MSB to VREF, every other plate and the terminating unit to VSS, at one instant) two cells after the VIN gates open; at the start the drivers let go one chain after TOP_B and the VIN gates close two cells later
   * - VREF driver, VSS driver of bit k
     - ``g_bit[k].u_gap``, 2 cells
     - the driver that turns off does so at the register's edge, the other turns on after the chain

The delay cell is fastest at the kit's fast corner, not at ff_hot_high: 0.240 ns at the smallest load in the fast_1p32V_m40C Liberty file, 0.345 ns typical and 0.538 ns slow. The chains are counted from the fast figure. Four cells give at least 0.96 ns between TOP_B and the VIN gates, which covers the bootstrapped switch's own opening after its PHI_B edge (171 ps at ff_hot_high and 366 ps at ss_cold_low on the extracted cell, switch notes) with room for the output buffers' skew. Two cells give at least 0.48 ns between the VIN gates and the drivers and between a plate's two drivers. At the slow corner the longest chain adds about 3.2 ns to the MSB's settling time, well inside the 40 ns of PHI_A.

The flow would remove these cells, since by function they are buffers. ``digital/flow/pre_floorplan.tcl`` sets ``set_dont_touch`` on every delay cell and on the nets on its pins before the floorplan. The nets are kept too because OpenROAD's resizer stops with RSZ-3006 when it tries to put a buffer in front of a kept pin. Without these lines the routed block holds none of the 22 cells (a run of the flow with them left out, 2026-12-26). ``python -m pilar.delay_cells`` checks the routed netlist in every ``make check``: each cell of the RTL's chains is there under its own name, in its chain order, with nothing else on the nodes inside a chain, the VIN chain fed from the end of the top chain and every other chain from a register. The flow's hold repair adds one or two delay cells of its own between the synchroniser's stages (``hold93``, and ``hold94`` in some runs), which the check lists and allows.

Break-before-make at transistor level
-------------------------------------

We measure the gaps that these chains leave on the routed block at transistor level, at the gates of the extracted switch cells.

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

The two conversions give 98 pairs. The least gap of each kind is given below for ff at -40 C and at 125 C, both at 1.32 V with the ``mos_ff`` models, on the routed block of commit e9ccda2 that its CI run signed off. Every pair is in the right order and no gap comes near 0.1 ns. The least is 0.393 ns at -40 C, from ZERO6 letting go to the VIN gates closing at the start of sampling. A bit's two delay cells give 0.519 to 0.570 ns at -40 C, against 0.48 to 0.58 ns by hand from the fast Liberty file (0.240 to 0.29 ns a cell at a sharp input and 1 to 23 fF of load).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Kind
     - ff, -40 C (ns)
     - ff, 125 C (ns)
     - Least pair at -40 C
   * - sampling ends: top-plate switch off, VIN gates off
     - 0.868
     - 1.213
     - top-plate switch, conversion 2
   * - sampling ends: VIN gates off, driver on
     - 0.535
     - 0.713
     - REF_B7, conversion 2
   * - trial: VSS driver off, VREF driver on
     - 0.519
     - 0.697
     - bit 5, conversion 2
   * - drop: VREF driver off, VSS driver on
     - 0.551
     - 0.729
     - bit 7, conversion 1
   * - sampling starts: top-plate switch on, driver off
     - 0.763
     - 1.092
     - replica switch and REF_B5, conversion 2
   * - sampling starts: driver off, VIN gates on
     - 0.393
     - 0.561
     - ZERO6, conversion 1

The testbench runs at reltol 1e-4 with a 200 ps maximum step. At ngspice's default reltol of 1e-3 the controls' crossings moved by up to 0.28 ns and the gaps by up to 0.19 ns, because the delay cells' long-gate stages ramp slowly, and at 1e-5 no crossing moved by more than 12 ps (runs on an earlier routing of the same RTL).

The figures come from ``taskset -c 4,5 make logic-gaps`` on the tree of commit e9ccda2, 2026-12-26, one corner a core (1,534 s at -40 C and 1,465 s at 125 C), with the sign-off's extracted netlists of the local ``make check`` of 2026-12-26 02:19 UTC as loads. Each run holds 2,731 PSP devices, 2,538 of them in the block. An earlier routing of the RTL before its comments changed, run the same way, gave the same order and gaps within 0.03 ns. The slow and typical corners were not run. The runs and the tolerance study are listed in ``reports/sar_logic_gaps.md``.

The controls overshoot the supply when their plates switch, up to 1.39 V on ZERO3 at -40 C and 1.37 V on ZERO0 at 125 C, and undershoot to -0.05 V, through the drivers' gate-drain capacitance. These peaks were not held against the devices' voltage limits.

Bench
-----

``digital/bench/sar_logic_tb.sv`` drives the block with a comparator model that reads the array from the switch controls. The input is sampled when TOP_B rises, a plate counts as at VREF while its REF_B is low, and a bit is kept when the sampled input lies above the trial level. From the comparator clock's rising edge until 20 ns later the model's output is the wrong decision, so a capture at the edge that starts the comparator gives a wrong code (DR-1). The delay cells are simulated with the fast Liberty file's 0.240 ns (``digital/bench/sg13g2_dlygate4sd3_1.v``, named under ``[sim]`` in the sign-off configuration, so the gate-level runs use it too).

Monitors check every change of the controls, 1 ps after it so that every change of the same instant is seen: the order of each pair and a gap of at least 0.2 ns, the MSB at VREF and every other plate at VSS at one instant, no driver turning on while the top-plate switches are closed, no plate moving and every plate driven while the comparator decides, a comparator clock at least 20 ns long, the sampling window, SAMPLE_B the complement of SAMPLE, and D standing still while EOC is high. Each conversion's code and its latency are checked.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - Conversions
   * - workload
     - 0.26, 0.6, 0.852, 0, 0.998 and 0.502 VREF three times over at 1 MS/s (START every 25 cycles); the run whose activity gives the power
   * - codes
     - every code at its middle, and 1e-6 VREF above and below each transition
   * - phases
     - START at 16 phases against CLK, with 0.26 and 0.852 VREF
   * - restart
     - a second START recognised at each count from 1 to 20 and twice while idle; the second conversion must give its own code and only a copied result may raise EOC

The four runs take about 5 s together in the sign-off, compilation included. Of the 52 mutants that the sign-off drew in the clean-clone CI runs of f5acc65 and e9ccda2, the bench caught 50 and two were proved to change no output.

Flow
----

``make digital`` runs the OpenROAD flow scripts with ``digital/flow/config.mk`` on the ``ihp-sg13g2`` platform, from the RTL in a fresh ``build/sar_logic``, on two threads. The settings that differ from the platform's:

- fill cells only (``sg13g2_fill_1``, ``sg13g2_fill_2``), since the kit's decap cells break rule M1.b;
- a die of 96 x 96 um with no core ring: Metal1 rails joined by TopMetal1 stripes every 20 um, which are also the block's supply pins (``digital/flow/pdn.tcl``);
- timing repair at the slow and the fast corner with 0.1 ns of hold margin, the port budgets moved to the clock tree's mean arrival after the tree (``digital/flow/post_cts.tcl``);
- clock-tree clusters of 8, the kit's fanout limit.

The constraints are in ``digital/flow/sar_logic.sdc``. The decision's input delay is 24 ns (20 ns of decision and 4 ns for the comparator clock's way out), its minimum 0.1 ns, which lies below the comparator's reset after the capturing edge and is the specification's bound. START is bounded by one period with no hold check, since it is unrelated to CLK. SAMPLE and SAMPLE_B carry 80 fF, the VIN gates of the nine cells (4.03 um2 of gate a side in the sizing record) with their route; every other output carries the specification's 10 fF.

Sign-off
--------

``signoff run signoff/sar_logic.toml`` runs in every ``make check``, at the kit's slow (1.08 V, 125 C), typical and fast (1.32 V, -40 C) Liberty corners. In the clean-clone CI run of commit e9ccda2 (2026-12-26, two cores, empty HOME) it passed every check, and its figures equalled those recorded in ``runs/signoff.csv``.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Clean-clone CI run of e9ccda2
   * - flow, ``make digital``
     - 100 s on two cores (the flow's own log: 67 s, 23 s of it global routing and 38 s detailed routing)
   * - cells
     - 194 after synthesis (36 registers, 22 delay cells), 275 placed with devices (port, hold and clock-tree buffers, one tie cell a register), fill aside
   * - area
     - die 96 x 96 um (9,216 um2), cells 4,155 um2, 60.6 % of the core
   * - setup slack
     - 14.81 ns at the slow corner
   * - hold slack
     - 0.094 ns at the fast corner (0.169 ns typical, 0.303 ns slow)
   * - clock tree
     - 0.40 ns latency at the slow corner, 4.5 ps skew
   * - power at 25 MHz
     - 0.074 mW in the workload run at 1 MS/s (0.063 mW internal, 0.053 mW of it in the registers; 0.016 mW in the clock tree), 62 uA at 1.2 V
   * - sign-off time
     - about 105 s: lvs by 16 s, drc by 59 s, mutants by 66 s, and the two planted faults by 105 s (the fault that rebuilds the block through the flow takes most of it); cumulative times as the sign-off prints them, the groups running side by side

The block alone draws 62 % of the converter's supply-current row (100 uA), nearly all of it in the registers and the clock tree at 25 MHz. That leaves about 38 uA for the comparator, the array's switching (about 3 uA for 2.6 pF at 1.2 V and 1 MS/s) and the VCM divider, so the row is not at risk from the logic alone, but the logic is its largest share.

Two planted faults run in every sign-off: ``capture_at_clock_edge`` clocks the comparator one period late, so that the capture falls on its clock edge, and the bench fails (DR-1); ``delay_cells_not_kept`` removes ``set_dont_touch`` from the flow, rebuilds the block, and ``python -m pilar.delay_cells`` fails on the routed netlist (DR-3).

Cost at transistor level
------------------------

By the kit's CDL the routed block of e9ccda2 holds 2,538 PSP devices: 36 registers of 32 devices (1,152), 36 tie cells (144, since the flow gives every register's reset pin a tie cell of its own), 23 delay cells (184), 43 buffers at the ports and for hold (172), and the gates and clock-tree buffers. The synthesised netlist holds 2,218. A version with the pointer decoded from the frame counter instead of held in eight registers synthesises to 1,952 devices (a run outside the tree, 2026-12-26); the registers that remain (synchroniser, counter, bits, result, EOC and the phases) are all needed by the frame.

The conversion bench was to fit three corners in 900 s with the logic near 1,600 devices (DR-4 in the design review). With 2,538 devices the block alone is 1.6 times that, and the converter holds about 2,740 PSP devices with the core, close to the plan's logic stand-in of 2,725 devices beside the core, which took 626 s for three conversions at one corner. The conversion row therefore does not fit as planned, and the plan has to change before the code rows are claimed.

``studies/logic_cost.py`` times the routed block alone, with its route from the SPEF and no load, through three frames (3.16 us, START every 25 cycles) at ss_cold_low on one core. The decisions are a fixed pattern, so the codes are known (182, 219, 109) and each run must give them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settings
     - Analysis time
     - Newton iterations
     - Codes
   * - fast: reltol 1e-4, KLU, 10 ns maximum step
     - 841.5 s
     - 56,800
     - as expected
   * - reference: reltol 1e-5, 500 ps maximum step, KLU
     - 2,250.6 s
     - 147,186
     - as expected
   * - reference with ngspice's default Sparse solver
     - stopped after 1,454 s at 20.9 ns
     - 
     - 

The block has 10,001 equations. Runs of 2026-12-26 on cores 4 and 5, one run a core, on the routed block of the digital sources of commit 6e3e78f (2,546 devices). The fast settings alone take 842 s for one corner of the logic, against the 900 s that the plan gives three corners of the whole converter on two cores, so even the fast settings leave no room for the core. The cost with the switch loads beside the block and the slow and typical corners were not run.
