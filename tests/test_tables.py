import json
import re
import time
from pathlib import Path

import numpy as np
import pytest

from pilar import lookup, ngspice, spec, tables
from pilar.lookup import Bias
from pilar.spec import MosSize
from pilar.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
SMALL_SPEC = ROOT / "tests/cases/small_table.toml"
SMALL_TABLE = ROOT / "tests/cases/small_table/mos_ss.npz"


def small_spec(tmp_path, old=None, new=None):
    text = SMALL_SPEC.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "small_table.toml"
    path.write_text(text)
    return spec.load(path)


# GRID AND DECK
def test_grid_runs_from_zero_to_the_top_of_the_supply_window():
    grid = tables.grid_of(spec.load(ROOT / "specs/sar_adc.toml"))
    assert grid["vgs"][0] == 0 and grid["vgs"][-1] == pytest.approx(1.32)
    assert np.allclose(np.diff(grid["vgs"]), 0.04)
    assert grid["vds"][0] == 0 and grid["vds"][-1] == pytest.approx(1.32)
    assert 0.05 in grid["vds"]
    assert grid["temperature"] == [-40.0, 27.0, 125.0]


def test_points_above_the_supply_window_are_dropped(tmp_path):
    window = "vdd_min = 0.45\nvdd_nominal = 0.5\nvdd_max = 0.55"
    grid = tables.grid_of(small_spec(tmp_path, "vdd_min = 1.08\nvdd_nominal = 1.2\nvdd_max = 1.32", window))
    assert grid["vds"] == [0.0, 0.05, 0.55]
    assert grid["vsb"] == [0.0]
    assert grid["vgs"][-1] == pytest.approx(0.55)


def test_deck_holds_one_finger_of_each_width_and_length_of_both_devices(tmp_path):
    loaded = small_spec(tmp_path)
    deck = tables.deck(tables.grid_of(loaded), "mos_ss")
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(instances) == 2 * 2 * 2
    assert all(line.endswith("ng=1") for line in instances)
    assert "xp_w1_l0 dp gp 0 bp sg13_lv_pmos w=1u l=0.13u ng=1" in instances
    assert {"egp gp 0 gn 0 -1", "edp dp 0 dn 0 -1", "ebp bp 0 bn 0 -1"} <= set(deck.splitlines())


# SWEEP
def test_sweep_remakes_the_committed_small_table(tmp_path):
    loaded = small_spec(tmp_path)
    [(path, _)] = tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs", workers=1)
    with np.load(path) as made, np.load(SMALL_TABLE) as committed:
        for name in tables.QUANTITIES:
            assert np.allclose(made[name], committed[name], rtol=1e-5, atol=1e-18), name
        meta = json.loads(str(made["meta"]))
    assert meta["kit"] == "ihp-sg13g2" and meta["corner"] == "mos_ss"
    assert meta["ngspice"] == ngspice.version()
    assert [Path(f["path"]).name for f in meta["model_files"]][:2] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib"]
    assert all(len(f["sha256"]) == 64 for f in meta["model_files"])
    assert not list((tmp_path / "runs/mos_ss").glob("*/*.raw"))
    with np.load(SMALL_TABLE) as committed:
        shunt = json.loads(str(committed["meta"]))["shunt_s"]
    assert meta["shunt_s"] == pytest.approx(shunt, rel=1e-6, abs=0)


