# ==============================================================================
# model.py
# Verilog-A model from block runs, against the transistors
# ==============================================================================


import numpy as np

from taigate.benches import fixture
from taigate.benches import tones
from taigate.rf import db20, peak_frequency
from taigate.spicedata import read_complex, read_wrdata
from taigate.touchstone import network_from_wrdata

MODEL_SOURCE = fixture.ROOT / "model" / "taigate_lna.va"
MODEL_OSDI   = fixture.ROOT / "build" / "model" / "taigate_lna.osdi"
PINS         = ["rfin", "source", "interstage", "tank", "rfout"]
NETS         = ["cg_gate", "cg_casc", "cg_casg", "cs_gate", "cs_degen", "cs_casc", "cs_casg"]
NODES        = PINS + NETS
COLUMN_SWEEP = "lin 121 1.9g 3.1g"
SWEEP_POINTS = 11
FIT_ORDER    = 5
SWEEP_OPTIONS = ".option reltol=1e-6 vntol=1e-10 abstol=1e-15"
TIMESTEP_TOO_SMALL = "Timestep too small"

# devices: gate, source and drain node, and the half spans of the DC
# sweeps of vgs and vds about the operating point
# Each span is about the peak two-tone swing of the lowest intercept levels
# and stays inside the device's saturation at every corner, so the fit gives
# the Taylor terms at the operating point.
DEVICES = {
    "cg":      ("cg_gate", "source",   "cg_casc",    0.02, 0.05),
    "cg_casc": ("cg_casg", "cg_casc",  "interstage", 0.05, 0.2),
    "cs":      ("cs_gate", "cs_degen", "cs_casc",    0.08, 0.15),
    "cs_casc": ("cs_casg", "cs_casc",  "tank",       0.05, 0.3),
}
TERMS = ["gm", "gds", "gm2", "gmd", "gds2", "gm3", "gm2d", "gmd2", "gds3"]


# ------------------------------------------------------------------------------
# Nets of the stages
# ------------------------------------------------------------------------------

def stage_nets(kit):
    """Gate, cascode and degeneration nets found by connection from the pins.

    These nets are internal to the core, so they go by the device that
    reaches them: M1 has its source on SOURCE (as has its diode-connected
    replica), M2 is the other device on M1's drain, M4 has its drain on
    TANK, and M3 is the other device on M4's source. Returns each net's
    name inside the core.
    """
    def other_end(device_nodes, net):
        drain, _, source, _ = device_nodes
        return source if drain == net else drain

    def single(found, what):
        if len(found) != 1:
            raise fixture.SimulationError(f"expected one net for {what}, found {sorted(found)}")
        net = found.pop()
        if not net.startswith("xcore.") or "." in net[len("xcore."):]:
            raise fixture.SimulationError(f"{what} ({net}) is not a net of the flat core: "
                                          "the model testbench needs the extracted core")
        return net

    def touching(net, away=None):
        return [nodes for nodes in nfets if net in (nodes[0], nodes[2])
                and (away is None or away not in (nodes[0], nodes[2]))]

    # dummies have drain on source, and the M1 replica gate on drain
    nfets = [nodes for _, nodes in fixture.nfets_of(kit) if nodes[0] != nodes[2] and nodes[0] != nodes[1]]
    m1 = touching("source")
    cg_casc = single({other_end(nodes, "source") for nodes in m1}, "the CG cascode node")
    m2 = touching(cg_casc, away="source")
    m4 = touching("tank")
    cs_casc = single({other_end(nodes, "tank") for nodes in m4}, "the CS cascode node")
    m3 = touching(cs_casc, away="tank")
    found = {
        "cg_gate":  single({nodes[1] for nodes in m1}, "the CG gate"),
        "cg_casc":  cg_casc,
        "cg_casg":  single({nodes[1] for nodes in m2}, "the CG cascode gate"),
        "cs_gate":  single({nodes[1] for nodes in m3}, "the CS gate"),
        "cs_degen": single({other_end(nodes, cs_casc) for nodes in m3}, "the CS degeneration node"),
        "cs_casc":  cs_casc,
        "cs_casg":  single({nodes[1] for nodes in m4}, "the CS cascode gate"),
    }
    return {name: net[len("xcore."):] for name, net in found.items()}


