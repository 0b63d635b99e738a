# The converter of specs/sar_adc.toml for a narrower supply window and room temperature only.
# The temperature is one that the shared tables are swept at, so the test sizes it from them.

[converter]
bits = 8
sample_rate_hz = 1.0e6
clock_hz = 25.0e6
vref = "vdd"

[supply]
vdd_min = 1.14
vdd_nominal = 1.2
vdd_max = 1.26

[temperature]
celsius = [27]

[process]
kit = "ihp-sg13g2"
corners = ["mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"]

# GM/ID TABLES
# Devices are built from whole fingers of these widths. VGS runs in vgs_step from 0 to
# vdd_max, and vdd_max is added to the VDS points.
[tables]
finger_um = [0.15, 0.3, 0.5, 1.0, 2.0, 5.0]
length_um = [0.13, 0.15, 0.18, 0.22, 0.26, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0]
vsb = [0.0, 0.2, 0.4, 0.6, 0.8, 1.0]
vds = [0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
vgs_step = 0.04

# TIMING
# PHI_A and PHI_B at 12.5 MHz from the 25 MHz clock; sampling lasts two phase periods, the
# DAC settles while PHI_A is high, and the top plate is held from the end of sampling to the
# bit-0 decision.
[timing]
phase_period_ns = 80
sampling_phases = 2
settle_ns = 35
settle_lsb = 0.03125
hold_ns = 640

# UNIT CAPACITOR
[capacitor]
dnl_3sigma_lsb = 0.25    # at mid-code
ktc_sigma_lsb = 0.1      # array and replica together, at the lowest supply
grid_um = 0.005

# COMPARATOR
# The sizing step picks every finger count and the input pair's type and length. Finger
# widths and the other lengths are layout choices. The wiring on each node is that of the
# first extracted cell, with the hand sizes; the decision-time model leaves the drain junctions
# out, because the tables do not hold them.
[comparator]
offset_sigma_mv = 1.5
decision_ns = 15         # three quarters of the limit, at VCM and VCM plus and minus the shift
decision_mid_ns = 2      # at VCM
vcm_shift_v = 0.25       # the decision bench's common-mode steps
reset_ns = 5
load_ff = 5
tail_headroom_v = 0.3     # tail drop at VCM, within the pair's overdrive at the fast corner

[comparator.wiring_ff]
dip = 7
sa = 5
buffer = 2
output = 4

[comparator.input]
finger_um = 2.0
instances = 4            # per side, for the common-centroid rows of the layout
min_fingers = 4          # two columns of gate contacts
max_fingers = 32
finger_step = 2          # sources at both ends, so the dip and din spines clear the axis

[comparator.tail]
type = "nmos"
finger_um = 2.0
length_um = 0.13
min_fingers = 2
max_fingers = 8
finger_step = 2          # an odd count leaves the tail's strips off the mirror axis

# The latch NMOS and PMOS of a column share their middle drain strip in the layout, so both
# are two fingers. At 0.13 um either one's length mismatch, through roll-off, doubles its
# share of the offset at the fast hot corner.
[comparator.latch_n]
type = "nmos"
finger_um = 2.0
length_um = 0.26
min_fingers = 2
max_fingers = 2

[comparator.latch_p]
type = "pmos"
finger_um = 2.0
length_um = 0.26
min_fingers = 2
max_fingers = 2

[comparator.reset]
type = "pmos"
finger_um = 1.0
length_um = 0.13

[comparator.buffer_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 1

[comparator.buffer_p]
type = "pmos"
finger_um = 1.0
length_um = 0.13
max_fingers = 1

[comparator.nand_n]
type = "nmos"
finger_um = 1.0
length_um = 0.13
max_fingers = 1

[comparator.nand_p]
type = "pmos"
finger_um = 1.0
length_um = 0.13
max_fingers = 1

# SWITCHES
# Bottom-plate gates to VIN, VREF and VSS, sized a bit at a time. The top-plate switch is
# bootstrapped and shares the sampling time constant with the VIN gates.
[switches]
top_share = 0.5

[switches.vin_n]
type = "nmos"
finger_um = 1.0
length_um = 0.13
max_fingers = 64

[switches.vin_p]
type = "pmos"
finger_um = 1.0
length_um = 0.13
max_fingers = 64

[switches.ref_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 64

[switches.ref_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 64

[switches.top]
type = "nmos"
finger_um = [0.15, 0.3, 0.5, 1.0]
length_um = 0.13         # the shortest length leaks least when VX sits near 0 V
max_fingers = 32
hold_drift_lsb = 0.25    # at VIN = 0.998 VREF, half of the 0.49 LSB to the transition of code 255
gate_drive = 0.9         # of VDD, set by the bootstrap capacitor against the gate load

# Wiring of the extracted layout from the two nodes that the bootstrap capacitor lifts to every
# net that does not follow them, to ground in the capacitor's sizing runs. It divides the gate
# drive with the capacitor. Couplings among gate, boot_top and boot_bottom are left out.
[switches.top_wiring_ff]
gate = 2.5
boot_top = 3.0

# Four fingers hold boot_top near VDD while the gate takes its first charge at the start of
# sampling, which lowered the worst terminal voltage of the bootstrap at the fast, hot,
# high-supply corner by 60 mV against one finger.
[switches.boot_charge_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
min_fingers = 4
max_fingers = 8

[switches.boot_charge_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_gate_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_gate_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_input_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

# The cascode, the lift pair and the two phase inverters of the bootstrap only move gate nodes.
[switches.boot_cascode_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_lift_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_lift_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_sample_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_sample_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_hold_p]
type = "pmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

[switches.boot_hold_n]
type = "nmos"
finger_um = 0.5
length_um = 0.13
max_fingers = 8

# VCM NETWORK
# Divider of rhigh resistors across VREF with a cap_cmim decoupling capacitor.
[vcm]
current_max_ua = 10
decap_area_max_um2 = 20000
slope_error_lsb = 0.02
replica_mismatch = 0.02  # node capacitance of VXR against VX
decap_step_pf = 0.5
currents_ua = [0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0]
resistor_width_um = 0.5
