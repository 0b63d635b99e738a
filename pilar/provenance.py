"""The commit that a generated report comes from."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commit(root=ROOT):
    """The short hash of HEAD, with -dirty when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True)
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return head.stdout.strip() + ("-dirty" if status.stdout.strip() else "")
