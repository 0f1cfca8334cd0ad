# ==============================================================================
# power.py
# Power-down current, bias levels and turn-on time
# ==============================================================================

import numpy as np

from taigate.benches import fixture
from taigate.settling import settling_time, tone_envelope
from taigate.spicedata import read_real

EDGE         = 2e-9
OFF_AT       = 50e-9
OFF_STOP     = 3e-6
OFF_WINDOW   = (2e-6, 3e-6)
OFF_EARLY    = (1e-6, 2e-6)
OFF_STEP     = 1e-9
OFF_CODE     = 7
ON_AT        = 50e-9
ON_STOP      = 1.4e-6
FINAL_WINDOW = 300e-9
TONE_HZ      = 2.44e9
TONE_VOLTS   = 2e-3
CYCLES       = 61
STEP         = 2e-11
TOLERANCE_DB = 1.0

# core nets that power-down must take to ground
CORE_NETS = {"bias_cg": "xdut.xcore.bias_cg", "bias_cs": "xdut.xcore.bias_cs",
             "mid": "xdut.xcore.mid", "iref": "xdut.diref"}
SOURCES   = {"vdd": "vdd", "trim0": "vtrim0", "trim1": "vtrim1", "trim2": "vtrim2"}


def bias_nets(kit):
    """Every bias net that power-down must take to ground, as {name: net}.

    TOP is the gate of the replica, the nfet whose gate sits on one channel
    terminal and whose other terminal is SOURCE. Each cascode gate is the
    gate of the nfet with a channel terminal on INTERSTAGE or TANK. Like
    fixture.switches(), the rule goes by connection, so it reads alike in
    schematic and extraction.
    """
    groups = fixture.device_groups(kit).values()

    def gate(name, rule):
        found = {nodes[1] for _, nodes in groups if rule(*nodes[:3])}
        if len(found) != 1:
            raise fixture.SimulationError(f"expected one {name} net, found {len(found)}")
        return found.pop()

    nets = {"top": gate("replica gate", lambda drain, gate, source:
                        {drain, source} == {gate, "xdut.source"})}
    for name, coil in (("cg_cascode_gate", "xdut.interstage"), ("cs_cascode_gate", "xdut.tank")):
        nets[name] = gate(name.replace("_", " "), lambda drain, gate, source, coil=coil:
                          coil in (drain, source))
    return {**nets, **CORE_NETS}


def edge(before, after, at):
    return f"pwl(0 {before} {at:g} {before} {at + EDGE:g} {after})"


def terminations(amplitude=0.0):
    return "\n".join([
        f"vsrc  source 0 dc 0 sin(0 {amplitude:g} {TONE_HZ:g})",
        f"rsrc  source rfin {fixture.PORT_OHM:g}",
        f"rload rfout 0 {fixture.PORT_OHM:g}"])


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

def power_down(env, nets):
    """Enter power-down from the on state and read the settled current and bias.

    Code 7 closes every switch, so a keeper left at a live MID would draw
    through each of them.
    """
    reference = f"{fixture.REFERENCE_AMPS:g}"
    body = "\n".join([
        fixture.supply_and_trim(OFF_CODE, env.vdd, enable=edge("{vdd}", 0, OFF_AT),
                                reference=edge(reference, 0, OFF_AT)),
        terminations()])
    control = [f"tran {OFF_STEP:g} {OFF_STOP:g} 0 {OFF_STEP:g}"]
    for name, source in [*SOURCES.items(), ("en", "ven")]:
        for window, (start, stop) in (("", OFF_WINDOW), ("_early", OFF_EARLY)):
            control.append(f"meas tran draw_{name}{window} avg i({source}) from={start:g} to={stop:g}")
    for name, net in nets.items():
        control.append(f"meas tran level_{name} avg v({net}) from={OFF_WINDOW[0]:g} to={OFF_WINDOW[1]:g}")
    names = [f"draw_{name}{window}" for name in [*SOURCES, "en"] for window in ("", "_early")]
    control.append("print " + " ".join(names + [f"level_{name}" for name in nets]))
    log = fixture.run(env, "power_down", fixture.deck(env, "Taigate power-down current", env.header,
                                                      body, "\n".join(control)))

    # Every source delivers a negative current, so the draw is its negative.
    shares = {name: -fixture.printed(log, f"draw_{name}") * 1e6 for name in SOURCES}
    early = sum(-fixture.printed(log, f"draw_{name}_early") * 1e6 for name in SOURCES)
    total = sum(shares.values())
    print(f"off_code = {OFF_CODE}")
    print(f"off_current_ua = {total:.4g}")
    for name, value in shares.items():
        print(f"off_{name}_ua = {value:.4g}")
    print(f"off_early_current_ua = {early:.4g}")
    print(f"off_en_ua = {-fixture.printed(log, 'draw_en') * 1e6:.4g}")
    levels = {name: fixture.printed(log, f"level_{name}") for name in nets}
    for name, value in levels.items():
        print(f"off_{name}_mv = {value * 1e3:.4g}")
    print(f"off_bias_max_mv = {max(abs(value) for value in levels.values()) * 1e3:.4g}")


