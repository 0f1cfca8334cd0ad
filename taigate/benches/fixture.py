# ==============================================================================
# fixture.py
# Shared ngspice fixture, runner and trim search
# ==============================================================================

import os
import re
import subprocess

import numpy as np
from dataclasses import dataclass
from pathlib import Path

from taigate.touchstone import network_from_wrdata, write_touchstone
from taigate.rf import peak_frequency
from taigate.trim import pick_code

ROOT          = Path(__file__).resolve().parents[2]
OUTSIDE_CELLS = ["ip/coil_q10.sp", "ip/package.sp", "ip/taigate_lna.sp"]
CODES         = range(8)
TRIM_TEMP     = 27.0
TRIM_VDD      = 1.8
BAND_SWEEP    = "lin 241 1.9g 3.1g"
WIDE_SWEEP    = "dec 50 0.1g 40g"
NFET          = "sky130_fd_pr__nfet_01v8"
MIM           = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR      = "sky130_fd_pr__res_"
PORT_OHM      = 50.0
REFERENCE_AMPS = 50e-6

# board coils: all loss in series, or 0.3 ohm of DC resistance
SERIES_COIL   = -1.0
LOW_DC_COIL   = 0.3
COILS         = {"series": SERIES_COIL, "lowdc": LOW_DC_COIL}

# ngspice prints these and still exits 0 in batch mode
FAILURE_MARKERS = re.compile(
    r"(?im)^.*(error|fatal|timestep too small|singular matrix|no such vector|"
    r"simulation\(s\) aborted|cannot compute|undefined|could not find).*$")


class SimulationError(Exception):
    """An ngspice run failed or left its output incomplete."""


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

@dataclass
class Environment:
    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float


def environment():
    """Read the corner that the sign-off tool set up for this run."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run the bench through 'signoff sim'")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return Environment(header, netlist, Path(os.environ["SIGNOFF_DIR"]),
                       os.environ.get("SIGNOFF_CORNER", "unnamed"),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


def header_at(env, temp, vdd, name):
    """Copy the corner header with another temperature and supply.

    The process, resistor, capacitor and mismatch settings stay as the
    corner has them, which is what a die sees on the trim tester.
    """
    text = env.header.read_text()
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"{env.header}: expected one .temp and one .param vdd line")
    path = env.folder / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def available_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source whose available power is dbm."""
    return float(np.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (dbm / 10)))


def output_dbm(amplitude):
    """Power of a sine of this amplitude into the 50 ohm load."""
    return float(10 * np.log10(amplitude ** 2 / (2 * PORT_OHM) / 1e-3))


def trim_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(3)]


def supply_and_trim(code, vdd, ramp=None, coil=SERIES_COIL, enable=None, reference=None,
                    amps=REFERENCE_AMPS):
    """Supply, enable, reference, trim pins and the amplifier on its board.

    With a ramp time the supply, EN, the reference and the asserted trim
    pins all rise together from zero, as they do at power-up. coil is the
    DC resistance of the board coils, or SERIES_COIL for coils whose whole
    loss is in series. enable and reference, if given, replace the values
    of the EN and reference sources, for a power-down run. amps sets the
    reference current otherwise.
    """
    def level(value):
        return f"pwl(0 0 {ramp:g} {value})" if ramp else value

    trim = trim_levels(code, vdd)
    return "\n".join([
        f"vdd   vdd   0 {level('{vdd}')}",
        f"ven   en    0 {enable or level('{vdd}')}",
        f"iref  vdd   iref {reference or level(f'{amps:g}')}",
        *(f"vtrim{bit} trim{bit} 0 {level(f'{value:g}')}" for bit, value in enumerate(trim)),
        f"xdut  rfin rfout iref en trim0 trim1 trim2 vdd 0 taigate_lna rdc={coil:g}"])


def alter_trim(code, vdd):
    return "\n".join(f"alter vtrim{bit} dc={level:g}" for bit, level in enumerate(trim_levels(code, vdd)))


def sparameter_ports():
    return ("vport1 rfin  0 dc 0 ac 1 portnum 1 z0 50\n"
            "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50")


