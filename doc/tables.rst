gm/ID tables
============

PILAR sizes from tables of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` swept in ngspice with the kit's PSP models. ``pilar tables`` writes one file a process corner (``build/tables/CORNER.npz``), the lookup interpolates inside the stored grid and multiplies by a whole number of fingers, and ``pilar verify`` simulates every logged lookup on the real device and compares ID and gm.

Sweep
-----

Each process corner and temperature is one ngspice run. It loads ``cornerMOSlv.lib`` once and holds one finger (``ng = 1``) of every swept width and length of both devices, all on the same gate, drain and bulk sources, with the PMOS terminals driven at the negated NMOS voltages. A ``.control`` loop sets the temperature (``option temp``), VSB and VDS and runs a DC sweep of VGS, and every sweep is appended to one binary raw file, which is read back into arrays and removed. The fifteen runs go in parallel up to the number of cores given to the process, one thread each, and every run has a folder of its own (``build/runs/tables/CORNER/sweep_27C`` and so on). Each start copies the kit's ``.spiceinit`` into its folder, and a run starting in the same folder during that copy can read it cut short and not find the model library: 2 of 64 short runs started in one folder on eight threads failed so. A CI run with the shared folders stopped on an ngspice exit of 1 in a sweep run three seconds into the stage; its log was not printed, and this race is the cause found for it here. The runner now also renames the copy into place. When the last temperature of a corner is read, its parts are joined in the order of the temperature axis and the corner's file is written.

The grid is part of the specification input (``[tables]`` in ``specs/sar_adc.toml``). VGS and VDS run from 0 to the top of the supply window, so a change of ``vdd_max`` moves both.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - finger width (um)
     - 0.15, 0.3, 0.5, 1, 2, 5
   * - L (um)
     - 0.13, 0.15, 0.18, 0.22, 0.26, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0
   * - temperature (C)
     - -40, 27, 125
   * - VSB (V)
     - 0 to 1.0 in steps of 0.2
   * - VDS (V)
     - 0, 0.025, 0.05, 0.1 to 0.2 in steps of 0.05, 0.3 to 1.2 in steps of 0.1, and 1.32
   * - VGS (V)
     - 0 to 1.32 in steps of 0.04

The stored quantities are per finger. PMOS voltages and currents are magnitudes, as the PSP model reports them. ``vth`` is the model's own threshold and is not held against a second method.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model variables
   * - ``id``
     - ``ide``, the drain current of the model without its drain-source shunt
   * - ``gm``, ``gds``, ``gmb``
     - ``gm``, ``gds``, ``gmb``
   * - ``cgg``
     - ``cgg + cgsol + cgdol``
   * - ``cgs``, ``cgd``
     - ``cgs + cgsol``, ``cgd + cgdol``
   * - ``vth``
     - ``vth``

The model's ``cgg`` leaves out the overlap capacitances, which at L = 0.13 um are larger than the intrinsic part (0.36 fF intrinsic against 0.63 and 0.61 fF of overlap for a 1 um x 0.13 um finger at tt, 27 C, VGS = VDS = 0.6 V, one ngspice operating point), so they are added. At one point of the small test table (ss, -40 C, 1 um x 0.5 um NMOS, VGS 0.54 V, VDS 0.6 V) the capacitances agree with the gate current of an AC run at 1 MHz, and ``gds`` and ``gmb`` with central differences of the drain current, to four digits (4.311 fF for ``cgg``); ``tests/test_tables.py`` holds them to 2 %. Each file's metadata holds the grid, the paths and SHA-256 sums of the model files and of the kit's ``.spiceinit``, the ngspice version, the command and the time of the run.

A file is 44 MB (float32, eight quantities), 220 MB for the five corners. The benchmark below gives the sweep's time.

Lookup
------

A query names the device type, finger width, finger count, length, corner, temperature and bias. The finger width, corner and temperature must be swept values; anything else is an error, because current density depends on the finger width (DR-2) and nothing is scaled by width. L, VSB, VDS and VGS are interpolated inside the grid, and a query outside it is an error rather than an extrapolation.

Along each of the four axes the value is a cubic through the four nearest grid points (fewer where the axis is shorter), and the axes are reduced one after another, VGS first. ``id``, ``gm``, ``gmb`` and ``gds`` are interpolated in their logarithm along VGS, VSB and L, because they grow exponentially in weak inversion, and L is taken on a logarithmic axis. Along VDS only ``gds`` is, because the drain current passes through zero at VDS = 0. Where a point of the stencil is not positive the cubic is taken on the values themselves. Currents, conductances and capacitances are then multiplied by the finger count, and the drain-source shunt below is added once.

Drain-source shunt
~~~~~~~~~~~~~~~~~~

The kit's PSP 103 model places a fixed conductance of 1e-15 S (``GMIN`` in its Verilog-A source) between the inner drain and source of every instance. It is not scaled by the instance's finger count or multiplier, and the operating-point variable ``ide`` leaves it out, so the tables do not hold it. At the drain terminal it adds 1 fA for each volt of VDS. That is nothing against an on current, but the off current of the top-plate switch at ss, -40 C is about 5 fA, of which the shunt is a tenth.

The lookup therefore adds the shunt times VDS to ``id`` and the shunt to ``gds``, once for each instance, after the per-finger values have been multiplied by the finger count. A device of several instances (the comparator's input pair) gets it once an instance, because the sizing step multiplies the whole instance. The sizing search, the comparator's arrays over the points and the logged lookups all take this path, so a size found in the search is the size that the logged lookups check.

``pilar tables`` measures the shunt of each corner before the sweep, in a short run of its own (``build/runs/tables/CORNER/shunt/shunt.log``, about 0.1 s). It holds one and four fingers of each device off (VGS = 0) at the top of the VDS axis, the lowest temperature and the narrowest finger at the longest length, and takes the drain current less ``ide`` over VDS. The two finger counts must agree within 1 %, or the sweep fails, because the lookup relies on the shunt being one per instance. A missing or unreadable print line of that run fails the sweep as well. The value goes into the file's metadata (``shunt_s``, table format 2), and the lookup refuses a file without it or of format 1.

``tests/test_tables.py`` holds the measured shunt, of the committed small table and of a fresh run, against the ``GMIN`` of the Verilog-A source that the kit ships with its OSDI model. The tolerance is 1 %, so a shunt counted per finger or twice would fail. In the five corners of the sweep of 2026-12-25 the shunt read 1.000e-15 S for both devices.

The cubic replaced a multilinear blend of the two nearest points after the benchmark's random points showed errors of up to 4.4 % in ID and 5.3 % in gm, all in NMOS near threshold with L or VDS between grid points. On the same 400 points, with tables swept in VGS steps of 0.02 V, the cubic gave at most 0.48 % and 0.82 % (benchmark runs with ``--skip-sweep`` on 2026-12-25, commit d28a37c with the new lookup uncommitted). A one-off probe on tables cut from that sweep to every second VGS point gave 0.48 % and 0.81 %, and to every third 1.74 % and 2.53 % (the script that cut them was not kept). The sweep therefore steps VGS by 0.04 V, which halves its time, and the benchmark below measures that table directly.

The lookup offers three queries: all quantities at a bias point, the bias and current density at which one finger reaches a given gm / ID (the solution in stronger inversion where there are two), and the worst point of a quantity over a set of corners, temperatures and supplies in the direction ``largest`` or ``smallest``. Every lookup is logged once with its device, fingers, corner, temperature, bias and predicted ID and gm.

Accuracy check
--------------

``pilar verify`` reads the log and simulates every point as its own device, with its fingers (``w = fingers x finger``, ``ng = fingers``) and its own sources, at the logged corner, temperature and bias. gm is the central difference of the drain current over plus and minus 1 mV of VGS. A point fails when ID or gm differs from the prediction by more than 10 %, when the simulated value is zero, or when either value is NaN or missing. The command exits 1 if any point fails.

It writes two files. The short report (``reports/accuracy.md``, committed) gives the counts, the number of points above 5 %, which is half the limit and the margin we aim for, the worst error of each label and the ten worst points. The row of every point goes into a full table under ``build/`` (``--table``, ``build/reports/accuracy_points.md`` in ``make check``), which is about 680 kB for the sizing step's points and is not committed.

A run whose operating point was found only by ngspice's transient fallback fails as well. With ``abstol = 1e-15`` in a deck of 400 devices, gmin and source stepping failed, the transient fallback reported success, and one PMOS read -7.0 nA where it carries +0.86 nA. The verify deck now uses ``reltol = 1e-5`` and ``abstol = 1e-14``, which gave the same currents to seven digits as the defaults, and every ngspice run of the tool fails on a stepping failure or a transient fallback.

The points logged by ``pilar size`` are every lookup of its final evaluation (the sizing notes list the bias of each requirement), 4275 in the run of the sizing benchmark on 2026-12-25. None of them failed, and ``reports/accuracy.md`` names the run that made it.

Before the shunt was added, the worst of these points was the off current of the top-plate switch (``switch.top_off``, 0.5 um x 1, L = 0.13 um) at ss, -40 C, VDS = 0.54 V: 5.062 fA predicted against 5.605 fA simulated, -9.69 %. The difference, 0.54 fA, is the shunt at that VDS. Two more points of that label at ss, -40 C were above 5 % (8.33 % and 7.17 % at VDS = 0.6 and 0.66 V). That run was made on the tree of commit 6380bca, with the tables, mismatch, sizing and verify steps held to cores 6 and 7 (``taskset -c 6,7``) on 2026-12-25.

With the shunt, in the run ``pilar verify --log build/sizing/lookups.json --report reports/accuracy.md --table build/reports/accuracy_points.md --runs build/runs/verify`` of ``taskset -c 6,7 make check`` on commit e2ef2a6 (2026-12-25, CPUs 6 and 7), no point is above 5 %. The off current of the top-plate switch is within 0.05 %, and the worst point is the gm of the comparator's input pair at ss, -40 C (2 um x 4, L = 1.4 um, VGS = 0.29 V), 0.59 % low. The sizing record kept every size and choice, and none of its figures moved by more than 1e-6 of its value.

The first accuracy run, on the hand-sized comparator's nine device roles at every corner, temperature and supply and on both halves of a 0.15 um switch at ss, -40 C, 1.08 V (VDS = 50 mV), checked 362 points and gave a worst error of 0.34 % (gm of the buffer PMOS at ss, -40 C, 1.08 V, whose VGS of 0.54 V lies between grid points), in the run of 2026-12-25 on commit b546027.

The same check holds DR-2 with real numbers. At ss, -40 C, L = 0.13 um, ten 1 um fingers match ten times the table's finger, while a single 10 um finger carries 2.66 times more current than that prediction (VGS 0.54 V, VDS 0.6 V). A 0.15 um switch finger at VDS = 50 mV with its source at 0.54 V carries 30 % (NMOS) and 63 % (PMOS) less current per um than the 1 um finger. These cases run in ``tests/test_verify.py`` on the small table in ``tests/cases/small_table``, and the figures are read from the reports of those cases (run of 2026-12-25).

Benchmark
---------

``studies/table_benchmark.py`` measures the sweep, the size and the speed of the lookup, and scores the lookup on 400 random points (seed 1) through ``pilar verify``. The random points take every device type, corner and temperature, finger widths of the grid, 1 to 4 fingers, VGS 0.3 to 1.32 V, VDS 0.05 to 1.32 V, VSB 0 to 0.8 V, and for half of them an L between two grid lengths. The score is not a gate. The figures below are from ``reports/table_benchmark.md`` (run of 2026-12-25 on commit b546027, held to two cores with ``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Target
   * - sweep of 5 corners and 3 temperatures, 2 cores
     - 92 s (26 to 27 s of ngspice a corner)
     - 3 minutes
   * - tables on disk, in memory
     - 220 MB, 220 MB
     -
   * - lookups per second, ngspice operating points per second
     - 2832, 8.7 (ratio 325)
     -
   * - worst ID and gm error of the random points
     - 0.48 %, 0.81 %
     - 3 %
   * - worst ID and gm error of the logged points
     - 0.34 % (first accuracy run, above)
     - 3 %

The benchmark's sweep ran one ngspice run a corner, so five corners on two cores took three rounds and the last round left one core idle. The sweep now runs each temperature on its own, which keeps both cores busy to the end. The CI stage ``tables`` includes the writing of the files and is a little longer than the benchmark's figure.

The stage's budget is 90 s on two cores. From an empty ``build/tables``, held to CPUs 6 and 7 of a machine that other runs shared (2026-12-25), ``make tables`` took 79.0, 79.8 and 84.2 s on the tree of commit abeb310, which sweeps each temperature on its own and measures the shunt. The sweep of commit 6380bca, one run a corner and no shunt, took 86.8, 86.1, 85.0 and 87.1 s in the same conditions, and with the shunt added to it 86.1, 91.6, 91.4 and 92.2 s, as the load of the machine rose. The tables of both sweeps are identical to the bit.
