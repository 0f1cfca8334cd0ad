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
NETS         = ["cg_casc", "cs_gate", "cs_degen", "cs_casc"]
NODES        = PINS + NETS
COLUMN_SWEEP = "lin 121 1.9g 3.1g"

# DC sweeps about the operating point
# Each span is about the peak two-tone swing of the lowest intercept levels
# at that node and stays inside the device's saturation at every corner,
# so the fit gives the Taylor terms at the operating point.
SOURCE_SPAN     = 0.02
INTERSTAGE_SPAN = 0.2
IREF_SPAN       = 10e-6
TANK_SPAN       = 0.3
GATE_SPAN       = 0.08
DRAIN_SPAN      = 0.15
SWEEP_POINTS    = 11
FIT_ORDER       = 5
SWEEP_OPTIONS   = ".option reltol=1e-6 vntol=1e-10 abstol=1e-15"

# device terms, and each device's drain and source node
TERMS        = ["gm", "gds", "gm2", "gmd", "gds2", "gm3", "gm2d", "gmd2", "gds3"]
DEVICES      = ["cg", "cg_casc", "cs", "cs_casc"]
DEVICE_NODES = {"cg": ("cg_casc", "source"), "cg_casc": ("interstage", "cg_casc"),
                "cs": ("cs_casc", "cs_degen"), "cs_casc": ("tank", "cs_casc")}


# ------------------------------------------------------------------------------
# Nets of the stages
# ------------------------------------------------------------------------------

def stage_nets(kit):
    """Cascode, gate and degeneration nets found by connection from the pins.

    These nets are internal to the core, so they go by the device that
    reaches them: M1 has its source on SOURCE (as has its diode-connected
    replica), M4 its drain on TANK, and M3 is the other device on M4's
    source. Returns each net's name inside the core.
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

    # dummies have drain on source, and the M1 replica gate on drain
    nfets = [nodes for _, nodes in fixture.nfets_of(kit) if nodes[0] != nodes[2] and nodes[0] != nodes[1]]
    cg_casc = single({other_end(nodes, "source") for nodes in nfets if "source" in (nodes[0], nodes[2])},
                     "the CG cascode node")
    cs_devices = [nodes for nodes in nfets if "tank" in (nodes[0], nodes[2])]
    cs_casc = single({other_end(nodes, "tank") for nodes in cs_devices}, "the CS cascode node")
    m3 = [nodes for nodes in nfets if cs_casc in (nodes[0], nodes[2]) and "tank" not in (nodes[0], nodes[2])]
    gate = single({nodes[1] for nodes in m3}, "the CS gate")
    degen = single({other_end(nodes, cs_casc) for nodes in m3}, "the CS degeneration node")
    found = {"cg_casc": cg_casc, "cs_gate": gate, "cs_degen": degen, "cs_casc": cs_casc}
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
    """A DC sweep of SWEEP_POINTS from middle - half to middle + half."""
    return f"{name} {middle - half:.6g} {middle + half:.6g} {2 * half / (SWEEP_POINTS - 1):.6g}"


CORE_SUPPLIES = "iref en trim0 trim1 trim2 vdd 0 0"


def supplies(code, vdd):
    trim = fixture.trim_levels(code, vdd)
    return [
        "vdd   vdd  0 {vdd}",
        "ven   en   0 {vdd}",
        f"iref  vdd  iref {fixture.REFERENCE_AMPS:g}",
        *(f"vtrim{bit} trim{bit} 0 {level:g}" for bit, level in enumerate(trim))]


def admittance_runs(env, code, bias, nets):
    """Admittance columns of the RF pins and the internal nets.

    Each column drives one node with every other held at its bias and at
    AC ground. The TANK column is repeated at every code. M3's own curves
    come from here too, with its source held, because its gate and source
    move apart and the body effect must not enter its gate terms.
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
    control += [fixture.alter_trim(code, env.vdd), "alter vp_tank acmag=0",
                "dc " + span("vp_cs_gate", bias["cs_gate"], GATE_SPAN) + " "
                + span("vp_cs_casc", bias["cs_casc"], DRAIN_SPAN),
                "wrdata sweep_m3.txt i(vp_cs_degen) v(cs_gate) v(cs_casc)"]
    fixture.run(env, "admittance", fixture.deck(env, "Taigate admittance of the core", env.header,
                                                body, "\n".join(control),
                                                netlist=netlist_with_ports(env, nets)))