# ------------------------------------------------------------------------------
# Transistors at the held code
# ------------------------------------------------------------------------------

def transistor_run(env, code, nets):
    """Node voltages and S-parameters of the whole amplifier."""
    nodes = {"source": "xdut.source", "interstage": "xdut.interstage",
             "tank": "xdut.tank", "iref": "iref"}
    nodes.update({name: f"xdut.xcore.{net}" for name, net in nets.items()})
    body = fixture.supply_and_trim(code, env.vdd) + "\n" + fixture.sparameter_ports()
    control = ["op"]
    control += [f"let op_{name} = v({node})" for name, node in nodes.items()]
    control += ["print " + " ".join(f"op_{name}" for name in nodes),
                f"sp {fixture.BAND_SWEEP}",
                "wrdata transistor_band.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    log = fixture.run(env, "transistor", fixture.deck(env, "Taigate transistors at the held code",
                                                      env.header, body, "\n".join(control)))
    bias = {name: fixture.printed(log, f"op_{name}") for name in nodes}
    bias.update({"rfin": 0.0, "rfout": 0.0})
    return bias, network_from_wrdata(env.folder / "transistor_band.txt")


# ------------------------------------------------------------------------------
# Block runs on the core
# ------------------------------------------------------------------------------

def netlist_with_ports(env, nets):
    """A copy of the core's netlist with the internal nets made ports."""
    lines = env.netlist.read_text().splitlines()
    header = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", "taigate_core"]]
    if len(header) != 1:
        raise fixture.SimulationError(f"{env.netlist}: expected one .subckt taigate_core line")
    end = header[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    lines.insert(end, "+ " + " ".join(nets[name] for name in NETS))
    path = env.folder / "core_ports.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def span(name, middle, half):
    """A DC sweep of SWEEP_POINTS from middle - half to middle + half.

    The stop sits half a step past the last point, because ngspice drops a
    last point that rounding puts a hair beyond the stop.
    """
    step = 2 * half / (SWEEP_POINTS - 1)
    return f"{name} {middle - half:.6g} {middle + half + step / 2:.6g} {step:.6g}"


CORE_SUPPLIES = "iref en trim0 trim1 trim2 vdd 0 0"


def supplies(code, vdd):
    trim = fixture.trim_levels(code, vdd)
    return [
        "vdd   vdd  0 {vdd}",
        "ven   en   0 {vdd}",
        f"iref  vdd  iref {fixture.REFERENCE_AMPS:g}",
        *(f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(trim))]


def admittance_runs(env, code, bias, nets):
    """Admittance columns and DC curves of the core with its nets held.

    Each column drives one node with every other held at its bias and at
    AC ground. The TANK column is repeated at every code. Each device's DC
    curve sweeps its gate and drain with its source held, so the body
    effect stays out of its gate terms; the current is read where only
    that device changes it.
    """
    body = "\n".join([
        *supplies(code, env.vdd), SWEEP_OPTIONS,
        *(f"vp_{node} {node} 0 dc {bias[node]:.6f} ac 0" for node in NODES),
        f"xcore rfin source interstage tank rfout {CORE_SUPPLIES} "
        + " ".join(NETS) + " taigate_core"])
    record = " ".join(f"i(vp_{node})" for node in NODES)
    control = []
    for node in NODES:
        control += [f"alter vp_{node} acmag=1", f"ac {COLUMN_SWEEP}",
                    f"wrdata column_{node}.txt {record}", f"alter vp_{node} acmag=0"]
    control.append("alter vp_tank acmag=1")
    for each in fixture.CODES:
        control += [fixture.alter_trim(each, env.vdd), f"ac {COLUMN_SWEEP}",
                    f"wrdata tank_code{each}.txt {record}"]
    control += [fixture.alter_trim(code, env.vdd), "alter vp_tank acmag=0"]
    for device, (gate, source, drain, gate_span, drain_span) in DEVICES.items():
        control += ["dc " + span(f"vp_{gate}", bias[gate], gate_span) + " "
                    + span(f"vp_{drain}", bias[drain], drain_span),
                    f"wrdata sweep_{device}.txt i(vp_{source}) v({gate}) v({drain})"]
    fixture.run(env, "admittance", fixture.deck(env, "Taigate admittance of the core", env.header,
                                                body, "\n".join(control),
                                                netlist=netlist_with_ports(env, nets)))


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def at(frequency, grid, values):
    """Complex values interpolated at one frequency of the column sweep."""
    if not grid[0] <= frequency <= grid[-1]:
        raise fixture.SimulationError(f"{frequency:g} Hz lies outside the column sweep")
    return complex(np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag))


