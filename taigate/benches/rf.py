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
NF_AGREEMENT = 0.01
NOISE_FILE   = "noise_sweep.txt"
ROW_STOP_HZ  = 10e9
SUPPLY_HZ    = {"1mhz": 1e6, "2g44": 2.44e9}
REFERENCES   = (45e-6, 55e-6)

# each figure's worse value over the two coil models
WORSE = {"s21_db": min, "s11_db": max, "s12_db": max, "s22_db": max, "peak_offset_mhz": max,
         "nf_db": max, "k_min": min, "mu_min": min, "k_min_40g": min, "mu_min_40g": min}
BIAS_NODES   = ("xdut.diref", "xdut.source", "xdut.xcore.bias_cg",
                "xdut.xcore.bias_cs", "xdut.xcore.mid", "xdut.interstage", "xdut.tank")


# ------------------------------------------------------------------------------
# Noise, operating point and supply gain at the held code
# ------------------------------------------------------------------------------

def noise_file(suffix):
    return NOISE_FILE.replace(".txt", f"{suffix}.txt")


def vector_name(node):
    return node.replace(".", "_")


def noise_and_op(env, code, paths, coil, suffix):
    body = "\n".join([
        fixture.supply_and_trim(code, env.vdd, coil=coil),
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
                f"wrdata {noise_file(suffix)} inoise_spectrum onoise_spectrum"]

    # supply to output
    # 1 V on the board supply, coil returns included, into the 50 ohm load
    control += ["alter vsrc acmag=0", "alter vdd acmag=1"]
    for name, frequency in SUPPLY_HZ.items():
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    f"let supply_gain_{name} = db(v(rfout))",
                    f"print supply_gain_{name}"]
    return fixture.run(env, f"noise{suffix}", fixture.deck(env, "Taigate noise, bias and supply gain",
                                                           env.header, body, "\n".join(control)))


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
# One coil model
# ------------------------------------------------------------------------------

def stability(networks, factor, stop):
    """Least value of a stability factor up to stop over every code, with where it falls."""
    worst = []
    for code, (_, wide) in networks.items():
        keep = wide.f <= stop * (1 + 1e-9)
        values = factor(wide)[keep]
        index = int(np.argmin(values))
        worst.append((float(values[index]), float(wide.f[keep][index]), code))
    return min(worst)


def coil_run(env, coil, suffix, paths):
    """Trim, S-parameters, stability and noise with one coil model.

    The series coil keeps the plain file names, which the Touchstone views
    and the datasheet figures read.
    """
    code, trim_peaks = fixture.trim(env, coil, name=f"trim{suffix}")
    networks = fixture.sweep_codes(env, env.header, env.vdd, f"corner{suffix}", wide=True, coil=coil)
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
        for label, stop in (("", ROW_STOP_HZ), ("_40g", np.inf)):
            value, frequency, worst_code = stability(networks, factor, stop)
            figures[f"{name}_min{label}"] = value
            figures[f"{name}_min{label}_ghz"] = frequency / 1e9
            figures[f"{name}_min{label}_code"] = worst_code

    log = noise_and_op(env, code, paths, coil, suffix)
    figures["nf_db"] = noise_figure_db(fixture.printed(log, "inoise_spectrum"), SOURCE_OHM)
    figures["power_op_mw"] = -fixture.printed(log, "i(vdd)") * env.vdd * 1e3
    for name in SUPPLY_HZ:
        figures[f"supply_gain_{name}_db"] = fixture.printed(log, f"supply_gain_{name}")

    # noise sweep
    sweep = env.folder / noise_file(suffix)
    freq, _, _ = read_noise(sweep)
    if len(freq) != NOISE_LIN[0] or not np.allclose(freq[[0, -1]], NOISE_LIN[1:], rtol=1e-6):
        raise fixture.SimulationError(
            f"{sweep.name} holds {len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz")
    swept = noise_figure_at(sweep, TARGET_HZ, SOURCE_OHM)
    if abs(swept - figures["nf_db"]) > NF_AGREEMENT:
        raise fixture.SimulationError(
            f"{sweep.name} gives {swept:.4f} dB at {TARGET_HZ / 1e9:g} GHz, "
            f"the noise point {figures['nf_db']:.4f} dB")
    return code, trim_peaks, peaks, figures, log


def show(name, value):
    print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = fixture.environment()
    kit = fixture.amplifier(env)
    groups = fixture.device_groups(kit)
    paths = [path for path, _ in groups.values()]

    runs = {name: coil_run(env, coil, "" if coil == fixture.SERIES_COIL else f"_{name}", paths)
            for name, coil in fixture.COILS.items()}
    code, trim_peaks, peaks, _, log = runs["series"]

    # both coils, and the worse of each figure
    for name, (each_code, _, _, figures, _) in runs.items():
        show(f"code_{name}", each_code)
        for figure, value in figures.items():
            show(f"{figure}_{name}", value)
    for figure, pick in WORSE.items():
        show(figure, pick(figures[figure] for _, _, _, figures, _ in runs.values()))

    # trim with the series coil
    print(f"code = {code}")
    print(f"code_at_corner = {pick_code(peaks)}")
    for each in fixture.CODES:
        print(f"peak_code{each}_ghz = {peaks[each] / 1e9:.4f}")
        print(f"trim_peak_code{each}_ghz = {trim_peaks[each] / 1e9:.4f}")
    for each in fixture.CODES[:-1]:
        print(f"step_code{each}_mhz = {(peaks[each] - peaks[each + 1]) / 1e6:.1f}")

    # reference current
    # A bench reference a few percent off moves M1's current by as much.
    if env.corner == "tt":
        for amps in REFERENCES:
            band, _ = fixture.sweep_codes(env, env.header, env.vdd, f"reference_{amps * 1e6:.0f}ua",
                                          codes=[code], reference=amps)[code]
            show(f"s21_iref{amps * 1e6:.0f}_db", rf.s_db_at(band, 2, 1, TARGET_HZ))
            show(f"s11_iref{amps * 1e6:.0f}_db", rf.worst_db(band, 1, 1, *BAND))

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
    total = fixture.printed(log, "onoise_spectrum") ** 2
    for name, power in sorted(shares.items(), key=lambda item: -item[1])[:NOISE_TOP]:
        print(f"noise_{name}_pct = {100 * power / total:.1f}")
    print(f"noise_listed_pct = {100 * sum(shares.values()) / total:.1f}")
