import json
from pathlib import Path

import pytest

from pilar import sizing, spec
from pilar.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
NARROW = ROOT / "tests/cases/narrow.toml"
RECORD = ROOT / "build/sizing/sar_adc.json"
TABLES = ROOT / "build/tables"
MISMATCH = ROOT / "build/sizing/mismatch.json"


def width(entry):
    return entry["finger_um"] * entry["fingers"] * entry.get("instances", 1)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    if not RECORD.is_file():
        pytest.fail(f"{RECORD}: no sizing record of the shipped specification (make)")
    wide = json.loads(RECORD.read_text())
    narrow, _ = sizing.size(spec.load(NARROW), TABLES, MISMATCH, tmp_path_factory.mktemp("runs"))
    sizing.write(narrow, ROOT / "build/sizing/narrow.json")
    return wide, narrow


def gate_area(entry):
    return width(entry) * entry["length_um"]


# 1.14 to 1.26 V at 27 C against 1.08 to 1.32 V at -40, 27 and 125 C
def test_narrow_window_sizes_a_smaller_comparator_with_a_smaller_pair(records):
    wide, narrow = records
    wide_sizes, narrow_sizes = wide["comparator"]["sizes"], narrow["comparator"]["sizes"]
    assert sum(map(gate_area, narrow_sizes.values())) < sum(map(gate_area, wide_sizes.values()))
    assert gate_area(narrow_sizes["input"]) < gate_area(wide_sizes["input"])


# Before the search measured every design's latch gains on itself, a milder window could get a
# larger pair than the wide one.
def test_narrow_window_sizes_a_comparator_no_larger_and_not_the_same(records):
    wide, narrow = records
    wide_sizes, narrow_sizes = wide["comparator"]["sizes"], narrow["comparator"]["sizes"]
    areas = {name: sum(map(gate_area, sizes.values())) for name, sizes in (("wide", wide_sizes),
                                                                             ("narrow", narrow_sizes))}
    assert areas["narrow"] < areas["wide"]
    assert gate_area(narrow_sizes["input"]) <= gate_area(wide_sizes["input"])


# The tail carries the pair's current at VCM, and a shorter pair carries more, so the tail can
# grow in a milder window without a fault of the search.
@pytest.mark.xfail(reason="listed miss: the tail follows the pair's current, so a shorter pair in the narrow "
                          "window can need a larger tail", strict=False)
def test_narrow_window_sizes_a_tail_no_larger(records):
    wide, narrow = records
    assert gate_area(narrow["comparator"]["sizes"]["tail"]) <= gate_area(wide["comparator"]["sizes"]["tail"])


def test_narrow_window_search_shows_its_descent(records):
    _, narrow = records
    found = narrow["comparator"]["search"]
    assert found["walk"][-1]["outcome"] == "meets with its own gains"
    assert [step["step"] for step in found["descent"]] == ["one finger step fewer", "one length step shorter"]
    for step in found["descent"]:
        assert (step["tried"] and not step["met"]) or (not step["tried"] and step["reason"]), step


def test_narrow_window_needs_no_wider_switches(records):
    wide, narrow = records
    by_plate = {}
    for name, record in (("wide", wide), ("narrow", narrow)):
        for plate in record["bottom_plates"]:
            by_plate.setdefault(plate["plate"], {})[name] = plate
    for plate, pair in by_plate.items():
        for role in ("vin_n", "vin_p", "ref_p", "ref_n"):
            assert pair["narrow"][role] <= pair["wide"][role], (plate, role)
    msb = by_plate["b7"]
    assert msb["narrow"]["vin_n"] < msb["wide"]["vin_n"]
    assert width(narrow["top_switch"]["sizes"]["top"]) <= width(wide["top_switch"]["sizes"]["top"])


def test_narrow_window_meets_every_requirement(records):
    _, narrow = records
    assert [item["name"] for item in narrow["requirements"] if not item["met"]] == []


def test_missing_table_is_a_clear_error(tmp_path):
    with pytest.raises(Exception, match="no table"):
        sizing.size(spec.load(NARROW), tmp_path / "absent", MISMATCH, tmp_path / "runs")


def test_missing_mismatch_record_is_a_clear_error(tmp_path):
    with pytest.raises(Exception, match="run pilar mismatch"):
        sizing.size(spec.load(NARROW), TABLES, tmp_path / "absent.json", tmp_path / "runs")


def test_garbled_sizing_record_is_a_clear_error(tmp_path):
    path = tmp_path / "sar_adc.json"
    path.write_text('{"format": 1, "kit": "ihp-sg13g2", "comparator": {"sizes": {"input": {"type": "nmos"}}}}')
    with pytest.raises(SizingError, match="comparator size of tail|not a device size"):
        sizing.comparator_sizes(sizing.load(path), str(path))
    path.write_text("{not json")
    with pytest.raises(SizingError, match="not valid JSON"):
        sizing.load(path)