def column(path, frequency):
    """Currents into the core at every node for 1 V at one of them.

    An ngspice source current flows into its positive node, which is out
    of the core.
    """
    grid, vectors = read_complex(path, len(NODES))
    return {node: -at(frequency, grid, vector) for node, vector in zip(NODES, vectors)}


def sweep_table(path, count):
    """Vectors of a wrdata file of a two-source DC sweep, one row a point.

    The first vector is returned as read. Every other one is taken from its
    value at the middle point, which is the operating point.
    """
    table = read_wrdata(path, columns=2 * count)
    if table.shape[0] != SWEEP_POINTS ** 2:
        raise fixture.SimulationError(f"{path} holds {table.shape[0]} points, not {SWEEP_POINTS ** 2}")
    vectors = [table[:, 2 * index + 1] for index in range(count)]
    middle = table.shape[0] // 2
    return [vectors[0]] + [vector - vector[middle] for vector in vectors[1:]]


def drain_terms(vgs, vds, current, what):
    """Taylor coefficients of a drain current in vgs and vds, up to the third order.

    A fifth-order fit over the swept range keeps the higher orders out of
    the three that the model carries.
    """
    powers = [(i, j) for total in range(1, FIT_ORDER + 1) for i in range(total, -1, -1)
              for j in [total - i]]
    scale_gs, scale_ds = np.ptp(vgs), np.ptp(vds)
    if scale_gs <= 0 or scale_ds <= 0 or vgs.size < len(powers) + 1:
        raise fixture.SimulationError(f"{what}: the sweep does not span vgs and vds")
    x, y = vgs / scale_gs, vds / scale_ds
    basis = np.column_stack([np.ones_like(x)] + [x ** i * y ** j for i, j in powers])
    solution, *_ = np.linalg.lstsq(basis, current, rcond=None)
    residual = float(np.max(np.abs(basis @ solution - current)) / np.ptp(current))
    if residual > 1e-2:
        raise fixture.SimulationError(f"{what}: fit leaves {100 * residual:.2f}% of the swing")
    terms = {(i, j): value / (scale_gs ** i * scale_ds ** j)
             for (i, j), value in zip(powers, solution[1:])}
    order = [(1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3)]
    if terms[1, 0] <= 0:
        raise fixture.SimulationError(f"{what}: transconductance {terms[1, 0]:g} is not positive")
    return {name: float(terms[power]) for name, power in zip(TERMS, order)}


