# ==============================================================================
# plots.py
# Datasheet curves from a testbench run folder
# ==============================================================================
"""Write the S-parameter figure of one rf run.

    python3 -m taigate.plots RUN_FOLDER OUTPUT.png

RUN_FOLDER is the folder of one rf testbench run, which holds the
Touchstone files corner_band_0.s2p to corner_band_7.s2p and command.log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from taigate.errors import MeasurementError
from taigate.rf import db20
from taigate.touchstone import read_touchstone

CODES = range(8)
BAND  = (2.40, 2.48)


def chosen_code(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log} does not exist")
    found = re.findall(r"(?m)^code = (\d+)$", log.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{log}: expected one 'code = N' line")
    return int(found[0])


def plot(folder, output):
    folder = Path(folder)
    code = chosen_code(folder)
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for each in CODES:
        network = read_touchstone(folder / f"corner_band_{each}.s2p")
        ghz = network.f / 1e9
        width = 2.2 if each == code else 0.8
        gain.plot(ghz, db20(network.s[:, 1, 0]), linewidth=width, label=f"code {each}")
        if each == code:
            match.plot(ghz, db20(network.s[:, 0, 0]), label="S11")
            match.plot(ghz, db20(network.s[:, 1, 1]), label="S22")
            match.plot(ghz, db20(network.s[:, 0, 1]), label="S12")
    for axes in (gain, match):
        axes.axvspan(*BAND, color="0.9")
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, linewidth=0.3)
    gain.set_ylabel("S21 (dB)")
    gain.set_title("S21, all trim codes")
    gain.legend(fontsize=7, ncol=2)
    match.set_ylabel("dB")
    match.set_title(f"code {code}")
    match.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plot(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
