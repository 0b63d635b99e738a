"""The batch runner: the kit's .spiceinit in a shared folder, and what a failed run reports."""
import shutil
import types
from concurrent.futures import ThreadPoolExecutor

import pytest

from pilar import ngspice

# One NMOS operating point: it needs the kit's model library, which only the .spiceinit's
# sourcepath finds, and the PSP model, which only the .spiceinit loads.
DECK = """* one operating point on the kit's models
.lib cornerMOSlv.lib mos_tt
vg g 0 0.6
vd d 0 0.6
xn d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
print i(vd)
.endc
.end
"""


def test_a_start_in_a_shared_folder_never_shows_a_cut_spiceinit(tmp_path, monkeypatch):
    # The copy stops half-way and looks at the .spiceinit that a run starting then would read.
    ngspice.finish(ngspice.start(DECK, tmp_path, "first"))
    whole = ngspice.spiceinit().read_text()
    seen = []

    def halting_copy(source, target):
        text = open(source).read()
        with open(target, "w") as out:
            out.write(text[:len(text) // 2])
            out.flush()
            seen.append((tmp_path / ".spiceinit").read_text())
            out.write(text[len(text) // 2:])

    monkeypatch.setattr(shutil, "copy", halting_copy)
    ngspice.finish(ngspice.start(DECK, tmp_path, "second"))
    assert seen == [whole]
    assert (tmp_path / ".spiceinit").read_text() == whole
    assert sorted(path.name for path in tmp_path.glob(".spiceinit*")) == [".spiceinit"]


def test_runs_started_together_in_one_folder_all_pass(tmp_path):
    # Before the copy was renamed into place, 2 runs of 64 failed to find the model library here.
    def one(index):
        return ngspice.run(DECK, tmp_path, f"run{index}")

    with ThreadPoolExecutor(8) as pool:
        outputs = list(pool.map(one, range(32)))
    assert all("i(vd)" in output for output in outputs)


def test_failed_run_names_the_first_error_line_of_its_log(tmp_path):
    deck = DECK.replace("cornerMOSlv.lib", "nofile.lib")
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.run(deck, tmp_path, "missing")
    message = str(caught.value)
    assert message.startswith(f"{tmp_path / 'missing.log'}: ngspice exit 1 (")
    assert "nofile.lib" in message


def test_failed_run_without_an_error_line_gives_the_exit_code_alone(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * nothing\n")
    process = types.SimpleNamespace(wait=lambda: None, log_file=open(log, "a"), log_path=log, returncode=3)
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.finish(process)
    assert str(caught.value) == f"{log}: ngspice exit 3"


def test_run_that_exits_cleanly_with_an_error_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: unknown subckt: xq\n")
    process = types.SimpleNamespace(wait=lambda: None, log_file=open(log, "a"), log_path=log, returncode=0)
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        ngspice.finish(process)
