import json
import math

import numpy as np
import pytest

from pilar import lookup, tables
from pilar.lookup import Bias, QueryError
from pilar.spec import MosSize

GRID = {
    "finger_um": [1.0, 2.0],
    "length_um": [0.13, 0.52],
    "temperature": [27.0],
    "vsb": [0.0, 0.5],
    "vds": [0.0, 0.6, 1.2],
    "vgs": [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2],
}
NMOS = MosSize("nmos", 1.0, 1, 0.13)


def synthetic(folder, corner="mos_tt", scale=1.0, kit="ihp-sg13g2", grid=GRID, edit=None, shunt=0.0):
    """A table whose values follow simple laws of the axes, for hand calculations.

    id = scale * 1 nA * 4 ** (VGS / 0.1 V) * VDS / 0.6 V, gm = id * 13.86 / V,
    cgg = 1 fF at L = 0.13 um and 4 fF at L = 0.52 um, vth = 0.4 V + 0.1 * VSB.
    """
    axes = np.meshgrid(*(np.asarray(grid[name], dtype=float) for name in tables.AXES[1:]), indexing="ij")
    finger, length, _, vsb, vds, vgs = axes
    current = scale * 1e-9 * 4.0 ** (vgs / 0.1) * vds / 0.6 * finger
    values = {
        "id": current,
        "gm": current * math.log(4) / 0.1,
        "gds": current / 10 + 1e-12,
        "gmb": current * 0.2,
        "cgg": np.where(length < 0.2, 1e-15, 4e-15) * finger,
        "cgs": 0.6e-15 * finger + 0 * vgs,
        "cgd": 0.2e-15 * finger + 0 * vgs,
        "vth": 0.4 + 0.1 * vsb,
    }
    arrays = {name: np.stack([value, value]).astype(np.float32) for name, value in values.items()}
    if edit:
        edit(arrays)
    meta = {"format": tables.FORMAT, "kit": kit, "corner": corner, "grid": grid,
            "shunt_s": {"nmos": shunt, "pmos": shunt}}
    return tables.write(folder / f"{corner}.npz", arrays, meta)


@pytest.fixture
def table(tmp_path):
    synthetic(tmp_path)
    return lookup.Tables(tmp_path)


# INTERPOLATION AGAINST HAND CALCULATIONS
def test_current_between_two_vgs_points_is_their_geometric_mean(table):
    # 4 ** 2.5 nA at 0.25 V, VDS 0.6 V: between 16 and 64 nA the geometric mean is 32 nA
    values = table.at(NMOS, "mos_tt", 27, Bias(0.25, 0.6, 0.0))
    assert values["id"] == pytest.approx(32e-9, rel=1e-6)


def test_current_between_two_vds_points_is_linear(table):
    # 16 nA at VGS 0.2 V and VDS 0.6 V, zero at VDS 0: half of it at 0.3 V
    values = table.at(NMOS, "mos_tt", 27, Bias(0.2, 0.3, 0.0))
    assert values["id"] == pytest.approx(8e-9, rel=1e-6)


def test_length_is_interpolated_on_a_logarithmic_axis(table):
    # 0.26 um is the geometric mean of 0.13 and 0.52 um, so cgg lies halfway: 2.5 fF, not 2 fF
    size = MosSize("nmos", 1.0, 1, 0.26)
    assert table.at(size, "mos_tt", 27, Bias(0.5, 0.6, 0.0))["cgg"] == pytest.approx(2.5e-15, rel=1e-6, abs=0)


def test_cubic_along_vgs_is_reproduced_exactly(tmp_path):
    # cgs = 1 fF * (1 + VGS ** 3): four grid points fix a cubic, so 0.25 V gives 1.015625 fF
    # where a straight line between 0.2 and 0.3 V would give 1.0175 fF.
    def cubic(arrays):
        arrays["cgs"][...] = 1e-15 * (1 + np.asarray(GRID["vgs"]) ** 3)

    synthetic(tmp_path, edit=cubic)
    values = lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.25, 0.6, 0.0))
    assert values["cgs"] == pytest.approx(1.015625e-15, rel=1e-6, abs=0)


def test_threshold_between_two_vsb_points_is_linear(table):
    assert table.at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.2))["vth"] == pytest.approx(0.42, rel=1e-6)


def test_grid_point_is_returned_exactly(table):
    values = table.at(NMOS, "mos_tt", 27, Bias(0.3, 1.2, 0.5))
    assert values["id"] == pytest.approx(1e-9 * 64 * 2, rel=1e-6)


def test_fingers_multiply_currents_and_capacitances_not_the_threshold(table):
    one = table.at(NMOS, "mos_tt", 27, Bias(0.45, 0.9, 0.1))
    three = table.at(MosSize("nmos", 1.0, 3, 0.13), "mos_tt", 27, Bias(0.45, 0.9, 0.1))
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd"):
        assert three[name] == pytest.approx(3 * one[name], rel=1e-9)
    assert three["vth"] == pytest.approx(one["vth"])


