from pathlib import Path

import pytest

from pilar import spec
from pilar.comparator import devices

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


def test_input_pair_is_four_instances_a_side_at_half_a_micron():
    pair = spec.load(SPEC).comparator["input"]
    assert pair.instances >= 4
    assert pair.length_um >= 0.5
    names = [device.name for device in devices(spec.load(SPEC).comparator)]
    assert sum(name.startswith("minp") for name in names) == pair.instances
    assert sum(name.startswith("minn") for name in names) == pair.instances


def test_widths_are_whole_fingers():
    for size in spec.load(SPEC).comparator.values():
        assert size.finger_um in spec.load(SPEC).tables["finger_um"]
        assert size.width_um == pytest.approx(size.finger_um * size.fingers)


# LIMITS OF THE INPUT
@pytest.mark.parametrize("old, new, words", [
    ("length_um = 1.0\n", "length_um = 0.12\n", "length_um = 0.12"),
    ("length_um = 1.0\n", "length_um = 2.01\n", "length_um = 2.01"),
    ("finger_um = 2.0\nfingers = 6", "finger_um = 2.5\nfingers = 6", "finger_um = 2.5"),
    ("fingers = 6", "fingers = 0", "fingers = 0"),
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
])
def test_value_just_past_a_limit_fails_naming_file_and_key(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError) as error:
        spec.load(path)
    assert str(path) in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("old, new", [
    ("length_um = 1.0\n", "length_um = 0.13\n"),
    ("length_um = 1.0\n", "length_um = 2.0\n"),
])
def test_value_at_a_limit_passes(tmp_path, old, new):
    assert spec.load(edited(tmp_path, old, new)).comparator["input"].length_um == float(new.split("=")[1])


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


def test_text_where_a_number_belongs_fails(tmp_path):
    path = edited(tmp_path, "vdd_min = 1.08", 'vdd_min = "1.08"')
    with pytest.raises(spec.SpecError, match="vdd_min"):
        spec.load(path)