@pytest.mark.parametrize("late", ["sweep_-40C", "sweep_27C"])
def test_temperatures_swept_apart_join_in_grid_order(tmp_path, monkeypatch, late):
    # either run is held back, so the other finishes first
    loaded = small_spec(tmp_path, "celsius = [-40]", "celsius = [-40, 27]")
    finish = ngspice.finish

    def held(process):
        if process.log_path.stem == late:
            time.sleep(1.0)
        return finish(process)

    monkeypatch.setattr(ngspice, "finish", held)
    [(path, seconds)] = tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs", workers=2)
    with np.load(path) as made, np.load(SMALL_TABLE) as committed:
        assert list(made["axis_temperature"]) == [-40.0, 27.0]
        for name in tables.QUANTITIES:
            assert made[name].shape[3] == 2
            assert np.allclose(made[name][:, :, :, :1], committed[name], rtol=1e-5, atol=1e-18), name
        assert not np.allclose(made["id"][:, :, :, 1:], committed["id"], rtol=1e-2, atol=0)
        meta = json.loads(str(made["meta"]))
    assert sorted(str(run.relative_to(tmp_path / "runs/mos_ss")) for run in (tmp_path / "runs/mos_ss").glob("*/*.log")) == [
        "shunt/shunt.log", "sweep_-40C/sweep_-40C.log", "sweep_27C/sweep_27C.log"]
    assert not list((tmp_path / "runs/mos_ss").glob("*/*.raw"))
    assert meta["sweep_seconds"] == pytest.approx(seconds, abs=0.05) and seconds > 1.0


def test_supply_window_off_the_vgs_step_sweeps(tmp_path):
    # 1.25 V is not a multiple of 0.06 V, so the step becomes 1.25 / 21 V
    loaded = small_spec(tmp_path, "vdd_max = 1.32", "vdd_max = 1.25")
    [(path, _)] = tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs", workers=1)
    with np.load(path) as made:
        assert made["axis_vgs"][-1] == pytest.approx(1.25)
        assert len(made["axis_vgs"]) == 22


def test_failed_ngspice_run_stops_the_sweep_with_its_log(tmp_path, monkeypatch):
    loaded = small_spec(tmp_path, 'corners = ["mos_ss"]', 'corners = ["mos_ss", "mos_tt", "mos_ff"]')
    good = tables.deck

    def broken(grid, corner, raw):
        deck = good(grid, corner, raw)
        return deck.replace("sg13_lv_nmos w=", "sg13_nokit_nmos w=") if corner == "mos_tt" else deck

    monkeypatch.setattr(tables, "deck", broken)
    with pytest.raises(ngspice.NgspiceError, match=r"runs/mos_tt/sweep_-40C/sweep_-40C\.log"):
        tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs", workers=1)
    assert not (tmp_path / "tables/mos_tt.npz").exists()
    assert not (tmp_path / "runs/mos_ff").exists()


def test_failed_shunt_run_stops_the_sweep_with_its_log(tmp_path, monkeypatch):
    loaded = small_spec(tmp_path, 'corners = ["mos_ss"]', 'corners = ["mos_ss", "mos_tt"]')
    good = tables.shunt_deck
    monkeypatch.setattr(tables, "shunt_deck", lambda grid, corner: good(grid, corner).replace(
        "sg13_lv_pmos w=", "sg13_nokit_pmos w=") if corner == "mos_tt" else good(grid, corner))
    with pytest.raises(ngspice.NgspiceError, match=r"runs/mos_tt/shunt/shunt\.log"):
        tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs", workers=1)
    assert not (tmp_path / "tables/mos_tt.npz").exists()


