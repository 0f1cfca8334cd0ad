# ==============================================================================
# stamp.py
# Figure caption, specification limits and saving
# ==============================================================================

import re
import subprocess
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from taigate.errors import MeasurementError

ROOT     = Path(__file__).resolve().parents[1]
LIMITS   = ROOT / "signoff" / "taigate.limits.toml"
PROJECT  = ROOT / "signoff" / "taigate.toml"
DPI      = 100
VERSION  = re.compile(r"^signoff (\S+)$")
COMMIT   = re.compile(r"^[0-9a-f]{4,40}$")
TIMEOUT  = 30


# ------------------------------------------------------------------------------
# Commit and sign-off version
# ------------------------------------------------------------------------------

def ask(command, cwd):
    """Standard output of a command, which must exist and exit 0."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (FileNotFoundError, PermissionError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"cannot run '{' '.join(command)}': {error}") from None
    if result.returncode != 0:
        raise MeasurementError(f"'{' '.join(command)}' exited with {result.returncode}: "
                               f"{result.stderr.strip()[:200]}")
    return result.stdout


def commit(root=ROOT):
    """Short commit of the work tree, with '+changes' when tracked files differ from it.

    The documents under doc/, the figures among them, are left out: they
    do not change what a run gives, and each figure drawn would otherwise
    mark the next.
    """
    short = ask(["git", "rev-parse", "--short", "HEAD"], root).strip()
    if not COMMIT.match(short):
        raise MeasurementError(f"git rev-parse printed {short!r}, not a commit")
    changed = ask(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                   ":(exclude)doc"], root).strip()
    return short + "+changes" if changed else short


def signoff_version(root=ROOT):
    """The version that 'signoff --version' prints, such as '1.6c'."""
    printed = ask(["signoff", "--version"], root).strip()
    match = VERSION.match(printed)
    if not match:
        raise MeasurementError(f"signoff --version printed {printed!r}, not 'signoff VERSION'")
    return match[1]


def caption(kind, folder, root=ROOT):
    """(caption line, PNG metadata) naming the commit, the sign-off version and the run."""
    revision = commit(root)
    version = signoff_version(root)
    text = f"taigate {revision}, signoff {version}, {kind}, runs in {folder}"
    metadata = {
        "Software": "taigate.plots",
        "Source":   f"{kind}, run folder {folder}",
        "Commit":   revision,
        "Signoff":  version,
        "Netlist":  kind,
    }
    return text, metadata


# ------------------------------------------------------------------------------
# Specification limits
# ------------------------------------------------------------------------------

def spec_limit(name, bound, path=LIMITS):
    """The min or max of the [[spec]] row called name."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None

    found = [row for row in table.get("spec", []) if row.get("name") == name]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} [[spec]] rows called {name!r}, not one")
    value = found[0].get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{path}: row {name!r} has no {bound} number")
    return float(value)


# ------------------------------------------------------------------------------
# Saving
# ------------------------------------------------------------------------------

def save(figure, axes, output, folder, kind):
    """Grid the axes, write the caption line and save the PNG with its metadata.

    The caption is asked for before anything is written, so a failed git or
    signoff leaves no figure behind.
    """
    try:
        text, metadata = caption(kind, folder)
        for each in axes:
            each.grid(True, linewidth=0.3)
        figure.tight_layout(rect=(0, 0.045, 1, 1))
        figure.text(0.005, 0.008, text, fontsize=6.5, color="0.35")
        figure.savefig(output, dpi=DPI, metadata=metadata)
    finally:
        plt.close(figure)