def extract(folder, frequency, tank_frequencies):
    """Model parameters from the block runs, fitted at one frequency.

    The DC sweeps give every device term. Each capacitance and each shunt
    loss is one entry of the admittance matrix, less the devices' own
    terms. Every device has its gate as a node of its own, so the finite
    decoupling of the gates and the body effect of every source stay out
    of the shunt terms.
    """
    omega = 2 * np.pi * frequency
    columns = {node: column(folder / f"column_{node}.txt", frequency) for node in NODES}

    def y(row, node):
        return columns[node][row]

    def capacitance(row, node):
        return -y(row, node).imag / omega

    def node_capacitance(node):
        return y(node, node).imag / omega

    p = {}

    # devices
    # A drain-source capacitance shows in the source's current for a drain
    # step. What the drain's current shows beyond the gate's own coupling
    # for a gate step is the channel's transcapacitance, which BSIM's
    # charge model makes unequal to the gate-drain capacitance. The body
    # acts as a second gate of gain eta, so its effect shares the curvature
    # of the gate's own.
    for device, (gate, source, drain, _, _) in DEVICES.items():
        current, vgs, vds = sweep_table(folder / f"sweep_{device}.txt", 3)
        terms = drain_terms(vgs, vds, current, device)
        p.update({f"{name}_{device}": value for name, value in terms.items()})
        gmb = -y(drain, source).real - terms["gm"] - terms["gds"]
        p[f"eta_{device}"] = gmb / terms["gm"]
        p[f"c_gs_{device}"] = capacitance(gate, source)
        p[f"c_gd_{device}"] = capacitance(gate, drain)
        p[f"cds_{device}"] = capacitance(source, drain)
        p[f"cm_{device}"] = y(drain, gate).imag / omega + p[f"c_gd_{device}"]
        p[f"ac_gm_{device}"] = y(drain, gate).real

    def device_loss(node):
        """Conductance that the devices' own terms put on a node."""
        loss = 0.0
        for device, (_, source, drain, _, _) in DEVICES.items():
            if node == source:
                loss += p[f"gm_{device}"] * (1 + p[f"eta_{device}"]) + p[f"gds_{device}"]
            if node == drain:
                loss += p[f"gds_{device}"]
        return loss

    def device_capacitance(node):
        """Capacitance that the devices' own terms put on a node."""
        total = 0.0
        for device, (gate, source, drain, _, _) in DEVICES.items():
            if node == gate:
                total += p[f"c_gs_{device}"] + p[f"c_gd_{device}"]
            if node == source:
                total += p[f"c_gs_{device}"] + p[f"cds_{device}"] + p[f"cm_{device}"]
            if node == drain:
                total += p[f"c_gd_{device}"] + p[f"cds_{device}"]
        return total

    # input and gates
    p["c_input"] = capacitance("rfin", "source")
    p["c_rfin"] = node_capacitance("rfin") - p["c_input"]
    p["g_source"] = y("source", "source").real - device_loss("source")
    p["c_source"] = node_capacitance("source") - p["c_input"] - device_capacitance("source")
    p["c_couple"] = capacitance("interstage", "cs_gate")
    for node in ("cg_gate", "cg_casg", "cs_gate", "cs_casg"):
        coupling = p["c_couple"] if node == "cs_gate" else 0.0
        p[f"g_{node}"] = y(node, node).real
        p[f"c_{node}"] = node_capacitance(node) - device_capacitance(node) - coupling

    # inner nodes
    p["g_interstage"] = y("interstage", "interstage").real - device_loss("interstage")
    p["c_interstage"] = (node_capacitance("interstage") - p["c_couple"]
                         - device_capacitance("interstage"))
    p["g_degen"] = y("cs_degen", "cs_degen").real - device_loss("cs_degen")
    for node in ("cg_casc", "cs_degen", "cs_casc"):
        p[f"c_{node}"] = node_capacitance(node) - device_capacitance(node)

    # divider
    p["c_top"] = capacitance("rfout", "tank")
    p["g_divider"] = (y("rfout", "rfout") + y("rfout", "tank")).real
    p["c_bottom"] = (y("rfout", "rfout") + y("rfout", "tank")).imag / omega

    # tank at every code, less M4 and the divider, each at its own peak
    for code, peak in tank_frequencies.items():
        currents = column(folder / f"tank_code{code}.txt", peak)
        shunt = currents["tank"] + currents["rfout"]
        p[f"c_tank{code}"] = (shunt.imag / (2 * np.pi * peak) - p["cds_cs_casc"]
                              - p["c_gd_cs_casc"])
        p[f"g_tank{code}"] = shunt.real - p["gds_cs_casc"]
    return p


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_card(parameters, code):
    values = {"code": code}
    values.update({name: value for name, value in parameters.items()
                   if not name.startswith(("dc_", "ac_"))})
    lines = [".model taigate taigate_lna"]
    lines += [f"+ {name}={value:.6g}" for name, value in values.items()]
    return "\n".join(lines)


