# ==============================================================================
# stress.py
# Terminal voltages and compression against input level
# ==============================================================================

import numpy as np

from taigate.benches import fixture
from taigate.iip3 import tone_amplitudes
from taigate.spicedata import read_real

TONE_HZ    = 2.44e9
LEVEL_DBM  = -20.0
SWEEP_DBM  = (-35.0, -20.0, -17.5, -15.0, -12.5, -10.0, -5.0)
STOP       = 120e-9
STEP       = 5e-12
CYCLES     = 61
RATING_V   = 1.98
PAIRS      = (("dg", 0, 1), ("ds", 0, 2), ("gs", 1, 2), ("gb", 1, 3), ("db", 0, 3), ("sb", 2, 3))
DEVICE     = ("dg", "ds", "gs", "gb")
JUNCTION   = ("db", "sb")


def crossing(levels, values, limit):
    """Lowest level at which values first exceed limit, by linear interpolation.

    Returns None when no value exceeds it. The first level must be below the
    limit, or the sweep did not start low enough.
    """
    levels, values = np.asarray(levels, float), np.asarray(values, float)
    if levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise fixture.SimulationError("the levels must rise, at least two of them")
    above = np.flatnonzero(values > limit)
    if above.size == 0:
        return None
    first = above[0]
    if first == 0:
        raise fixture.SimulationError(f"the lowest level {levels[0]:g} already exceeds {limit:g}")
    low, high = levels[first - 1], levels[first]
    share = (limit - values[first - 1]) / (values[first] - values[first - 1])
    return float(low + share * (high - low))


def main():
    env = fixture.environment()
    code, _ = fixture.trim(env)
    groups = fixture.device_groups(fixture.amplifier(env))

    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd),
        f"vsrc  source 0 dc 0 sin(0 {fixture.available_amplitude(LEVEL_DBM):.6g} {TONE_HZ:g})",
        f"rsrc  source rfin {fixture.PORT_OHM:g}",
        f"rload rfout 0 {fixture.PORT_OHM:g}"])

    def voltage(node):
        return "0" if node == "0" else f"v({node})"

    # Each run starts from the operating point, so the tone's first cycles
    # and the bias shift that rectification brings are both inside it. A
    # reset before each alter keeps the second transient from stalling.
    control = []
    for level_index, level in enumerate(SWEEP_DBM):
        control += ["reset"] if level_index else []
        control += [f"alter vsrc sin = [ 0 {fixture.available_amplitude(level):.6g} {TONE_HZ:g} ]",
                    f"tran {STEP:g} {STOP:g} 0 {STEP:g}"]
        for index, (_, nodes) in enumerate(groups.values()):
            for pair, first, second in PAIRS:
                name = f"{pair}{index}_{level_index}"
                difference = f"{voltage(nodes[first])} - {voltage(nodes[second])}"
                control += [f"let {name} = vecmax(abs({difference}))", f"print {name}"]
        control += ["linearize v(rfout)", f"wrdata stress_out_{level_index}.txt v(rfout)"]
    log = fixture.run(env, "stress", fixture.deck(env, "Taigate terminal voltages against input level",
                                                  env.header, body, "\n".join(control)))

    # output tone over the last whole cycles
    samples = int(round(CYCLES / TONE_HZ / STEP)) + 1
    gains, largest = [], []
    for level_index, level in enumerate(SWEEP_DBM):
        time, (output,) = read_real(env.folder / f"stress_out_{level_index}.txt", 1)
        if time.size < samples:
            raise fixture.SimulationError(f"transient ended early: {time.size} of {samples} samples")
        amplitude = tone_amplitudes(time[-samples:], output[-samples:], [TONE_HZ])[0]
        gains.append(fixture.output_dbm(amplitude) - level)
        worst = {pair: max(fixture.printed(log, f"{pair}{index}_{level_index}")
                           for index in range(len(groups))) for pair, _, _ in PAIRS}
        largest.append(max(worst[pair] for pair in DEVICE))
        print(f"level{level_index}_pin_dbm = {level:.1f}")
        print(f"level{level_index}_gain_db = {gains[-1]:.3f}")
        print(f"level{level_index}_max_device_v = {largest[-1]:.3f}")

        # the rated level in full
        if level == LEVEL_DBM:
            print(f"code = {code}")
            print(f"level_dbm = {LEVEL_DBM:.1f}")
            print(f"output_dbm = {fixture.output_dbm(amplitude):.3f}")
            print(f"gain_db = {gains[-1]:.3f}")
            for index, name in enumerate(groups):
                for pair, _, _ in PAIRS:
                    print(f"{name}_{pair}_v = {fixture.printed(log, f'{pair}{index}_{level_index}'):.3f}")
            for pair, value in worst.items():
                print(f"max_{pair}_v = {value:.3f}")
            print(f"max_device_v = {max(worst[pair] for pair in DEVICE):.3f}")
            print(f"max_junction_v = {max(worst[pair] for pair in JUNCTION):.3f}")

    # compression and rating
    # The small-signal gain is the lowest level's, where the tone is 15 dB
    # under the rated level.
    p1db = crossing(SWEEP_DBM, [gains[0] - gain for gain in gains], 1.0)
    rating = crossing(SWEEP_DBM, largest, RATING_V)
    if p1db is None:
        raise fixture.SimulationError(f"the gain does not fall 1 dB up to {SWEEP_DBM[-1]:g} dBm")
    print(f"small_signal_gain_db = {gains[0]:.3f}")
    print(f"input_p1db_dbm = {p1db:.2f}")
    print(f"rating_reached = {int(rating is not None)}")
    print(f"rating_level_dbm = {rating if rating is not None else SWEEP_DBM[-1]:.2f}")
