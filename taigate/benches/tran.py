# ==============================================================================
# tran.py
# Supply ramp, bias settling and 2.44 GHz gain in the time domain
# ==============================================================================

import numpy as np

from taigate.benches import fixture
from taigate.iip3 import tone_amplitudes
from taigate.spicedata import read_real

TONE_HZ      = 2.44e9
TONE_VOLTS   = 2e-3
RAMP         = 100e-9
TONE_START   = 1.2e-6
IDLE_WINDOW  = (1.1e-6, 1.2e-6)
EARLY_WINDOW = (1.0e-6, 1.1e-6)
SETTLE       = 20e-9
CYCLES       = 61
STEP         = 1e-11


def main():
    env = fixture.environment()
    code, _ = fixture.trim(env)

    # The gate bypasses charge through 20 kohm and settle with a time
    # constant near 110 ns at slow_cold, so the idle current is taken
    # after 1 us.
    window = CYCLES / TONE_HZ
    start = TONE_START + SETTLE
    stop = start + window

    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd, ramp=RAMP),
        f"vsrc  source 0 dc 0 sin(0 {TONE_VOLTS:g} {TONE_HZ:g} {TONE_START:g})",
        "rsrc  source rfin 50",
        "rload rfout 0 50"])
    control = [
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        # every source the part draws from: the board supply, which also
        # feeds the reference, EN and the trim pins
        "let drawn = i(vdd) + i(ven) + i(vtrim0) + i(vtrim1) + i(vtrim2)",
        f"meas tran idle avg drawn from={IDLE_WINDOW[0]:g} to={IDLE_WINDOW[1]:g}",
        f"meas tran early avg drawn from={EARLY_WINDOW[0]:g} to={EARLY_WINDOW[1]:g}",
        f"meas tran enable avg i(ven) from={IDLE_WINDOW[0]:g} to={IDLE_WINDOW[1]:g}",
        "print idle early enable",
        "linearize v(rfout)",
        "wrdata tran_out.txt v(rfout)"]
    log = fixture.run(env, "tran", fixture.deck(env, "Taigate supply ramp and tone", env.header, body,
                                                "\n".join(control)))

    idle = fixture.printed(log, "idle")
    early = fixture.printed(log, "early")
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
    print(f"enable_ua = {-fixture.printed(log, 'enable') * 1e6:.2f}")
    print(f"tone_out_mv = {amplitude * 1e3:.4f}")
    print(f"idle_drift_pct = {100 * (idle - early) / idle:.3f}")