def model_deck(title, card, body, control):
    """The model in the same package, with the same coils, as the transistors.

    The pins that carry no signal in the model (the reference, EN and the
    trim pins) keep their pads and wires, tied to ground on the board.
    """
    includes = [fixture.ROOT / name for name in fixture.OUTSIDE_CELLS]
    # die-side nets carry a d prefix, clear of the testbench's own source node
    board = [
        "nlna  drfin dsource dinterstage dtank drfout dvdd dvss1 dvss2 taigate",
        "xpkg  drfin dsource dinterstage dtank drfout diref den dtrim0 dtrim1 dtrim2 dvdd dvss1 dvss2",
        "+     rfin bsource binterstage btank rfout 0 0 0 0 0 vdd 0 package",
        "vdd   vdd 0 0",
        "xls   bsource     0   coil_q10 ind={ls_coil}",
        "xl1   binterstage vdd coil_q10 ind={l1_coil}",
        "xl2   btank       vdd coil_q10 ind={l2_coil}"]
    return "\n".join([title, *(f".include {path}" for path in includes),
                      ".control", f"pre_osdi {MODEL_OSDI}", ".endc", card,
                      *board, body, ".control", *control, ".endc", ".end", ""])


def model_runs(env, card):
    """S-parameters and the two-tone run of the model."""
    sparameters = model_deck("Taigate model S-parameters", card, fixture.sparameter_ports(),
                             [f"sp {fixture.BAND_SWEEP}", "wrdata model_band.txt s_1_1 s_2_1 s_1_2 s_2_2"])
    fixture.run(env, "model_sp", sparameters)
    network = network_from_wrdata(env.folder / "model_band.txt")

    # one deck a level, so that a level past the model's range (design
    # note 20) stops alone and the levels under it still count
    def run_level(index):
        name = f"model_iip3_level{index}"
        two_tone = model_deck("Taigate model two-tone intercept", card, tones.tone_sources(),
                              tones.level_control("model", [index]))
        try:
            fixture.run(env, name, two_tone)
        except fixture.SimulationError:
            if TIMESTEP_TOO_SMALL in (env.folder / f"{name}.log").read_text():
                return False
            raise
        return True

    count = tones.run_levels(run_level)
    result, table = tones.intercept(env.folder, "model", count)
    return network, result, table, len(tones.LEVELS_DBM) - count


def check_model():
    if not MODEL_OSDI.is_file():
        raise fixture.SimulationError(f"{MODEL_OSDI} does not exist: run 'make model'")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise fixture.SimulationError(f"{MODEL_OSDI} is older than {MODEL_SOURCE}: run 'make model'")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def peak_db(network):
    return float(np.max(db20(network.s[:, 1, 0])))


def fit(env, code, trim_peaks):
    """Model parameters at the held code, and the transistors' own network.

    Returns the parameters, the transistors' S-parameters and the
    frequency of their S21 peak, where the parameters are fitted.
    """
    kit = fixture.kit_devices([env.netlist], "taigate_core", "xcore",
                              PINS + ["iref", "en", "trim0", "trim1", "trim2", "vdd", "vss1", "vss2"])
    nets = stage_nets(kit)
    bias, transistors = transistor_run(env, code, nets)
    frequency = peak_frequency(transistors)
    admittance_runs(env, code, bias, nets)
    return extract(env.folder, frequency, trim_peaks), transistors, frequency


def main():
    env = fixture.environment()
    check_model()
    code, trim_peaks = fixture.trim(env)
    parameters, transistors, frequency = fit(env, code, trim_peaks)
    network, result, table, stopped = model_runs(env, model_card(parameters, code))

    print(f"code = {code}")
    print(f"fit_ghz = {frequency / 1e9:.4f}")
    print(f"transistor_peak_s21_db = {peak_db(transistors):.3f}")
    print(f"model_peak_s21_db = {peak_db(network):.3f}")
    print(f"peak_s21_error_db = {abs(peak_db(network) - peak_db(transistors)):.3f}")
    print(f"model_peak_ghz = {peak_frequency(network) / 1e9:.4f}")
    print(f"levels_stopped = {stopped}")
    tones.print_intercept(result, table)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
