import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
import core_cost  # noqa: E402
import core_levers  # noqa: E402

DECK = (ROOT / "benches/core.sp").read_text()


# DECK VARIANTS
def test_mirror_puts_the_replica_behind_nine_switch_cells():
    text = core_levers.variant_deck(DECK, "mirror")
    assert core_levers.REPLICA not in text
    assert "xreplica vxr rb7 rb6 rb5 rb4 rb3 rb2 rb1 rb0 rbt vss cdac" in text
    assert sum(line.startswith("xrsw") for line in text.splitlines()) == 9


def test_slow_changes_the_three_clock_sources_and_nothing_else():
    text = core_levers.variant_deck(DECK, "slow")
    assert text.count("{first1+period/2} 2n {edge}") == 1 and text.count(" 2n {edge} {period/2-2n}") == 3
    assert core_levers.REPLICA in text
    assert core_levers.variant_deck(DECK, "design") == DECK


def test_deck_without_a_replica_or_its_clocks_fails():
    with pytest.raises(core_levers.StudyError, match="replica"):
        core_levers.variant_deck(DECK.replace(core_levers.REPLICA, ""), "mirror")
    with pytest.raises(core_levers.StudyError, match="clock sources"):
        core_levers.variant_deck(DECK.replace("{period} 8)", "{period} 7)", 1), "slow")


def test_case_parameters_come_again_before_the_end():
    text = core_levers.run_deck(DECK, "ss_cold_low", {"in1": 1, "in2": 0.26})
    lines = text.splitlines()
    end = lines.index(".end")
    assert lines[end - 2:end] == [".param in1=1", ".param in2=0.26"]
    assert ".temp -40" in lines and ".param vdd=1.08" in lines


# RESET DEVICES
def test_reset_adds_two_devices_to_the_comparator_only(tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "comparator.spice").write_text(
        ".subckt comparator VDD VSS CLK INP INN OUTP OUTN\nX4 tail INP dip VSS sg13_lv_nmos w=2u l=1.4u\n.ends\n")
    (netlists / "other.spice").write_text(".subckt other A B\nC1 A B 1f\n.ends\n")
    monkeypatch.setattr(core_levers, "NETLISTS", netlists)
    text = core_levers.cells("reset")
    comparator = text[:text.index(".subckt other")]
    assert all(line in comparator for line in core_levers.RESET)
    assert text.count("Xreset_") == 2
    assert core_levers.cells("design").count("Xreset_") == 0


def test_reset_without_the_pair_drain_or_without_netlists_fails(tmp_path, monkeypatch):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    monkeypatch.setattr(core_levers, "NETLISTS", netlists)
    with pytest.raises(core_levers.StudyError, match="no extracted netlists"):
        core_levers.cells("design")
    (netlists / "comparator.spice").write_text(".subckt comparator VDD VSS CLK\nX4 a b c VSS sg13_lv_nmos\n.ends\n")
    with pytest.raises(core_levers.StudyError, match="dip"):
        core_levers.cells("reset")


# RUN ACCEPTANCE
def test_singular_start_that_gmin_stepping_resolves_is_accepted(tmp_path):
    log = "Warning: singular matrix:  check node xvcm.n1\nNote: Dynamic gmin stepping completed\n"
    core_levers.accept(0, log, tmp_path / "run.log")


@pytest.mark.parametrize("returncode, log, words", [
    (0, "Warning: singular matrix:  check node xvcm.n1\n", "did not converge"),
    (0, "Note: Dynamic gmin stepping completed\nError: timestep too small\n", "Error"),
    (0, "Note: Dynamic gmin stepping completed\ndoAnalyses: TRAN:  Timestep too small\n", "did not converge"),
    (1, "", "exit 1"),
])
def test_other_failures_stop_the_study(tmp_path, returncode, log, words):
    with pytest.raises(core_levers.StudyError, match=words):
        core_levers.accept(returncode, log, tmp_path / "run.log")


# COST STUDY
def test_settings_replace_the_options_and_the_transient_once():
    text = core_cost.deck("fast", "core")
    assert ".option reltol=1e-4 vntol=1e-8\n.option klu" in text
    assert "tran 50p $&finish 0 10n\nrusage all\ninventory" in text
    assert core_cost.OPTIONS not in text
    assert "sg13g2_inv_1" not in text


def test_loads_add_their_cells_before_the_control_section():
    text = core_cost.deck("reference", "inverters")
    assert text.count("sg13g2_inv_1") == core_cost.INVERTERS
    assert text.index("xinv0 ") < text.index(".control")
    logic = core_cost.deck("reference", "logic")
    assert logic.count("sg13g2_dfrbp_1") == core_cost.REGISTERS
    assert logic.count("sg13g2_nand2_1") == core_cost.GATES
    assert logic.count("sg13g2_buf_4") == core_cost.BUFFERS


def test_deck_whose_options_changed_fails(monkeypatch, tmp_path):
    changed = tmp_path / "core.sp"
    changed.write_text(DECK.replace(core_cost.OPTIONS, ".option reltol=1e-6"))
    monkeypatch.setattr(core_levers, "DECK", changed)
    with pytest.raises(core_cost.StudyError, match="exactly once"):
        core_cost.deck("fast", "core")


def test_statistics_read_and_missing_statistic_fails(tmp_path):
    log = ("Transient iterations = 21782\nCircuit Equations = 1325\nAccepted timepoints = 6269\n"
           "Rejected timepoints = 846\nTransient analysis time = 20.5846\nPSP103VA: 193\n")
    found = core_cost.statistics(log, tmp_path)
    assert found == {"iterations": 21782, "accepted": 6269, "rejected": 846, "equations": 1325, "psp": 193,
                     "analysis_s": 20.5846}
    with pytest.raises(core_cost.StudyError, match="psp"):
        core_cost.statistics(log.replace("PSP103VA: 193\n", ""), tmp_path)


@pytest.mark.parametrize("exit_code, log, reason", [
    ("1\n", "doAnalyses: TRAN:  Timestep too small; time = 9.8e-07, timestep = 1.25e-20: trouble\n", "aborted at 0.98 us"),
    ("2\n", "Circuit: * core\n", "ngspice exit 2"),
])
def test_reused_run_that_ngspice_stopped_gives_its_reason(tmp_path, exit_code, log, reason):
    folder = tmp_path / "fast_logic"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    (folder / "exit.txt").write_text(exit_code)
    settings, load, seconds, stats, found = core_cost.one(("fast", "logic"), tmp_path, reuse=True)
    assert (settings, load, seconds, stats) == ("fast", "logic", None, None)
    assert reason in found


def test_sweep_inputs_straddle_the_218_transition_with_their_expected_codes():
    cases = core_levers.sweep_cases()
    assert [case[1] for case in cases] == ["tt"] * len(core_levers.SWEEP_LSB)
    for name, _, params in cases:
        expected = core_levers.sweep_expected(name)
        assert expected == min(int(params["in2"] * 256 + 1e-9), 255)
        assert params["in1"] == 0.6
    assert [core_levers.sweep_expected(f"sweep_{offset:+g}") for offset in (-1.5, -1.0, -0.1, 0.1)] == [216, 217, 217, 218]
