# ==============================================================================
# rf.py
# S-parameter, stability and noise testbench
# ==============================================================================

import re

import numpy as np

from taigate import rf
from taigate.benches import fixture
from taigate.noise import noise_figure_at, noise_figure_db, read_noise
from taigate.rf import peak_frequency
from taigate.trim import pick_code

TARGET_HZ    = 2.44e9
BAND         = (2.40e9, 2.48e9)
SOURCE_OHM   = 50.0
NOISE_TOP    = 10
NOISE_LIN    = (51, 2.2e9, 2.7e9)
NOISE_FILE   = "noise_sweep.txt"
NF_AGREEMENT = 0.01
BIAS_NODES   = ("xdut.diref", "xdut.source", "xdut.xcore.bias_cg",
                "xdut.xcore.bias_cs", "xdut.xcore.mid", "xdut.interstage", "xdut.tank")


# ------------------------------------------------------------------------------
# Noise and operating point at the held code
# ------------------------------------------------------------------------------

def vector_name(node):
    return node.replace(".", "_")


def noise_and_op(env, code, paths):
    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd),
        "vsrc  source 0 dc 0 ac 1",
        f"rsrc  source rfin {SOURCE_OHM:g} dtemp={16.85 - env.temp:g}",
        "rload rfout 0 50 noisy=0"])
    control = ["op"]
    for index, path in enumerate(paths):
        control += [f"let vds{index} = {fixture.device_vector(path, 'vds')}",
                    f"let vdsat{index} = {fixture.device_vector(path, 'vdsat')}",
                    f"let id{index} = {fixture.device_vector(path, 'id')}",
                    f"print vds{index} vdsat{index} id{index}"]
    control += [f"let {vector_name(node)} = v({node})" for node in BIAS_NODES]
    control.append("print " + " ".join(map(vector_name, BIAS_NODES)))
    control += ["print i(vdd)",
                f"noise v(rfout) vsrc lin 1 {TARGET_HZ:g} {TARGET_HZ:g} 1",
                "setplot noise1",
                "print all"]

    # The sweep runs after the printed point, so the log keeps one value of
    # each spectrum. A single-point run makes no integrated-noise plot, so
    # the sweep's spectrum is noise2.
    points, start, stop = NOISE_LIN
    control += [f"noise v(rfout) vsrc lin {points} {start:g} {stop:g} 1",
                "setplot noise2",
                f"wrdata {NOISE_FILE} inoise_spectrum onoise_spectrum"]
    return fixture.run(env, "noise", fixture.deck(env, "Taigate noise and bias", env.header, body,
                                                  "\n".join(control)))