# ------------------------------------------------------------------------------
# Static paths
# ------------------------------------------------------------------------------

def operating_point(env, groups, state, enable, reference):
    """Drain current of every nfet group and the source currents at code 7."""
    body = "\n".join([
        fixture.supply_and_trim(OFF_CODE, env.vdd, enable=enable, reference=reference),
        terminations()])
    control = ["op"]
    for index, (path, _) in enumerate(groups.values()):
        control += [f"let id{index} = {fixture.device_vector(path, 'id')}", f"print id{index}"]
    control += ["let mid = v(xdut.xcore.mid)", "print mid",
                "print " + " ".join(f"i({source})" for source in [*SOURCES.values(), "ven"])]
    log = fixture.run(env, f"{state}_point", fixture.deck(env, f"Taigate {state} operating point",
                                                          env.header, body, "\n".join(control)))

    draw = sum(-fixture.printed(log, f"i({source})") for source in SOURCES.values())
    print(f"{state}_point_current_ua = {draw * 1e6:.4g}")
    print(f"{state}_point_en_ua = {-fixture.printed(log, 'i(ven)') * 1e6:.4g}")
    print(f"{state}_point_mid_mv = {fixture.printed(log, 'mid') * 1e3:.4g}")
    for index, name in enumerate(groups):
        print(f"{state}_point_{name}_ua = {abs(fixture.printed(log, f'id{index}')) * 1e6:.4g}")


def static_paths(env, groups):
    """The on state and power-down, each as an operating point at code 7."""
    operating_point(env, groups, "on", None, None)
    operating_point(env, groups, "off", "0", "0")


# ------------------------------------------------------------------------------
# Turn-on
# ------------------------------------------------------------------------------

def turn_on(env, code):
    """Raise EN and the reference together under a small tone and time the gain."""
    reference = f"{fixture.REFERENCE_AMPS:g}"
    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd, enable=edge(0, "{vdd}", ON_AT),
                                reference=edge(0, reference, ON_AT)),
        terminations(TONE_VOLTS)])
    control = [f"tran {STEP:g} {ON_STOP:g} 0 {STEP:g}",
               f"meas tran on_supply avg i(vdd) from={ON_STOP - FINAL_WINDOW:g} to={ON_STOP:g}",
               "print on_supply",
               "linearize v(rfout)",
               "wrdata turn_on_out.txt v(rfout)"]
    log = fixture.run(env, "turn_on", fixture.deck(env, "Taigate turn-on", env.header, body,
                                                   "\n".join(control)))

    time, (output,) = read_real(env.folder / "turn_on_out.txt", 1)
    expected = int(round(ON_STOP / STEP)) + 1
    if time.size < expected:
        raise fixture.SimulationError(f"transient ended early: {time.size} of {expected} samples")
    centres, envelope = tone_envelope(time, output, TONE_HZ, CYCLES)
    settle, final = settling_time(centres, envelope, ON_AT, centres[-1] - FINAL_WINDOW,
                                  TOLERANCE_DB)
    before = float(np.mean(envelope[centres < ON_AT]))

    print(f"code = {code}")
    print(f"turn_on_us = {settle * 1e6:.4f}")
    print(f"on_gain_db = {20 * np.log10(2 * final / TONE_VOLTS):.3f}")
    print(f"off_gain_db = {20 * np.log10(2 * before / TONE_VOLTS):.3f}")
    print(f"on_power_mw = {-fixture.printed(log, 'on_supply') * env.vdd * 1e3:.3f}")


def main():
    env = fixture.environment()
    kit = fixture.amplifier(env)
    power_down(env, bias_nets(kit))
    static_paths(env, fixture.device_groups(kit))
    code, _ = fixture.trim(env)
    turn_on(env, code)
