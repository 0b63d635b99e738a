"""Batch ngspice runs on the kit's models, one thread and one folder a run."""
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


# An operating point that only the transient fallback reached can hold wrong currents.
UNCONVERGED = re.compile(r"source stepping failed|transient op|no convergence|timestep too small|singular matrix",
                         re.IGNORECASE)


ERROR = re.compile(r"\berror\b", re.IGNORECASE)

# Run statistics by name, as ngspice's rusage and inventory commands print them.
STATISTICS = {
    "psp": r"PSP103VA:\s*(\d+)",
    "equations": r"Circuit Equations\s*=\s*(\d+)",
    "iterations": r"Transient iterations\s*=\s*(\d+)",
    "accepted": r"Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"Rejected timepoints\s*=\s*(\d+)",
    "analysis_s": r"Transient analysis time\s*=\s*([\d.]+)",
}


class NgspiceError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit=KIT):
    """The kit's folder under PDK_ROOT; any other kit name is refused."""
    if kit != KIT:
        raise NgspiceError(f"kit {kit!r} is not supported: PILAR sizes for {KIT} only")
    path = pdk_root() / kit
    if not path.is_dir():
        raise NgspiceError(f"{path}: the kit {kit} is not installed under PDK_ROOT")
    return path


def models_path(kit=KIT):
    return kit_path(kit) / "libs.tech/ngspice/models"


def spiceinit(kit=KIT):
    path = kit_path(kit) / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise NgspiceError(f"{path}: the kit's .spiceinit is missing")
    return path


def version():
    try:
        done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    for line in done.stdout.splitlines():
        match = re.search(r"ngspice-(\S+)", line)
        if match:
            return match.group(1)
    raise NgspiceError(f"ngspice --version printed no version: {done.stdout.strip()[:200]!r}")


def start(deck, folder, name="run"):
    """Writes the deck into its own folder and starts ngspice in batch mode on it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's .spiceinit loads the PSP models and points sourcepath at the model files. It is
    # copied under another name and renamed, so that a run starting in the same folder reads the
    # old file or the new one whole, never one cut short by the copy.
    partial = folder / f".spiceinit.{name}"
    shutil.copy(spiceinit(), partial)
    os.replace(partial, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    log = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
            stdout=log, stderr=subprocess.STDOUT, text=True,
        )
    except FileNotFoundError:
        log.close()
        raise NgspiceError("ngspice is not on PATH") from None
    process.log_file = log
    process.log_path = folder / f"{name}.log"
    return process


def check(output, log_path):
    """Refuses a log with an error or an operating point that did not converge."""
    for line in output.splitlines():
        if ERROR.search(line):
            raise NgspiceError(f"{log_path}: {line.strip()}")
        if UNCONVERGED.search(line):
            raise NgspiceError(f"{log_path}: did not converge ({line.strip()})")
    return output


def finish(process):
    """Waits for a run from start() and returns its log; a failed run raises with the log's path."""
    process.wait()
    process.log_file.close()
    output = process.log_path.read_text()
    if process.returncode != 0:
        # The log's first error line names the cause where a bare exit code does not.
        cause = next((line.strip() for line in output.splitlines() if ERROR.search(line)), "")
        raise NgspiceError(f"{process.log_path}: ngspice exit {process.returncode}" + (f" ({cause})" if cause else ""))
    return check(output, process.log_path)


def run(deck, folder, name="run"):
    return finish(start(deck, folder, name))