def transfer_sweeps(env, code, bias, nets):
    """DC transfer curves with the internal nets free.

    SOURCE moves against INTERSTAGE for M1 and M2, and the reference
    current, which moves M3's gate with IREF and so M4's current, against
    TANK.
    """
    body = "\n".join([
        *supplies(code, env.vdd), SWEEP_OPTIONS,
        *(f"vp_{pin} {pin} 0 dc {bias[pin]:.6f}" for pin in PINS),
        f"xcore rfin source interstage tank rfout {CORE_SUPPLIES} taigate_core"])

    control = [
        "dc " + span("vp_source", bias["source"], SOURCE_SPAN) + " "
        + span("vp_interstage", bias["interstage"], INTERSTAGE_SPAN),
        f"wrdata sweep_cg.txt i(vp_source) v(source) v(interstage) v(xcore.{nets['cg_casc']})",
        "dc " + span("iref", fixture.REFERENCE_AMPS, IREF_SPAN) + " " + span("vp_tank", bias["tank"], TANK_SPAN),
        f"wrdata sweep_cs.txt i(vp_tank) v(tank) v(xcore.{nets['cs_casc']})"]
    fixture.run(env, "sweeps", fixture.deck(env, "Taigate DC transfer curves of the core", env.header,
                                            body, "\n".join(control)))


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
    conductances. M1's transconductance comes from its column too,
    because the gate bypass lowers it at the band by a few percent.
    """
    omega = 2 * np.pi * frequency
    columns = {node: column(folder / f"column_{node}.txt", frequency) for node in NODES}

    def y(row, node):
        return columns[node][row]

    def capacitance(row, node):
        return -y(row, node).imag / omega

    p = {}

    # device terms
    current, source, interstage, casc = sweep_table(folder / "sweep_cg.txt", 4)
    cg = drain_terms(-source, casc - source, current, "M1")
    cg_casc = drain_terms(-casc, interstage - casc, current, "M2")
    current, tank, casc = sweep_table(folder / "sweep_cs.txt", 3)
    cs_casc = drain_terms(-casc, tank - casc, -current, "M4")
    current, gate, casc = sweep_table(folder / "sweep_m3.txt", 3)
    cs = drain_terms(gate, casc, current, "M3")
    for device, terms in zip(DEVICES, (cg, cg_casc, cs, cs_casc)):
        for name, value in terms.items():
            p[f"{name}_{device}"] = value
    p["gm_cg"] = -y("cg_casc", "source").real - cg["gds"]
    gmb = -y("cs_casc", "cs_degen").real - cs["gm"] - cs["gds"]
    p["eta_cs"] = gmb / cs["gm"]

    # device capacitances
    # A drain-source capacitance shows in the source's current for a drain
    # step. What the drain's current shows beyond it for a source or gate
    # step is the channel's transcapacitance, which BSIM's charge model
    # makes unequal to the gate's own coupling.
    p["c_gs_cs"] = capacitance("cs_gate", "cs_degen")
    p["c_gd_cs"] = capacitance("cs_gate", "cs_casc")
    for device, (drain, source) in DEVICE_NODES.items():
        p[f"cds_{device}"] = capacitance(source, drain)
        if device == "cs":
            p["cm_cs"] = y("cs_casc", "cs_gate").imag / omega + p["c_gd_cs"]
        else:
            p[f"cm_{device}"] = capacitance(drain, source) - p[f"cds_{device}"]

    def node_capacitance(node):
        return y(node, node).imag / omega

    # input and common-gate stage
    p["c_input"] = capacitance("rfin", "source")
    p["c_rfin"] = node_capacitance("rfin") - p["c_input"]
    p["g_source"] = y("source", "source").real - p["gm_cg"] - cg["gds"]
    p["c_source"] = node_capacitance("source") - p["c_input"] - p["cds_cg"] - p["cm_cg"]
    p["c_cg_casc"] = (node_capacitance("cg_casc") - p["cds_cg"] - p["cds_cg_casc"]
                      - p["cm_cg_casc"])

    # interstage and common-source stage
    p["c_couple"] = capacitance("interstage", "cs_gate")
    p["g_interstage"] = y("interstage", "interstage").real - cg_casc["gds"]
    p["c_interstage"] = node_capacitance("interstage") - p["c_couple"] - p["cds_cg_casc"]
    p["g_gate"] = y("cs_gate", "cs_gate").real
    p["c_gate"] = node_capacitance("cs_gate") - p["c_couple"] - p["c_gs_cs"] - p["c_gd_cs"]
    p["g_degen"] = y("cs_degen", "cs_degen").real - cs["gm"] - cs["gds"] - gmb
    p["c_degen"] = node_capacitance("cs_degen") - p["c_gs_cs"] - p["cds_cs"] - p["cm_cs"]
    p["c_cs_casc"] = (node_capacitance("cs_casc") - p["c_gd_cs"] - p["cds_cs"]
                      - p["cds_cs_casc"] - p["cm_cs_casc"])

    # divider
    p["c_top"] = capacitance("rfout", "tank")
    p["g_divider"] = (y("rfout", "rfout") + y("rfout", "tank")).real
    p["c_bottom"] = (y("rfout", "rfout") + y("rfout", "tank")).imag / omega

    # tank at every code, less M4 and the divider, each at its own peak
    for code, peak in tank_frequencies.items():
        currents = column(folder / f"tank_code{code}.txt", peak)
        shunt = currents["tank"] + currents["rfout"]
        p[f"c_tank{code}"] = shunt.imag / (2 * np.pi * peak) - p["cds_cs_casc"]
        p[f"g_tank{code}"] = shunt.real - cs_casc["gds"]

    # checks, printed and not passed to the model
    output = cs["gds"] / (1 + (cs["gm"] + cs["gds"] + gmb) / p["g_degen"])
    p["dc_g_output"] = output * cs_casc["gds"] / (cs_casc["gm"] + cs_casc["gds"] + output)
    p["dc_gm_cg"] = cg["gm"]
    p["ac_gm_cs"] = y("cs_casc", "cs_gate").real
    p["ac_gm_cg_casc"] = -y("interstage", "cg_casc").real - cg_casc["gds"]
    p["ac_gm_cs_casc"] = -y("tank", "cs_casc").real - cs_casc["gds"]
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
    board = [
        "nlna  drfin source interstage tank drfout dvdd vss1 vss2 taigate",
        "xpkg  drfin source interstage tank drfout diref den dtrim0 dtrim1 dtrim2 dvdd vss1 vss2",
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

    two_tone = model_deck("Taigate model two-tone intercept", card, tones.tone_sources(),
                          tones.level_control("model"))
    fixture.run(env, "model_iip3", two_tone)
    result, table = tones.intercept(env.folder, "model")
    return network, result, table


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
    transfer_sweeps(env, code, bias, nets)
    return extract(env.folder, frequency, trim_peaks), transistors, frequency


def main():
    env = fixture.environment()
    check_model()
    code, trim_peaks = fixture.trim(env)
    parameters, transistors, frequency = fit(env, code, trim_peaks)
    network, result, table = model_runs(env, model_card(parameters, code))

    print(f"code = {code}")
    print(f"fit_ghz = {frequency / 1e9:.4f}")
    print(f"transistor_peak_s21_db = {peak_db(transistors):.3f}")
    print(f"model_peak_s21_db = {peak_db(network):.3f}")
    print(f"peak_s21_error_db = {abs(peak_db(network) - peak_db(transistors)):.3f}")
    print(f"model_peak_ghz = {peak_frequency(network) / 1e9:.4f}")
    tones.print_intercept(result, table)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