def test_unknown_corner_fails_before_any_run(tmp_path):
    loaded = small_spec(tmp_path, 'corners = ["mos_ss"]', 'corners = ["mos_ss", "mos_xx"]')
    with pytest.raises(TableError, match=r"\['mos_xx'\] are not in the kit's cornerMOSlv.lib"):
        tables.sweep(loaded, tmp_path / "tables", tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_made_up_kit_fails_in_the_specification(tmp_path):
    with pytest.raises(spec.SpecError, match="kit = 'nokit' is not supported"):
        small_spec(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')


def test_made_up_kit_fails_in_the_runner():
    with pytest.raises(ngspice.NgspiceError, match="kit 'nokit' is not supported"):
        ngspice.kit_path("nokit")


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="not installed under PDK_ROOT"):
        tables.model_files()


# DRAIN-SOURCE SHUNT
def shunt_output(nmos=(-7.2e-15, 6.6e-15, -2.88e-14, 2.82e-14), pmos=(7.2e-15, 6.6e-15, 2.88e-14, 2.82e-14)):
    lines = []
    for kind, device, (one, one_model, four, four_model) in (("nmos", "sg13_lv_nmos", nmos),
                                                            ("pmos", "sg13_lv_pmos", pmos)):
        lines += [f"i(vd_{kind}1) = {one!r}", f"@n.x{kind}1.n{device}[ide] = {one_model!r}",
                  f"i(vd_{kind}4) = {four!r}", f"@n.x{kind}4.n{device}[ide] = {four_model!r}"]
    return "\n".join(lines) + "\n"


GRID_06 = {"vds": [0.0, 0.6]}


def test_shunt_deck_holds_one_and_four_fingers_of_each_device_off(tmp_path):
    deck = tables.shunt_deck(tables.grid_of(small_spec(tmp_path)), "mos_ss")
    assert "xnmos4 d_nmos4 0 0 0 sg13_lv_nmos w=0.6u l=0.5u ng=4" in deck.splitlines()
    assert "vd_pmos1 d_pmos1 0 -1.32" in deck.splitlines()


def test_shunt_is_the_terminal_current_less_ide_over_vds():
    # 0.6 fA over 0.6 V in both finger counts
    shunt = tables.shunt_of(shunt_output(), GRID_06, "shunt.log")
    assert shunt["nmos"] == pytest.approx(1e-15, rel=1e-9, abs=0) and shunt["pmos"] == pytest.approx(1e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("four, fails", [
    (-2.880612e-14, True), (-2.880588e-14, False), (-2.879388e-14, True), (-2.879412e-14, False),
])
def test_shunt_that_differs_with_the_finger_count_fails(four, fails):
    # four fingers read 1.02 or 0.98 % more, or less, than the 1e-15 S of one finger
    output = shunt_output(nmos=(-7.2e-15, 6.6e-15, four, 2.82e-14))
    if fails:
        with pytest.raises(TableError, match="nmos shunt differs with the finger count"):
            tables.shunt_of(output, GRID_06, "shunt.log")
    else:
        tables.shunt_of(output, GRID_06, "shunt.log")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("i(vd_pmos4)", "i(vd_pmos5)"), "i\\(vd_pmos4\\) or .* missing"),
    (lambda text: text.replace("[ide] = 6.6e-15", "[ide] = 6.6e-15x", 1), "unparsed line"),
    (lambda text: text.replace("[ide] = 6.6e-15", "[ide] = nan", 1), "nmos shunt is not a number"),
    (lambda text: "", "missing from the run"),
])
def test_missing_or_garbled_shunt_run_fails(edit, words):
    with pytest.raises(TableError, match=words):
        tables.shunt_of(edit(shunt_output()), GRID_06, "shunt.log")


# Second method: the explicit GMIN of the PSP 103 Verilog-A source that the kit ships with its OSDI
# model. A shunt taken per finger, or the terminal current without ide, would be off by far more.
def test_shunt_agrees_with_the_gmin_of_the_kit_model_source(tmp_path):
    source = ngspice.kit_path() / "libs.tech/verilog-a/psp103/PSP103_macrodefs.include"
    gmin = re.search(r"^`define\s+GMIN\s+(\S+)\s*$", source.read_text(), re.MULTILINE)
    assert gmin, f"{source}: no GMIN"
    gmin = float(gmin[1])
    with np.load(SMALL_TABLE) as committed:
        shunt = json.loads(str(committed["meta"]))["shunt_s"]
    measured = tables.measure_shunt(tables.grid_of(small_spec(tmp_path)), "mos_ss", tmp_path / "runs")
    for found in (shunt, measured):
        assert found == {"nmos": pytest.approx(gmin, rel=0.01, abs=0), "pmos": pytest.approx(gmin, rel=0.01, abs=0)}


# RAW FILE
def raw_of_small_sweep(tmp_path):
    loaded = small_spec(tmp_path)
    grid = tables.grid_of(loaded)
    folder = tmp_path / "runs"
    ngspice.run(tables.deck(grid, "mos_ss"), folder, "sweep")
    return folder / "sweep.raw", grid


