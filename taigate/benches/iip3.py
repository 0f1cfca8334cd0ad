# ==============================================================================
# iip3.py
# Two-tone third-order intercept on the transistors
# ==============================================================================

from taigate.benches import fixture
from taigate.iip3 import fit_intercept, tone_amplitudes
from taigate.spicedata import read_real

TONES      = (2.435e9, 2.445e9)
PRODUCTS   = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
LEVELS_DBM = (-41.0, -37.0, -33.0, -29.0)
SETTLE     = 40e-9
WINDOW     = 200e-9
STEP       = 5e-12


def main():
    env = fixture.environment()
    code, _ = fixture.trim(env)

    # Both tones start at zero phase together, so every run sees the same
    # envelope; the window holds 487, 489, 485 and 491 whole cycles.
    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd),
        f"vtone1 source mid dc 0 sin(0 1m {TONES[0]:g})",
        f"vtone2 mid 0 dc 0 sin(0 1m {TONES[1]:g})",
        f"rsrc  source rfin {fixture.PORT_OHM:g}",
        f"rload rfout 0 {fixture.PORT_OHM:g}",
        ".option reltol=1e-4"])
    control = []
    for index, level in enumerate(LEVELS_DBM):
        amplitude = fixture.available_amplitude(level)
        control += [f"alter vtone1 sin = [ 0 {amplitude:.6g} {TONES[0]:g} ]",
                    f"alter vtone2 sin = [ 0 {amplitude:.6g} {TONES[1]:g} ]",
                    f"tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE:g} {STEP:g}",
                    "linearize v(rfout)",
                    f"wrdata iip3_level{index}.txt v(rfout)"]
    fixture.run(env, "iip3", fixture.deck(env, "Taigate two-tone intercept", env.header, body,
                                          "\n".join(control)))

    samples = int(round(WINDOW / STEP)) + 1
    fundamental, im3 = [], []
    for index, level in enumerate(LEVELS_DBM):
        time, (output,) = read_real(env.folder / f"iip3_level{index}.txt", 1)
        keep = time >= SETTLE - STEP / 2
        time, output = time[keep][:samples], output[keep][:samples]
        if time.size != samples:
            raise fixture.SimulationError(f"level {level} dBm: {time.size} of {samples} samples")
        amplitudes = tone_amplitudes(time, output, TONES + PRODUCTS)
        fundamental.append(fixture.output_dbm(min(amplitudes[:2])))
        im3.append(fixture.output_dbm(max(amplitudes[2:])))
        print(f"level{index}_pin_dbm = {level:.1f}")
        print(f"level{index}_fund_dbm = {fundamental[-1]:.3f}")
        print(f"level{index}_im3_dbm = {im3[-1]:.3f}")

    result = fit_intercept(LEVELS_DBM, fundamental, im3)
    print(f"code = {code}")
    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"oip3_dbm = {result.oip3_dbm:.3f}")
    print(f"fund_slope = {result.fundamental_slope:.3f}")
    print(f"im3_slope = {result.im3_slope:.3f}")
