# ==============================================================================
# tran.py
# Supply ramp, bias settling and 2.44 GHz gain in the time domain
# ==============================================================================

import numpy as np

from taigate.benches import fixture
from taigate.iip3 import tone_amplitudes
from taigate.spicedata import read_real

TONE_HZ     = 2.44e9
TONE_VOLTS  = 2e-3
RAMP        = 100e-9
TONE_START  = 700e-9
IDLE_WINDOW = (600e-9, 700e-9)
SETTLE      = 20e-9
CYCLES      = 61
STEP        = 1e-11


def main():
    env = fixture.environment()
    code, _ = fixture.trim(env)

    window = CYCLES / TONE_HZ
    start = TONE_START + SETTLE
    stop = start + window

    # The reference ramps with the supply, as a bench reference would.
    ramp = f"pwl(0 0 {RAMP:g} {{vdd}})"
    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd, supply=ramp).replace(
            "iref  vdd   iref 50u", f"iref  vdd   iref pwl(0 0 {RAMP:g} 50u)"),
        f"vsrc  source 0 dc 0 sin(0 {TONE_VOLTS:g} {TONE_HZ:g} {TONE_START:g})",
        "rsrc  source rfin 50",
        "rload rfout 0 50"])
    control = [
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        f"meas tran idle avg i(vdd) from={IDLE_WINDOW[0]:g} to={IDLE_WINDOW[1]:g}",
        "print idle",
        f"cut_out = 0",
        f"linearize v(rfout)",
        "wrdata tran_out.txt v(rfout)"]
    control = [line for line in control if not line.startswith("cut_out")]
    log = fixture.run(env, "tran", fixture.deck("Taigate supply ramp and tone", env.header, body,
                                                "\n".join(control)))

    idle = fixture.printed(log, "idle")
    time, (output,) = read_real(env.folder / "tran_out.txt", 1)
    keep = time >= start - STEP / 2
    time, output = time[keep], output[keep]
    samples = int(round(window / STEP)) + 1
    if time.size < samples:
        raise fixture.SimulationError(f"transient ended early: {time.size} of {samples} samples")
    time, output = time[:samples], output[:samples]
    amplitude = tone_amplitudes(time, output, [TONE_HZ])[0]

    print(f"code = {code}")
    print(f"gain_db = {20 * np.log10(2 * amplitude / TONE_VOLTS):.3f}")
    print(f"power_mw = {-idle * env.vdd * 1e3:.3f}")
    print(f"tone_out_mv = {amplitude * 1e3:.4f}")
