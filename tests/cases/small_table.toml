# Small grid for the unit tests of the lookup. tests/cases/small_table/mos_ss.npz was made from it by
#     .venv/bin/pilar tables tests/cases/small_table.toml --out tests/cases/small_table --runs build/runs/small_table

[converter]
bits = 8
sample_rate_hz = 1.0e6
clock_hz = 25.0e6
vref = "vdd"

[supply]
vdd_min = 1.08
vdd_nominal = 1.2
vdd_max = 1.32

[temperature]
celsius = [-40]

[process]
kit = "ihp-sg13g2"
corners = ["mos_ss"]

# GM/ID TABLES
[tables]
finger_um = [0.15, 1.0]
length_um = [0.13, 0.5]
vsb = [0.0, 0.6]
vds = [0.0, 0.05, 0.6]
vgs_step = 0.06

# COMPARATOR
# Only the swept finger widths and lengths are used.

[comparator.input]
type = "nmos"
finger_um = 1.0
fingers = 6
length_um = 0.5
instances = 4            # per side

[comparator.tail]
type = "nmos"
finger_um = 1.0
fingers = 4
length_um = 0.13

[comparator.latch_n]
type = "nmos"
finger_um = 1.0
fingers = 2
length_um = 0.5

[comparator.latch_p]
type = "pmos"
finger_um = 1.0
fingers = 2
length_um = 0.13

[comparator.reset]
type = "pmos"
finger_um = 1.0
fingers = 1
length_um = 0.13

[comparator.buffer_n]
type = "nmos"
finger_um = 1.0
fingers = 1
length_um = 0.13

[comparator.buffer_p]
type = "pmos"
finger_um = 1.0
fingers = 1
length_um = 0.13

[comparator.nand_n]
type = "nmos"
finger_um = 1.0
fingers = 1
length_um = 0.13

[comparator.nand_p]
type = "pmos"
finger_um = 1.0
fingers = 1
length_um = 0.13