def test_shunt_is_added_once_a_device(tmp_path):
    # 1 fA a finger at VGS 0 and VDS 0.6 V with a 1e-15 S shunt: 3 fA + 0.6 fA for three fingers,
    # and gds 3 x 0.1 fA + 1e-12 S + 1e-15 S
    def off(arrays):
        arrays["id"][..., 0] = 1e-15
        arrays["gds"][..., 0] = 1e-16 + 1e-12

    synthetic(tmp_path, edit=off, shunt=1e-15)
    values = lookup.Tables(tmp_path).at(MosSize("pmos", 1.0, 3, 0.13), "mos_tt", 27, Bias(0.0, 0.6, 0.0))
    assert values["id"] == pytest.approx(3.6e-15, rel=1e-6, abs=0)
    assert values["gds"] == pytest.approx(3 * (1e-16 + 1e-12) + 1e-15, rel=1e-6, abs=0)
    assert values["gm"] == pytest.approx(3 * 1e-9 * math.log(4) / 0.1, rel=1e-6, abs=0)


# GRID LIMITS
@pytest.mark.parametrize("bias, size, words", [
    (Bias(1.2001, 0.6, 0.0), NMOS, "vgs = 1.2001"),
    (Bias(-0.001, 0.6, 0.0), NMOS, "vgs = -0.001"),
    (Bias(0.5, 1.2001, 0.0), NMOS, "vds = 1.2001"),
    (Bias(0.5, 0.6, -0.001), NMOS, "vsb = -0.001"),
    (Bias(0.5, 0.6, 0.5001), NMOS, "vsb = 0.5001"),
    (Bias(0.5, 0.6, 0.0), MosSize("nmos", 1.0, 1, 0.1299), "length_um = 0.1299"),
    (Bias(0.5, 0.6, 0.0), MosSize("nmos", 1.0, 1, 0.5201), "length_um = 0.5201"),
])
def test_query_just_outside_the_grid_fails(table, bias, size, words):
    with pytest.raises(QueryError, match="outside the table's grid") as error:
        table.at(size, "mos_tt", 27, bias)
    assert words in str(error.value)


def test_query_on_the_edges_of_the_grid_passes(table):
    table.at(MosSize("nmos", 1.0, 1, 0.52), "mos_tt", 27, Bias(1.2, 1.2, 0.5))
    table.at(NMOS, "mos_tt", 27, Bias(0.0, 0.0, 0.0))


@pytest.mark.parametrize("finger", [1.5, 10.0])
def test_unswept_finger_width_fails_rather_than_scaling(table, finger):
    with pytest.raises(QueryError, match="nothing is scaled by width"):
        table.at(MosSize("nmos", finger, 1, 0.13), "mos_tt", 27, Bias(0.5, 0.6, 0.0))


