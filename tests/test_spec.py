from pathlib import Path

import pytest

from pilar import spec

SPEC = Path(__file__).resolve().parents[1] / "specs" / "sar_adc.toml"


def edited(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "sar_adc.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# SHIPPED SPECIFICATION
def test_shipped_spec_reads_the_supply_window_and_corners():
    loaded = spec.load(SPEC)
    assert (loaded.vdd_min, loaded.vdd_nominal, loaded.vdd_max) == (1.08, 1.2, 1.32)
    assert loaded.temperatures == (-40, 27, 125)
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.corners == ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
    assert loaded.bits == 8


def test_input_pair_is_four_instances_a_side_with_its_type_and_length_left_to_the_sizing():
    pair = spec.load(SPEC).comparator["input"]
    assert pair.instances >= 4
    assert pair.type == "choose"
    assert pair.lengths_um == spec.load(SPEC).tables["length_um"]


def test_widths_and_lengths_are_swept_ones():
    loaded = spec.load(SPEC)
    for role in list(loaded.comparator.values()) + list(loaded.switches.values()):
        assert set(role.widths_um) <= set(loaded.tables["finger_um"])
        assert set(role.lengths_um) <= set(loaded.tables["length_um"])
        assert 1 <= role.min_fingers <= role.max_fingers


TAIL = '[comparator.tail]\ntype = "nmos"\nfinger_um = 2.0\nlength_um = 0.13\nmin_fingers = 2\nmax_fingers = 8'


def tail(**changes):
    text = TAIL
    for key, value in changes.items():
        text = text.replace(f"{key} = ", f"{key} = {value} #", 1) if key in text else text + f"\n{key} = {value}"
    return text


# LIMITS OF THE INPUT
@pytest.mark.parametrize("old, new, words", [
    (TAIL, tail(length_um="0.12"), "length_um = 0.12"),
    (TAIL, tail(length_um="2.01"), "length_um = 2.01"),
    (TAIL, tail(length_um="0.14"), "length 0.14 um is not one of the swept lengths"),
    (TAIL, tail(finger_um="2.5"), "finger_um = 2.5"),
    (TAIL, tail(min_fingers="0"), "min_fingers = 0"),
    (TAIL, tail(max_fingers="0"), "max_fingers = 0"),
    (TAIL, tail(min_fingers="9"), "max_fingers = 8 is below min_fingers = 9"),
    (TAIL, TAIL + "\nlengths_um = [0.13]", "both 'length_um' and 'lengths_um'"),
    ("instances = 4", "instances = 0", "instances = 0"),
    ('type = "nmos"', 'type = "nokit_nmos"', "neither nmos nor pmos"),
    ("vdd_max = 1.32", "vdd_max = 1.19", "vdd_min < vdd_nominal < vdd_max"),
    ("length_um = [0.13,", "length_um = [0.12,", "leaves (0.13, 2.0)"),
    ("1.4, 2.0]", "1.4, 2.01]", "leaves (0.13, 2.0)"),
    ("vsb = [0.0,", "vsb = [0.01,", "vsb = [0.01"),
    ("vds = [0.0,", "vds = [0.001,", "vds = [0.001"),
    ("vgs_step = 0.04", "vgs_step = 0.0", "vgs_step = 0.0"),
    ("vgs_step = 0.04", "vgs_step = 0.331", "vgs_step = 0.331"),
    ("finger_um = [0.15, 0.3,", "finger_um = [0.3, 0.15,", "does not rise strictly"),
    ("finger_um = [0.15, 0.3,", "finger_um = [0.15, 0.15,", "does not rise strictly"),
    ("celsius = [-40, 27, 125]", 'celsius = ["cold"]', "celsius is not a list of numbers"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit = 'nokit' is not supported"),
    ("offset_sigma_mv = 1.5", "offset_sigma_mv = 0", "offset_sigma_mv = 0.0 is not above 0"),
    ("offset_sigma_mv = 1.5", "offset_sigma_mv = -1.5", "offset_sigma_mv = -1.5 is not above 0"),
    ("dip = 7", "dip = 0", "dip = 0.0 is not above 0"),
    ("currents_ua = [0.05,", "currents_ua = [0.0, 0.01,", "holds a value of 0 or less"),
    ("top_share = 0.5", "top_share = 1.0", "top_share = 1.0 is not below 1"),
    ("gate_drive = 0.9", "gate_drive = 1.0", "gate_drive = 1.0 is not below 1"),
])
def test_value_just_past_a_limit_fails_naming_file_and_key(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert str(path) in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("old, new", [("top_share = 0.5", "top_share = 0.999"),
                                      ("gate_drive = 0.9", "gate_drive = 0.999")])
def test_fraction_just_under_one_passes(tmp_path, old, new):
    spec.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("length", ["0.13", "2.0"])
def test_value_at_a_limit_passes(tmp_path, length):
    assert spec.load(edited(tmp_path, TAIL, tail(length_um=length))).comparator["tail"].lengths_um == (float(length),)


# MISSING OR GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot be read"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_bytes(b"[supply\nvdd_min = = 1.08\n\x00\x01")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load(path)


def test_missing_table_grid_fails(tmp_path):
    path = edited(tmp_path, "[tables]", "[tables_removed]")
    with pytest.raises(spec.SpecError, match=r"\[tables\] is missing"):
        spec.load(path)


def test_missing_role_fails(tmp_path):
    path = edited(tmp_path, "[comparator.tail]", "[comparator.tail_removed]")
    with pytest.raises(spec.SpecError, match=r"\[comparator.tail\] is missing"):
        spec.load(path)


@pytest.mark.parametrize("table", ["[vcm]", "[timing]", "[switches.top]", "[comparator.wiring_ff]",
                                   "[switches.top_wiring_ff]"])
def test_missing_sizing_table_fails(tmp_path, table):
    path = edited(tmp_path, table, table[:-1] + "_removed]")
    with pytest.raises(spec.SpecError, match=r"\[" + table[1:-1].replace(".", r"\.") + r"\] is missing"):
        spec.load(path)


def test_missing_sizing_key_fails(tmp_path):
    path = edited(tmp_path, "hold_ns = 640\n", "")
    with pytest.raises(spec.SpecError, match=r"\[timing\] has no 'hold_ns'"):
        spec.load(path)


def test_text_where_a_number_belongs_fails(tmp_path):
    path = edited(tmp_path, "vdd_min = 1.08", 'vdd_min = "1.08"')
    with pytest.raises(spec.SpecError, match="vdd_min"):
        spec.load(path)
