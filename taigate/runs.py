# ==============================================================================
# runs.py
# Figures and conditions of testbench run folders
# ==============================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from taigate.errors import MeasurementError
from taigate.spicedata import _read_text

CORNERS   = ("tt", "slow_hot", "slow_cold", "fast_cold")
EXTRACTED = "* taigate_core, extracted by Magic"
SCHEMATIC = "* taigate_core"
ASSIGNED  = re.compile(r"^\s*(\w+)\s*=(.*)$")
# ngspice's .meas of an extreme prints where it lies: 'name = value at= where'
MEASURED_AT = re.compile(r"^(\S+)\s+at=\s*(\S+)$")


# ------------------------------------------------------------------------------
# Folders
# ------------------------------------------------------------------------------

def run_folder(bench_folder, corner):
    """The run folder of one corner below a testbench's folder."""
    folder = Path(bench_folder) / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    return folder


def corner_folders(bench_folder, corners=CORNERS):
    """{corner: run folder} of a testbench's folder, every corner required."""
    return {corner: run_folder(bench_folder, corner) for corner in corners}


def source(folder):
    """'extracted core' or 'schematic', as the run's cells.spice says."""
    path = Path(folder) / "cells.spice"
    lines = _read_text(path).splitlines()
    described = lines[1].strip() if len(lines) > 1 else ""
    if described == EXTRACTED:
        return "extracted core"
    if described == SCHEMATIC:
        return "schematic"
    raise MeasurementError(f"{path}:2: cannot tell schematic from extraction in {described!r}")


def common_source(folders):
    """The source shared by several run folders, which must all agree."""
    found = {source(folder) for folder in folders}
    if len(found) != 1:
        raise MeasurementError(f"the runs mix {' and '.join(sorted(found))}")
    return found.pop()


def conditions(folder, name="header.spice"):
    """(supply in V, temperature in C) from a header of the run, header.spice by default."""
    path = Path(folder) / name
    text = _read_text(path)
    temps = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise MeasurementError(f"{path}: expected one .temp and one .param vdd line")
    try:
        return float(supplies[0]), float(temps[0])
    except ValueError:
        raise MeasurementError(
            f"{path}: cannot parse .temp {temps[0]!r} or vdd {supplies[0]!r}") from None


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class RunLog:
    path: Path
    values: dict

    def value(self, name):
        if name not in self.values:
            raise MeasurementError(f"{self.path}: no line '{name} = value'")
        return self.values[name]

    def integer(self, name):
        value = self.value(name)
        if value != int(value):
            raise MeasurementError(f"{self.path}: {name} = {value:g} is not a whole number")
        return int(value)


def read_log(folder, name="command.log"):
    """Every 'name = number' line of a run's command.log, or of another log.

    ngspice's 'name = number at= number' gives name and name_at.
    A line that assigns something other than one finite number, or a name
    given twice, is refused with its line number.
    """
    path = Path(folder) / name
    values = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        match = ASSIGNED.match(line)
        if not match:
            continue
        name, text = match[1], match[2].strip()
        at = MEASURED_AT.match(text)
        pairs = [(name, at[1]), (f"{name}_at", at[2])] if at else [(name, text)]
        for name, text in pairs:
            try:
                value = float(text)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot parse line {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
            if name in values:
                raise MeasurementError(f"{path}:{number}: {name} is printed twice")
            values[name] = value
    return RunLog(path, values)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(program, usage, actions, argv):
    """Run actions[NAME](INPUT, OUTPUT) for argv NAME INPUT OUTPUT; returns the exit status."""
    if len(argv) != 3 or argv[0] not in actions:
        print(usage, file=sys.stderr)
        return 2
    try:
        actions[argv[0]](argv[1], argv[2])
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