def deck(env, title, header, body, control, netlist=None):
    """A batch deck: the corner header, the listed cells and the coils."""
    includes = [header, netlist or env.netlist] + [ROOT / name for name in OUTSIDE_CELLS]
    return "\n".join([title, *(f".include {path}" for path in includes),
                      ".option num_threads=1", body, ".control", control, ".endc", ".end", ""])


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run(env, name, text):
    """Run one deck in batch mode and return its printed output."""
    path = env.folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env.folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (env.folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    bad = [line for line in FAILURE_MARKERS.findall(log)
           if "warning" not in line.lower() and "no compatibility mode" not in line.lower()]
    if bad:
        raise SimulationError(f"{path}: {bad[0].strip()}")
    return log


def printed(log, name):
    """Value of 'name = number' in an ngspice log, which must be there once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+?),?\s*$", log)
    if len(found) != 1:
        raise SimulationError(f"expected one line '{name} = value', found {len(found)}")
    return float(found[0])


# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------

TOP_NODES = ["rfin", "rfout", "iref", "en", "trim0", "trim1", "trim2", "vdd", "0"]

# board ground and the two ground pins of the die
GROUNDS = {"0", "xdut.vss1", "xdut.vss2"}


def netlist_lines(path):
    """Lines of a SPICE file with continuation lines joined and comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(sources):
    """{name: (ports, [(instance, nodes, model)])} of every subcircuit."""
    cells = {}
    current = None
    for source in sources:
        for line in netlist_lines(source):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = cells.setdefault(words[1].lower(), (ports, []))[1]
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                names = [word.lower() for word in words[1:] if "=" not in word]
                current.append((keyword, names[:-1], names[-1]))
    return cells


def kit_devices(sources, cell, path, mapping):
    """Every kit device below instance path of cell, as (path, model, nodes).

    mapping gives the nodes that the cell's ports connect to. Nodes are the
    names that ngspice gives them in a deck, so v(node) reads each terminal.
    """
    cells = subcircuits(sources)

    def walk(cell, path, mapping):
        if cell not in cells:
            raise SimulationError(f"subcircuit {cell} is not defined in the netlists")
        ports, instances = cells[cell]
        if len(ports) != len(mapping):
            raise SimulationError(f"{path}: {cell} has {len(ports)} ports, given {len(mapping)}")
        nodes = dict(zip(ports, mapping))

        def node(name):
            return nodes.get(name, "0" if name == "0" else f"{path}.{name}")

        for instance, names, model in instances:
            if model.startswith("sky130_fd_pr__"):
                yield f"{path}.{instance}", model, [node(name) for name in names]
            else:
                yield from walk(model, f"{path}.{instance}", [node(name) for name in names])

    return list(walk(cell.lower(), path, mapping))


def amplifier(env):
    """Every kit device of the amplifier in a bench deck, as (path, model, nodes)."""
    sources = [env.netlist] + [ROOT / name for name in OUTSIDE_CELLS]
    return kit_devices(sources, "taigate_lna", "xdut", TOP_NODES)


def nfets_of(kit):
    """The nfets of a kit device list, as (path, [drain, gate, source, body])."""
    found = [(path, nodes) for path, model, nodes in kit if model == NFET]
    for path, nodes in found:
        if len(nodes) != 4:
            raise SimulationError(f"{path}: an nfet needs 4 nodes, has {len(nodes)}")
    if not found:
        raise SimulationError("no nfet found under taigate_lna")
    return found


def net_name(nodes):
    """A device's name from its nets, which reads alike in schematic and extraction."""
    return "__".join(short_name(node) for node in nodes)


def device_groups(kit):
    """{name: (first device path, [drain, gate, source, body])} of a kit device list.

    An extracted layout lists every finger as a device, with drain and
    source in either order, so fingers that share their nets form one group
    that is measured once. A group is named after its drain, gate and source
    nets. Dummies, whose drain and source are one net, are left out.
    """
    groups = {}
    for path, (drain, gate, source, body) in nfets_of(kit):
        if drain == source:
            continue
        key = (tuple(sorted((drain, source))), gate, body)
        if key not in groups:
            groups[key] = (net_name([drain, gate, source]), path, [drain, gate, source, body])
    return {name: (path, nodes) for name, path, nodes in groups.values()}


def device_names(kit, groups):
    """{device path: name from its nets} of every device of a kit device list.

    Parallel fingers and resistor units share a name, so their noise adds
    up under it. An extracted device that is itself a kit subcircuit, such
    as res_high_po_0p69, is found by the longest path that names it.
    """
    names = {}
    by_nodes = {tuple(nodes): name for name, (_, nodes) in groups.items()}
    for path, model, nodes in kit:
        if model == NFET:
            drain, gate, source, body = nodes
            names[path] = by_nodes.get((drain, gate, source, body)) \
                or by_nodes.get((source, gate, drain, body)) or net_name(nodes[:3])
        else:
            names[path] = net_name(sorted(nodes[:2]))
    return names


def name_of(path, names):
    """The name of the device at path, or of the nearest device above it."""
    parts = path.split(".")
    for end in range(len(parts), 0, -1):
        if ".".join(parts[:end]) in names:
            return names[".".join(parts[:end])]
    return short_name(path)


def switches(kit, groups):
    """Names of the device groups that switch trim units.

    A trim switch is the only nfet with a channel terminal on a MIM's
    bottom plate other than ground. Extraction cannot name the inner nets
    of interchangeable units, so the rule goes by connection, not by name.
    """
    plates = {nodes[1] for _, model, nodes in kit if model == MIM} - GROUNDS
    return {name for name, (_, (drain, _, source, _)) in groups.items()
            if drain in plates or source in plates}


def enable_nets(kit, enable="xdut.den"):
    """The EN pin and every net that kit resistors join to it, short of a ground."""
    resistors = [nodes[:2] for _, model, nodes in kit if model.startswith(RESISTOR)]
    nets = {enable}
    grown = True
    while grown:
        grown = False
        for ends in resistors:
            if len(set(ends) & nets) == 1 and not set(ends) & GROUNDS:
                nets |= set(ends)
                grown = True
    return nets


def enable_logic(kit, groups, enable="xdut.den"):
    """Names of the device groups of the enable logic.

    These are the inverters, gated by an enable net with one channel
    terminal on a ground, and the clamps gated by the nets that the
    inverters drive. They switch in their linear region. A cascode or a
    follower gated from EN through a resistor has no channel terminal on a
    ground and is left out. Like switches(), the rule goes by connection,
    so it reads alike in schematic and extraction.
    """
    gates = enable_nets(kit, enable)
    inverters = {name: nodes for name, (_, nodes) in groups.items()
                 if nodes[1] in gates and {nodes[0], nodes[2]} & GROUNDS}
    driven = {net for nodes in inverters.values() for net in (nodes[0], nodes[2])} - GROUNDS
    clamps = {name for name, (_, nodes) in groups.items() if nodes[1] in driven}
    return set(inverters) | clamps


def device_vector(path, quantity):
    return f"@m.{path}.m{NFET}[{quantity}]"


def short_name(path):
    return path.replace("xdut.xcore.", "").replace("xdut.", "").replace(".", "_")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def sweep_codes(env, header, vdd, name, wide=False, codes=CODES, coil=SERIES_COIL,
                reference=REFERENCE_AMPS):
    """S-parameters of the codes, all eight by default; returns {code: (band, wide or None)}."""
    control = []
    for code in codes:
        control += [alter_trim(code, vdd), f"sp {BAND_SWEEP}",
                    f"wrdata {name}_band_{code}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
        if wide:
            control += [f"sp {WIDE_SWEEP}",
                        f"wrdata {name}_wide_{code}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    body = supply_and_trim(0, vdd, coil=coil, amps=reference) + "\n" + sparameter_ports()
    run(env, name, deck(env, f"Taigate {name} sweep", header, body, "\n".join(control)))
    networks = {}
    for code in codes:
        band = network_from_wrdata(env.folder / f"{name}_band_{code}.txt")
        write_touchstone(band, env.folder / f"{name}_band_{code}.s2p")
        wide_network = None
        if wide:
            wide_network = network_from_wrdata(env.folder / f"{name}_wide_{code}.txt")
            write_touchstone(wide_network, env.folder / f"{name}_wide_{code}.s2p")
        networks[code] = (band, wide_network)
    return networks


def trim(env, coil=SERIES_COIL, name="trim"):
    """Pick the code at the trim tester's 27 C and 1.8 V, on this corner's die.

    Returns the code and the peak frequency of each code there.
    """
    header = header_at(env, TRIM_TEMP, TRIM_VDD, "trim_header.spice")
    networks = sweep_codes(env, header, TRIM_VDD, name, coil=coil)
    peaks = {code: peak_frequency(band) for code, (band, _) in networks.items()}
    return pick_code(peaks), peaks