def test_truncated_or_garbled_raw_file_fails(tmp_path):
    raw, grid = raw_of_small_sweep(tmp_path)
    data = raw.read_bytes()
    assert len(tables.collect(tables.read_raw(raw), grid, raw)["id"].shape) == 7

    raw.write_bytes(data[:-100])
    with pytest.raises(TableError, match="cut short"):
        tables.read_raw(raw)
    raw.write_bytes(data.replace(b"No. Points:", b"No. Pts:", 1))
    with pytest.raises(TableError, match="unreadable header"):
        tables.read_raw(raw)
    raw.write_bytes(data + b"Title: * cut\n")
    with pytest.raises(TableError, match="no binary section"):
        tables.read_raw(raw)


def test_sweep_count_or_grid_that_differs_fails(tmp_path):
    raw, grid = raw_of_small_sweep(tmp_path)
    plots = tables.read_raw(raw)
    with pytest.raises(TableError, match="sweeps, expected"):
        tables.collect(plots[:-1], grid, raw)
    with pytest.raises(TableError, match="VGS points differ"):
        tables.collect(plots, dict(grid, vgs=[v + 0.01 for v in grid["vgs"]]), raw)
    with pytest.raises(TableError, match="drain or bulk voltage differs"):
        tables.collect(plots, dict(grid, vsb=list(reversed(grid["vsb"]))), raw)


# SECOND SIMULATION
def test_capacitances_and_conductances_match_a_second_simulation(tmp_path):
    # ss, -40 C, 1 um x 0.5 um NMOS, VGS 0.54 V, VDS 0.6 V, VSB 0, a grid point of the small table.
    # The capacitances come from an AC run (gate current over omega with one terminal excited),
    # gds and gmb from central differences of the drain current.
    deck = ["* second simulation of one table point", ".lib cornerMOSlv.lib mos_ss", ".temp -40"]
    for name, (gate, drain, source, bulk) in {
        "cg": ("0.54 ac 1", "0.6", "0", "0"), "cd": ("0.54", "0.6 ac 1", "0", "0"),
        "cs": ("0.54", "0.6", "0 ac 1", "0"),
        "dlo": ("0.54", "0.599", "0", "0"), "dhi": ("0.54", "0.601", "0", "0"),
        "blo": ("0.54", "0.6", "0", "-0.001"), "bhi": ("0.54", "0.6", "0", "0.001"),
    }.items():
        deck += [f"vg_{name} g_{name} 0 {gate}", f"vd_{name} d_{name} 0 {drain}", f"vs_{name} s_{name} 0 {source}",
                 f"vb_{name} b_{name} 0 {bulk}", f"x{name} d_{name} g_{name} s_{name} b_{name} sg13_lv_nmos w=1u l=0.5u ng=1"]
    deck += [".control", "set numdgt=10", "op",
             "print i(vd_dlo) i(vd_dhi) i(vd_blo) i(vd_bhi)",
             "ac lin 1 1e6 1e6", "let omega = 2 * pi * 1e6",
             "print imag(i(vg_cg))/omega imag(i(vg_cd))/omega imag(i(vg_cs))/omega", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", tmp_path, "second")
    value = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("Doing"):
            name, number = line.split(" = ")
            value[name.strip()] = float(number)

    table = lookup.Tables(SMALL_TABLE.parent).at(MosSize("nmos", 1.0, 1, 0.5), "mos_ss", -40, Bias(0.54, 0.6, 0.0))
    assert table["cgg"] == pytest.approx(-value["imag(i(vg_cg))/omega"], rel=0.02)
    assert table["cgd"] == pytest.approx(value["imag(i(vg_cd))/omega"], rel=0.02)
    assert table["cgs"] == pytest.approx(value["imag(i(vg_cs))/omega"], rel=0.02)
    assert table["gds"] == pytest.approx((value["i(vd_dlo)"] - value["i(vd_dhi)"]) / 2e-3, rel=0.02)
    assert table["gmb"] == pytest.approx((value["i(vd_blo)"] - value["i(vd_bhi)"]) / 2e-3, rel=0.02)