def contributions(log, names):
    """Output noise power of each named device, summed over its own parts.

    ngspice lists a device total and then its separate sources; only the
    totals are summed (the nfet itself, a poly resistor's body and head).
    names maps a kit device's path to its name, so fingers and units add up.
    """
    shares = {}
    for name, value in re.findall(r"(?m)^onoise[._](\S+)\s*=\s*(\S+)\s*$", log):
        if name == "spectrum" or re.search(r"(_thermal|_1overf|_shot)$", name) \
                or re.search(fixture.NFET + r"\.\w+$", name):
            continue
        name = re.sub(r"^[mr]\.", "", name)
        name = re.sub(r"\.(m" + fixture.NFET + r"|rbody|rhead|r1)$", "", name)
        name = fixture.name_of(name, names)
        shares[name] = shares.get(name, 0.0) + float(value) ** 2
    if not shares:
        raise fixture.SimulationError("the noise run listed no device contributions")
    return shares


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = fixture.environment()

    code, trim_peaks = fixture.trim(env)
    networks = fixture.sweep_codes(env, env.header, env.vdd, "corner", wide=True)
    peaks = {each: peak_frequency(band) for each, (band, _) in networks.items()}
    band, _ = networks[code]

    figures = {
        "s21_db":          rf.s_db_at(band, 2, 1, TARGET_HZ),
        "s11_db":          rf.worst_db(band, 1, 1, *BAND),
        "s12_db":          rf.worst_db(band, 1, 2, *BAND),
        "s22_db":          rf.worst_db(band, 2, 2, *BAND),
        "peak_offset_mhz": abs(peaks[code] - TARGET_HZ) / 1e6,
    }
    for name, factor in (("k", rf.rollett_k), ("mu", rf.mu_factor)):
        worst = min((float(np.min(factor(wide))), float(wide.f[np.argmin(factor(wide))]), each)
                    for each, (_, wide) in networks.items())
        figures[f"{name}_min"] = worst[0]
        figures[f"{name}_min_ghz"] = worst[1] / 1e9
        figures[f"{name}_min_code"] = worst[2]

    kit = fixture.amplifier(env)
    groups = fixture.device_groups(kit)
    paths = [path for path, _ in groups.values()]
    log = noise_and_op(env, code, paths)
    inoise = fixture.printed(log, "inoise_spectrum")
    onoise = fixture.printed(log, "onoise_spectrum")
    figures["nf_db"] = noise_figure_db(inoise, SOURCE_OHM)
    figures["power_op_mw"] = -fixture.printed(log, "i(vdd)") * env.vdd * 1e3

    # noise sweep
    freq, _, _ = read_noise(env.folder / NOISE_FILE)
    if len(freq) != NOISE_LIN[0] or not np.allclose(freq[[0, -1]], NOISE_LIN[1:], rtol=1e-6):
        raise fixture.SimulationError(
            f"{NOISE_FILE} holds {len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz")
    swept = noise_figure_at(env.folder / NOISE_FILE, TARGET_HZ, SOURCE_OHM)
    if abs(swept - figures["nf_db"]) > NF_AGREEMENT:
        raise fixture.SimulationError(
            f"{NOISE_FILE} gives {swept:.4f} dB at {TARGET_HZ / 1e9:g} GHz, "
            f"the noise point {figures['nf_db']:.4f} dB")

    # trim
    print(f"code = {code}")
    print(f"code_at_corner = {pick_code(peaks)}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    # step table
    for each in fixture.CODES:
        print(f"peak_code{each}_ghz = {peaks[each] / 1e9:.4f}")
        print(f"trim_peak_code{each}_ghz = {trim_peaks[each] / 1e9:.4f}")
    for each in fixture.CODES[:-1]:
        print(f"step_code{each}_mhz = {(peaks[each] - peaks[each + 1]) / 1e6:.1f}")

    # saturation margins
    # Either end of an extracted finger may be its drain, so the margin
    # takes the size of VDS.
    saturated = []
    switches = fixture.switches(kit, groups) | fixture.enable_logic(kit, groups)
    for index, name in enumerate(groups):
        vds = abs(fixture.printed(log, f"vds{index}"))
        vdsat = fixture.printed(log, f"vdsat{index}")
        drain = abs(fixture.printed(log, f"id{index}"))
        print(f"op_{name}_id_ua = {drain * 1e6:.1f}")
        print(f"op_{name}_margin_mv = {(vds - vdsat) * 1e3:.0f}")
        if name not in switches:
            saturated.append(vds - vdsat)
    print(f"op_margin_min_mv = {min(saturated) * 1e3:.0f}")
    for node in BIAS_NODES:
        print(f"op_{fixture.short_name(node)}_v = {fixture.printed(log, vector_name(node)):.4f}")

    # noise contributions
    shares = contributions(log, fixture.device_names(kit, groups))
    total = onoise ** 2
    for name, power in sorted(shares.items(), key=lambda item: -item[1])[:NOISE_TOP]:
        print(f"noise_{name}_pct = {100 * power / total:.1f}")
    print(f"noise_listed_pct = {100 * sum(shares.values()) / total:.1f}")