@pytest.mark.parametrize("fingers", [0, 2.5])
def test_fingers_that_are_not_whole_fail(table, fingers):
    with pytest.raises(QueryError, match="not a whole number"):
        table.at(MosSize("nmos", 1.0, fingers, 0.13), "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_unswept_temperature_fails(table):
    with pytest.raises(QueryError, match="temperature 30 C is not swept"):
        table.at(NMOS, "mos_tt", 30, Bias(0.5, 0.6, 0.0))


# CURRENT DENSITY AT A GM / ID
def test_gm_id_query_returns_the_bias_and_the_density(tmp_path):
    # Square law: id = VGS ** 2 * 1 mA/V2, so gm / ID = 2 / VGS, and 4 / V falls at 0.5 V with 250 uA.
    def square_law(arrays):
        vgs = np.asarray(GRID["vgs"])
        arrays["id"][...] = 1e-3 * vgs ** 2
        arrays["gm"][...] = 2e-3 * vgs

    synthetic(tmp_path, edit=square_law)
    result = lookup.Tables(tmp_path).at_gm_id(MosSize("nmos", 2.0, 2, 0.13), "mos_tt", 27, 4.0, 0.6, 0.0)
    assert result["vgs"] == pytest.approx(0.5, abs=1e-6)
    assert result["gm_id"] == pytest.approx(4.0, rel=1e-6)
    assert result["id_per_um"] == pytest.approx(2 * 250e-6 / 4.0, rel=1e-5)


def test_gm_id_beyond_the_table_fails(table):
    # the synthetic device has gm / ID = 13.9 / V everywhere
    with pytest.raises(QueryError, match="is not reached"):
        table.at_gm_id(NMOS, "mos_tt", 27, 20.0, 0.6, 0.0)


# WORST POINT
def two_corner_tables(tmp_path):
    synthetic(tmp_path, "mos_tt", scale=1.0)
    synthetic(tmp_path, "mos_ss", scale=0.5)
    return lookup.Tables(tmp_path)


@pytest.mark.parametrize("corners", [("mos_tt", "mos_ss"), ("mos_ss", "mos_tt")])
@pytest.mark.parametrize("direction, corner, supply", [("smallest", "mos_ss", 1.0), ("largest", "mos_tt", 1.2)])
def test_worst_point_picks_by_direction_in_either_order(tmp_path, corners, direction, corner, supply):
    tables_ = two_corner_tables(tmp_path)
    supplies = (1.0, 1.2) if corners[0] == "mos_tt" else (1.2, 1.0)
    value, point = tables_.worst(NMOS, "id", corners, (27,), supplies, lambda vdd: Bias(vdd / 2, 0.6, 0.0), direction)
    assert (point["corner"], point["vdd"]) == (corner, supply)
    assert value == pytest.approx(tables_.at(NMOS, corner, 27, Bias(supply / 2, 0.6, 0.0))["id"])


def test_worst_point_of_a_derived_quantity(tmp_path):
    # the largest on-resistance is at the smallest current
    tables_ = two_corner_tables(tmp_path)
    resistance = lambda values, bias: bias.vds / values["id"]
    value, point = tables_.worst(NMOS, resistance, ("mos_tt", "mos_ss"), (27,), (1.2,),
                                 lambda vdd: Bias(vdd, 0.6, 0.0), "largest")
    assert point["corner"] == "mos_ss"


def test_worst_point_needs_a_known_direction_and_quantity(table):
    with pytest.raises(QueryError, match="direction"):
        table.worst(NMOS, "id", ("mos_tt",), (27,), (1.2,), lambda vdd: Bias(0.5, 0.6, 0.0), "worst")
    with pytest.raises(QueryError, match="not in the tables"):
        table.worst(NMOS, "ron", ("mos_tt",), (27,), (1.2,), lambda vdd: Bias(0.5, 0.6, 0.0), "largest")


# LOG
def test_every_lookup_is_logged_once_with_its_point(table, tmp_path):
    for _ in range(2):
        table.at(MosSize("nmos", 2.0, 3, 0.13), "mos_tt", 27, Bias(0.45, 0.9, 0.1), label="input")
    assert len(table.log) == 1
    entry = table.log[0]
    assert (entry["device"], entry["finger_um"], entry["fingers"], entry["corner"], entry["temperature"]) == \
        ("sg13_lv_nmos", 2.0, 3, "mos_tt", 27)
    assert (entry["vgs"], entry["vds"], entry["vsb"]) == (0.45, 0.9, 0.1)
    written = json.loads(table.write_log(tmp_path / "log.json").read_text())
    assert written["lookups"] == table.log


# BROKEN TABLES
def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(QueryError, match=r"mos_tt\.npz: no table"):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_truncated_table_fails(tmp_path):
    path = synthetic(tmp_path)
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(QueryError, match="truncated or garbled"):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_garbled_table_fails(tmp_path):
    (tmp_path / "mos_tt.npz").write_text("gm/ID tables\n")
    with pytest.raises(QueryError, match="truncated or garbled"):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_table_of_another_kit_fails(tmp_path):
    synthetic(tmp_path, kit="nokit")
    with pytest.raises(QueryError, match="kit 'nokit'"):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_table_asked_for_another_kit_fails(tmp_path):
    synthetic(tmp_path)
    with pytest.raises(QueryError, match="not of 'nokit'"):
        lookup.Tables(tmp_path, kit="nokit").at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


@pytest.mark.parametrize("shunt, words", [
    (None, "no drain-source shunt"), ({"nmos": 1e-15}, "no drain-source shunt"),
    ({"nmos": 1e-15, "pmos": "1e-15"}, "no drain-source shunt"), ({"nmos": 1e-15, "pmos": math.nan}, "shunt"),
])
def test_table_without_a_shunt_fails(tmp_path, shunt, words):
    path = synthetic(tmp_path)
    with np.load(path) as data:
        arrays = {name: data[name] for name in tables.QUANTITIES}
        meta = json.loads(str(data["meta"]))
    meta["shunt_s"] = shunt
    tables.write(path, arrays, meta)
    with pytest.raises(QueryError, match=words):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


def test_table_of_the_previous_format_fails(tmp_path):
    path = synthetic(tmp_path)
    with np.load(path) as data:
        arrays = {name: data[name] for name in tables.QUANTITIES}
        meta = json.loads(str(data["meta"]))
    tables.write(path, arrays, dict(meta, format=1))
    with pytest.raises(QueryError, match="table format 1, expected 2"):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))


@pytest.mark.parametrize("edit, words", [
    (lambda arrays: arrays["gm"].__setitem__((0, 0, 0, 0, 0, 1, 3), np.nan), "gm holds NaN"),
    (lambda arrays: arrays.pop("cgd"), "truncated or garbled"),
    (lambda arrays: arrays.__setitem__("vth", arrays["vth"][..., :-1]), "vth has shape"),
])
def test_damaged_quantity_fails(tmp_path, edit, words):
    synthetic(tmp_path, edit=edit)
    with pytest.raises(QueryError, match=words):
        lookup.Tables(tmp_path).at(NMOS, "mos_tt", 27, Bias(0.5, 0.6, 0.0))
