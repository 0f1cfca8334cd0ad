# ==============================================================================
# stress.py
# Largest terminal voltages at the maximum input level
# ==============================================================================

from taigate.benches import fixture
from taigate.iip3 import tone_amplitudes
from taigate.spicedata import read_real

TONE_HZ    = 2.44e9
LEVEL_DBM  = -20.0
STOP       = 200e-9
STEP       = 4e-12
CYCLES     = 61
PAIRS      = (("dg", 0, 1), ("ds", 0, 2), ("gs", 1, 2), ("gb", 1, 3), ("db", 0, 3), ("sb", 2, 3))
DEVICE     = ("dg", "ds", "gs", "gb")
JUNCTION   = ("db", "sb")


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

    # The run starts from the operating point, so the tone's first cycles
    # and the bias shift that rectification brings are both inside it.
    control = [f"tran {STEP:g} {STOP:g} 0 {STEP:g}"]
    for index, (_, nodes) in enumerate(groups.values()):
        for pair, first, second in PAIRS:
            difference = f"{voltage(nodes[first])} - {voltage(nodes[second])}"
            control.append(f"let {pair}{index} = vecmax(abs({difference}))")
            control.append(f"print {pair}{index}")
    control += ["linearize v(rfout)", "wrdata stress_out.txt v(rfout)"]
    log = fixture.run(env, "stress", fixture.deck(env, "Taigate terminal voltages at the input limit",
                                                  env.header, body, "\n".join(control)))

    # output tone over the last whole cycles
    time, (output,) = read_real(env.folder / "stress_out.txt", 1)
    samples = int(round(CYCLES / TONE_HZ / STEP)) + 1
    if time.size < samples:
        raise fixture.SimulationError(f"transient ended early: {time.size} of {samples} samples")
    amplitude = tone_amplitudes(time[-samples:], output[-samples:], [TONE_HZ])[0]
    output_dbm = fixture.output_dbm(amplitude)

    print(f"code = {code}")
    print(f"level_dbm = {LEVEL_DBM:.1f}")
    print(f"output_dbm = {output_dbm:.3f}")
    print(f"gain_db = {output_dbm - LEVEL_DBM:.3f}")
    worst = {pair: 0.0 for pair, _, _ in PAIRS}
    for index, name in enumerate(groups):
        for pair, _, _ in PAIRS:
            value = fixture.printed(log, f"{pair}{index}")
            worst[pair] = max(worst[pair], value)
            print(f"{name}_{pair}_v = {value:.3f}")
    for pair, value in worst.items():
        print(f"max_{pair}_v = {value:.3f}")
    print(f"max_device_v = {max(worst[pair] for pair in DEVICE):.3f}")
    print(f"max_junction_v = {max(worst[pair] for pair in JUNCTION):.3f}")
