gm/ID tables
============

PILAR sizes from tables of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` swept in ngspice with the kit's PSP models. ``pilar tables`` writes one file a process corner (``build/tables/CORNER.npz``), the lookup interpolates inside the stored grid and multiplies by a whole number of fingers, and ``pilar verify`` simulates every logged lookup on the real device and compares ID and gm.

Sweep
-----

Each process corner is one ngspice run. It loads ``cornerMOSlv.lib`` once and holds one finger (``ng = 1``) of every swept width and length of both devices, all on the same gate, drain and bulk sources, with the PMOS terminals driven at the negated NMOS voltages. A ``.control`` loop sets the temperature (``option temp``), VSB and VDS and runs a DC sweep of VGS, and every sweep is appended to one binary raw file, which is read back into arrays and removed. The five corners run in parallel up to the number of cores given to the process, one thread and one run folder each (``build/runs/tables/CORNER``).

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
     - ``ide``, the drain terminal current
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

Along each of the four axes the value is a cubic through the four nearest grid points (fewer where the axis is shorter), and the axes are reduced one after another, VGS first. ``id``, ``gm``, ``gmb`` and ``gds`` are interpolated in their logarithm along VGS, VSB and L, because they grow exponentially in weak inversion, and L is taken on a logarithmic axis. Along VDS only ``gds`` is, because the drain current passes through zero at VDS = 0. Where a point of the stencil is not positive the cubic is taken on the values themselves. Currents, conductances and capacitances are then multiplied by the finger count.

The cubic replaced a multilinear blend of the two nearest points after the benchmark's random points showed errors of up to 4.4 % in ID and 5.3 % in gm, all in NMOS near threshold with L or VDS between grid points. On the same 400 points, with tables swept in VGS steps of 0.02 V, the cubic gave at most 0.48 % and 0.82 % (benchmark runs with ``--skip-sweep`` on 2026-12-25, commit d28a37c with the new lookup uncommitted). A one-off probe on tables cut from that sweep to every second VGS point gave 0.48 % and 0.81 %, and to every third 1.74 % and 2.53 % (the script that cut them was not kept). The sweep therefore steps VGS by 0.04 V, which halves its time, and the benchmark below measures that table directly.

The lookup offers three queries: all quantities at a bias point, the bias and current density at which one finger reaches a given gm / ID (the solution in stronger inversion where there are two), and the worst point of a quantity over a set of corners, temperatures and supplies in the direction ``largest`` or ``smallest``. Every lookup is logged once with its device, fingers, corner, temperature, bias and predicted ID and gm.

Accuracy check
--------------

``pilar verify`` reads the log and simulates every point as its own device, with its fingers (``w = fingers x finger``, ``ng = fingers``) and its own sources, at the logged corner, temperature and bias. gm is the central difference of the drain current over plus and minus 1 mV of VGS. A point fails when ID or gm differs from the prediction by more than 10 %, when the simulated value is zero, or when either value is NaN or missing. The command writes ``reports/accuracy.md`` and exits 1 if any point fails.

A run whose operating point was found only by ngspice's transient fallback fails as well. With ``abstol = 1e-15`` in a deck of 400 devices, gmin and source stepping failed, the transient fallback reported success, and one PMOS read -7.0 nA where it carries +0.86 nA. The verify deck now uses ``reltol = 1e-5`` and ``abstol = 1e-14``, which gave the same currents to seven digits as the defaults, and every ngspice run of the tool fails on a stepping failure or a transient fallback.

The points logged by ``pilar size`` are every lookup of its final evaluation (the sizing notes list the bias of each requirement), 4275 in the run of the sizing benchmark on 2026-12-25. None of them failed, and ``reports/accuracy.md`` names the run that made it.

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
     - 0.34 % (``reports/accuracy.md``)
     - 3 %

Five corners on two cores run in three rounds, and the last round leaves one core idle. The CI stage ``tables`` includes the writing of the files and is a little longer than the benchmark's figure.
