"""The model bench at one corner: the transistors after trim, block runs on the extracted core, and the
Verilog-A model fed from them.

    python3 -m leyra.model

signoff runs it once per corner from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Every deck runs in SIGNOFF_DIR. Figures go to stdout as 'name = number', and
anything that fails ends the run with an 'error:' line and exit code 1.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_fit
from .netlist_reader import definitions, devices, flatten, instance_nets, logical_lines, spice_number, split_instance, subcircuit_names, without_subcircuits
from .readers import MeasurementError, wrdata

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.sp"
TRIM_FIRST = ROOT / "benches" / "trim_first.sp"
MODEL_SOURCE = ROOT / "model" / "leyra_da.va"
MODEL_OSDI = ROOT / "build" / "model" / "leyra_da.osdi"

CORE = "da_core"
LINES = "da_lines"
SWITCH = "bypass_switch"
SWITCH_COUPLING = 0.01
TONE_HZ = 6.5e9
LEVELS_DBM = (-30.0, -20.0)
TRANSISTOR_LEVEL_DBM = LEVELS_DBM[1]
TWO_TONE_WINDOW_S = 10e-9
MODEL_SETTLE_S = 8e-9
TRANSISTOR_SETTLE_S = 5e-9
SLOPE_TOLERANCE = 0.3
DRIVE_VOLTS = (0.01, 0.02, 0.03)
CUBIC_RESIDUAL = 0.002

CELLS = [("b1", "c1"), ("b2", "c2"), ("b3", "c3"), ("b4", "c4")]

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such vector|no such command|is not a valid .* line|^Undefined parameter|"
                   r"Unable to open|cannot open|^Too (few|many) parameters|could not find|unknown subckt", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.header_text = self.header.read_text()
        self.netlist_text = self.netlist.read_text()

    def run(self, name, text):
        """Run one deck in the bench's folder and return its log, or fail on any error."""
        deck = self.folder / f"{name}.sp"
        log, messages = self.folder / f"{name}.log", self.folder / f"{name}.err"
        deck.write_text(text)

        # stderr goes to a file of its own, since a message can land in the middle of a printed number
        with log.open("w") as output, messages.open("w") as errors:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output, stderr=errors,
                                  stdin=subprocess.DEVNULL, timeout=600)
        text = log.read_text(errors="replace")
        failed = [line.strip() for line in (text + messages.read_text(errors="replace")).split("\n") if ERROR.search(line)]
        if done.returncode or failed:
            raise MeasurementError(f"{deck.name}: {failed[0] if failed else f'ngspice exit code {done.returncode}'} (see {log})")
        return text

    def title(self, words):
        return f"leyra-span model bench, {words}\n.include \"{self.header}\"\n.include \"{self.netlist}\"\n"

    def corner_params(self):
        """The header's .param lines again after the deck, since the last .param wins, as in signoff's own decks."""
        lines = [line for line in self.header_text.split("\n") if line.lower().startswith(".param")]
        return "\n".join(lines + [".param " + " ".join(f"model_spare{n}=0" for n in range(100))]) + "\n"


def printed(log, names):
    """The last value printed under each name; a name that was never printed fails."""
    found = {name.lower(): float(value) for name, value in VALUE.findall(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no value for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not all(map(math.isfinite, values.values())):
        raise MeasurementError("ngspice printed a value that is not finite")
    return values


def one_point(path, vectors):
    """The complex values of a wrdata file that holds one frequency, 6.5 GHz."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 3 * vectors:
        raise MeasurementError(f"{path} should hold one row of {vectors} complex values")
    try:
        row = [float(word) for word in rows[0]]
    except ValueError:
        raise MeasurementError(f"{path} is not a row of numbers") from None
    if not all(map(math.isfinite, row)) or any(abs(row[3 * n] - TONE_HZ) > 1 for n in range(vectors)):
        raise MeasurementError(f"{path} is not a finite row at {TONE_HZ:g} Hz")
    return [complex(row[3 * n + 1], row[3 * n + 2]) for n in range(vectors)]


def cosim_links(lines, folder):
    """Link each Icarus image into the run folder, because ngspice lowers the case of a path in sim_args."""
    result = []
    for line in lines:
        match = re.search(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', line)
        if match and "ivlng" in line:
            image = Path(match[2])
            if not image.is_file():
                raise MeasurementError(f"{image} is missing: run make rtl")
            link = folder / f"cosim_{image.stem.lower()}.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(image)
            line = line[:match.start(2)] + f"./{link.name}" + line[match.end(2):]
        result.append(line)
    return result


# core and its named devices

def core_definition(bench):
    subcircuits, _ = definitions(logical_lines(bench.netlist_text))
    if CORE not in subcircuits:
        raise MeasurementError(f"{bench.netlist} holds no {CORE}")
    return subcircuits[CORE]


def named_devices(core):
    """{element: [(model, parameters, first node, second node, other nodes)]} of the terminations, bypasses, dc blocks and arms."""
    ports = set(core[0])
    found = devices(core)

    def between(model, first, second):
        matches = [(model, words, nodes[0], nodes[1], nodes[2:]) for _, nodes, kind, words in found
                   if kind == model and {nodes[0], nodes[1]} == {first, second}]
        return [(kind, words, first, second, rest) for kind, words, _, _, rest in matches]

    collector_term = [(nodes, words) for _, nodes, kind, words in found if kind == "rsil" and "pc0" in nodes[:2]]
    if len(collector_term) != 1:
        raise MeasurementError(f"{CORE} has {len(collector_term)} rsil devices on pc0, not one")
    nodes, words = collector_term[0]
    bypass_node = nodes[1] if nodes[0] == "pc0" else nodes[0]
    if bypass_node in ports:
        raise MeasurementError(f"the collector termination ends on the port {bypass_node}, not on its bypass")
    named = {
        "r_base_term": between("rsil", "pb5", "vb1"),
        "r_collector_term": [("rsil", words, "pc0", bypass_node, nodes[2:])],
        "c_base_bypass": between("cap_cmim", "vb1", "vss"),
        "c_collector_bypass": between("cap_cmim", bypass_node, "vss"),
        "c_block_in": between("cap_cmim", "rfin", "pb0"),
        "c_block_out": between("cap_cmim", "pc5", "rfout"),
        "c_arm_b0": between("cap_cmim", "pb0", "ab0"),
        "c_arm_b5": between("cap_cmim", "pb5", "ab5"),
        "c_arm_c0": between("cap_cmim", "pc0", "ac0"),
        "c_arm_c5": between("cap_cmim", "pc5", "ac5"),
    }
    if empty := [name for name, parts in named.items() if not parts]:
        raise MeasurementError(f"{CORE} has no device for {', '.join(empty)}")
    return named, bypass_node


def input_devices(core):
    """The probe name of each cell's input HBT, the npn13g2 whose base is the cell's base-line node."""
    probes = []
    for base, _ in CELLS:
        matches = [name for name, nodes, kind, _ in devices(core) if kind.startswith("npn13g2") and nodes[1] == base]
        if len(matches) != 1:
            raise MeasurementError(f"{CORE} has {len(matches)} npn13g2 with its base on {base}, not one")
        probes.append(f"{matches[0].lower()}.qnpn13g2")
    return probes


# transistors

def transistors(bench, core, internal):
    """Trim search, then S21 at 6.5 GHz and the operating point with the code held."""
    own = subcircuit_names(bench.netlist_text)
    lines = list(without_subcircuits(flatten(HARNESS, ROOT), own))
    path, nets = instance_nets(logical_lines(bench.netlist_text) + lines, CORE)
    if set(nets) != set(core[0]):
        raise MeasurementError(f"{CORE} in the deck has other ports than in {bench.netlist}")
    nets = {port: net for port, net in nets.items() if net != "0"}
    nets |= {node: f"{path}.{node}" for node in internal}
    search = list(without_subcircuits(flatten(TRIM_FIRST, ROOT), own))
    text = bench.title("transistors after the trim search") + "\n".join(cosim_links(lines, bench.folder)) + "\n"

    # the second tone sits in series with the input port, where it is a short for the s-parameters
    emf = f"{{trim_hold < 0 ? 0 : {tone_emf(TRANSISTOR_LEVEL_DBM):.10g}}}"
    text += f"vrfin rfin tone2 dc 0 ac 1 portnum 1 z0 50 sin(0 {emf} {model_fit.TWO_TONE_HZ[0]:g})\nvtone2 tone2 0 dc 0 sin(0 {emf} {model_fit.TWO_TONE_HZ[1]:g})\n"
    text += "vrfout rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
    text += "\n".join(search) + "\n.control\n"
    text += f"sp lin 1 {TONE_HZ:g} {TONE_HZ:g}\nwrdata transistors_sp.dat S_1_1 S_2_1 S_1_2 S_2_2\n"
    text += "op\n" + "".join(f"let bias_{node} = v({net})\n" for node, net in nets.items())
    text += "print " + " ".join(f"bias_{node}" for node in nets) + "\n"
    settle, window = TRANSISTOR_SETTLE_S, TWO_TONE_WINDOW_S
    text += f"save v(rfout)\ntran 2p {settle + window:.6g} 0 2p\nwrdata transistors_two_tone.dat v(rfout)\n.endc\n"
    text += bench.corner_params() + ".end\n"
    log = bench.run("transistors", text)
    time, (output,) = wrdata(bench.folder / "transistors_two_tone.dat", 1)
    tones = model_fit.two_tone_powers(time, output, settle, settle + window)
    found = printed(log, ["trim_code", "cell1_ic_ma", "cell2_ic_ma", "cell3_ic_ma", "cell4_ic_ma"])
    bias = printed(log, [f"bias_{node}" for node in nets])
    _, s21, _, _ = one_point(bench.folder / "transistors_sp.dat", 4)
    return {"code": found["trim_code"], "cells_ma": [found[f"cell{n}_ic_ma"] for n in range(1, 5)],
            "s21": s21, "bias": {node: bias[f"bias_{node}"] for node in nets}, "two_tone": tones}


# block runs on the extracted core

def forced_core(core, bias, drives=None):
    """The extracted core with every port held by a source at its operating point."""
    drives = drives or {}
    ports = core[0]
    text = "xcore " + " ".join("0" if port == "vss" else port for port in ports) + f" {CORE}\n"
    for port in ports:
        if port != "vss":
            text += f"vp_{port} {port} 0 dc {bias[port]:.10g} {drives.get(port, 'ac 0')}\n"
    return text


def signal_ports(core):
    return [port for port in core[0] if port not in ("vss", "vcas")]


def port_admittances(bench, core, bias, probes):
    """Y between the core's signal ports at 6.5 GHz, vcas and vss held at ground, and each cell's current."""
    ports = signal_ports(core)
    text = bench.title("port admittances of the extracted core") + forced_core(core, bias)
    text += ".control\nop\n"
    text += "".join(f"let block_cell{n}_ma = 1000*@q.xcore.{probe}[ic]\n" for n, probe in enumerate(probes, 1))
    text += "print " + " ".join(f"block_cell{n}_ma" for n in range(1, 5)) + "\n"
    currents = " ".join(f"i(vp_{port})" for port in ports)
    for port in ports:
        text += f"alter @vp_{port}[acmag] = 1\nac lin 1 {TONE_HZ:g} {TONE_HZ:g}\nwrdata y_{port}.dat {currents}\nalter @vp_{port}[acmag] = 0\n"
    text += ".endc\n" + bench.corner_params() + ".end\n"
    log = bench.run("core_admittances", text)
    cells = printed(log, [f"block_cell{n}_ma" for n in range(1, 5)])
    matrix = np.zeros((len(ports), len(ports)), dtype=complex)
    for column, port in enumerate(ports):
        matrix[:, column] = [-value for value in one_point(bench.folder / f"y_{port}.dat", len(ports))]
    return ports, matrix, [cells[f"block_cell{n}_ma"] for n in range(1, 5)]


def compression(bench, core, bias):
    """Fundamental collector current of every cell for each base-node drive, all four cells at once."""
    bases = [base for base, _ in CELLS]
    drives = {base: f"sin({bias[base]:.10g} {{drive}} {TONE_HZ:g})" for base in bases}
    settle, window = 2e-9, 8 / TONE_HZ
    text = bench.title("cell compression on the extracted core") + ".param drive=0\n" + forced_core(core, bias, drives)
    text += ".option reltol=1e-6 abstol=1e-14 vntol=1e-9\n.control\n"
    currents = " ".join(f"i(vp_{collector})" for _, collector in CELLS)
    for number, volts in enumerate(DRIVE_VOLTS):
        text += f"alterparam drive = {volts:g}\nreset\nsave {currents}\n"
        text += f"tran 0.25p {settle + window:.6g} 0 0.25p\nwrdata drive{number}.dat {currents}\ndestroy all\n"
    text += ".endc\n" + bench.corner_params() + ".end\n"
    bench.run("core_compression", text)
    fundamentals = np.zeros((len(DRIVE_VOLTS), len(CELLS)))
    for number in range(len(DRIVE_VOLTS)):
        time, records = wrdata(bench.folder / f"drive{number}.dat", len(CELLS))
        for cell, record in enumerate(records):
            fundamentals[number, cell] = abs(model_fit.tones(time, record, [TONE_HZ], settle, settle + window)[0])
    return [model_fit.cubic(DRIVE_VOLTS, fundamentals[:, cell]) for cell in range(len(CELLS))]


def device_admittances(bench, named, bias):
    """Each named device alone at its operating point, at 6.5 GHz."""
    text = bench.title("terminations, bypasses, dc blocks and arms as extracted")
    sources = []
    for element, parts in named.items():
        for number, (model, words, first, second, others) in enumerate(parts):
            tag = f"{element}_{number}"
            high, low = (0.0 if node == "vss" else bias[node] for node in (first, second))
            text += f"vd_{tag} a_{tag} 0 dc {high:.10g} ac 1\nvl_{tag} b_{tag} 0 dc {low:.10g}\n"
            text += f"x_{tag} a_{tag} b_{tag} {' '.join('0' for _ in others)} {model} {' '.join(words)}\n"
            sources.append((element, tag))
    text += ".control\n" + f"ac lin 1 {TONE_HZ:g} {TONE_HZ:g}\n"
    text += "wrdata devices.dat " + " ".join(f"i(vd_{tag})" for _, tag in sources) + "\n.endc\n"
    text += bench.corner_params() + ".end\n"
    bench.run("devices", text)
    found = {}
    for (element, _), current in zip(sources, one_point(bench.folder / "devices.dat", len(sources))):
        found[element] = found.get(element, 0j) - current
    return found


def switch_admittances(bench, bias):
    """Admittances that the open bypass switch adds at pb5 and rfout, at 6.5 GHz with through low.

    The switch is measured alone with both ends held at their operating points, and its transfer
    admittance must be small beside both ends' own, so that the model can take it as two shunts.
    """
    own = subcircuit_names(bench.netlist_text)
    lines = logical_lines(bench.netlist_text) + list(without_subcircuits(flatten(HARNESS, ROOT), own))
    _, core_nets = instance_nets(lines, CORE)
    _, switch_nets = instance_nets(lines, SWITCH)
    ends = ("pb5", "rfout")
    if [switch_nets.get(end) for end in ends] != [core_nets.get(end) for end in ends]:
        raise MeasurementError(f"{SWITCH} does not join the core's pb5 and rfout, where the model puts it")

    text = bench.title("the open bypass switch")
    for end in ends:
        text += f"vs_{end} {end} 0 dc {bias[end]:.10g} ac 0\n"
    text += "vs_vddl vddl 0 dc {vddl}\nvs_through through 0 dc 0\n"
    text += f"xswitch pb5 rfout through vddl 0 {SWITCH}\n.control\n"
    for end in ends:
        text += f"alter @vs_{end}[acmag] = 1\nac lin 1 {TONE_HZ:g} {TONE_HZ:g}\n"
        text += f"wrdata switch_{end}.dat i(vs_pb5) i(vs_rfout)\nalter @vs_{end}[acmag] = 0\n"
    text += ".endc\n" + bench.corner_params() + ".end\n"
    bench.run("switch_admittances", text)
    matrix = np.zeros((2, 2), dtype=complex)
    for column, end in enumerate(ends):
        matrix[:, column] = [-value for value in one_point(bench.folder / f"switch_{end}.dat", 2)]
    if abs(matrix[0, 1]) > SWITCH_COUPLING * min(abs(matrix[0, 0]), abs(matrix[1, 1])):
        raise MeasurementError(f"the open switch couples pb5 to rfout by {abs(matrix[0, 1]):.3g} S, too much to leave out")
    return {"pb5": matrix[0, 0], "rfout": matrix[1, 1]}


# netlist values of the lumped lines

def line_values(bench):
    """Model parameters of the line inductors and the choke, from the netlists that the deck reads."""
    own = subcircuit_names(bench.netlist_text)
    lines = list(without_subcircuits(flatten(HARNESS, ROOT), own))
    subcircuits, _ = definitions(lines)
    _, core_nets = instance_nets(logical_lines(bench.netlist_text) + lines, CORE)
    _, line_nets = instance_nets(lines, LINES)
    to_port = {net: port for port, net in core_nets.items()}
    inductor = subcircuits.get("line_inductor")
    choke = subcircuits.get("choke")
    if not inductor or not choke or LINES not in subcircuits:
        raise MeasurementError("the deck does not define line_inductor, choke and da_lines")

    groups = {
        "l_base": [("b1", "b2"), ("b2", "b3"), ("b3", "b4")], "l_base_end": [("pb0", "b1"), ("b4", "pb5")],
        "l_base_arm": [("ab0", "vss"), ("ab5", "vss")],
        "l_collector": [("c1", "c2"), ("c2", "c3"), ("c3", "c4")], "l_collector_end": [("pc0", "c1"), ("c4", "pc5")],
        "l_collector_arm": [("ac0", "vss"), ("ac5", "vss")],
    }
    found, chokes = {}, []
    for words in subcircuits[LINES][1]:
        nodes, kind, parameters = split_instance(words)
        nets = [line_nets.get(node, node) for node in nodes]
        ends = tuple("vss" if net == "0" else to_port.get(net, net) for net in nets)
        if kind == "choke":
            chokes.append(ends)
            continue
        if kind != "line_inductor":
            raise MeasurementError(f"{LINES} holds {kind}, which the model does not have")
        value = spice_number(parameters.get("l", "0.53n"))
        group = [name for name, pairs in groups.items() if ends in pairs or ends[::-1] in pairs]
        if len(group) != 1:
            raise MeasurementError(f"the line inductor {words[0]} between {ends[0]} and {ends[1]} has no place in the model")
        found.setdefault(group[0], []).append(value)
    for name, pairs in groups.items():
        values = found.get(name, [])
        if len(values) != len(pairs) or max(values) - min(values) > 1e-15:
            raise MeasurementError(f"the model takes one value for {name}, and {LINES} has {values}")
    if len(chokes) != 1 or "pc0" not in chokes[0]:
        raise MeasurementError(f"{LINES} should hold one choke on pc0")
    values = {name: values[0] for name, values in found.items()}

    body = "\n".join(lines_of(lines, "line_inductor"))
    w0 = re.search(r"(?im)^\s*\.param\s+w0\s*=\s*\{([^}]*)\}", body)
    shapes = [re.search(r"(?im)^\s*rs\s+a\s+mid\s+\{\s*w0\s*\*\s*l\s*/\s*20\s*\}", body),
              re.search(r"(?im)^\s*l1\s+mid\s+b\s+\{\s*l\s*\}", body),
              re.search(r"(?im)^\s*rp\s+a\s+b\s+\{\s*20\s*\*\s*w0\s*\*\s*l\s*\}", body)]
    if not w0 or not all(shapes):
        raise MeasurementError("line_inductor no longer reads rs = w0 l/20, rp = 20 w0 l, as the model does")
    values["f_q"] = arithmetic(w0[1]) / (2 * math.pi)

    body = "\n".join(lines_of(lines, "choke"))
    parts = {name: re.search(rf"(?im)^\s*{name}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body) for name in ("rs", "l1", "rp")}
    if not all(parts.values()):
        raise MeasurementError("the choke is no longer rs, l1 and rp")
    values["r_choke_series"] = spice_number(parts["rs"][3])
    values["l_choke"] = spice_number(parts["l1"][3])
    values["r_choke_parallel"] = spice_number(parts["rp"][3])
    return values


def lines_of(lines, name):
    inside = False
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            return
        elif inside:
            yield line


def arithmetic(expression):
    if not re.fullmatch(r"[0-9.eE+\-*/() ]+", expression):
        raise MeasurementError(f"'{expression}' is not plain arithmetic")
    return float(eval(expression, {"__builtins__": {}}))


# parameters

def parameters(ports, matrix, cubics, elements, lines, switch):
    """Every parameter of the model, each from a block run or a netlist value."""
    found = dict(lines)
    for element, admittance in elements.items():
        resistance, capacitance = model_fit.series_element(admittance, TONE_HZ)
        found[element] = resistance if element.startswith("r_") else capacitance
    if not all(math.isfinite(value) and value > 0 for value in found.values()):
        raise MeasurementError(f"a device of the core has no positive value: {found}")

    shunts, cells = model_fit.decompose(ports, matrix, CELLS)
    terminated = 1 / (found["r_collector_term"] + 1 / elements["c_collector_bypass"])
    shunts["pc0"] -= terminated
    shunts["vb1"] -= elements["c_base_bypass"]
    for node, admittance in switch.items():
        shunts[node] += admittance
    for node in ("rfin", "pb0", "ab0", "pb5", "ab5", "vb1", "pc0", "ac0", "pc5", "ac5", "rfout"):
        found[f"g_{node}"], found[f"c_{node}"] = model_fit.shunt(shunts[node], TONE_HZ)
    for number, (cell, (gm, g3, _)) in enumerate(zip(cells, cubics), 1):
        found[f"gm{number}"], found[f"tau{number}"] = model_fit.lag(cell["gm"], TONE_HZ)
        found[f"k3_{number}"] = g3 / gm
        found[f"gb{number}"], found[f"cb{number}"] = model_fit.shunt(shunts[cell["base"]], TONE_HZ)
        found[f"gc{number}"], found[f"cc{number}"] = model_fit.shunt(shunts[cell["collector"]], TONE_HZ)
        found[f"gf{number}"], found[f"cf{number}"] = model_fit.shunt(cell["feedback"], TONE_HZ)

    declared = re.findall(r"\b(\w+)\s*=\s*[-0-9.e]+", " ".join(re.findall(r"(?m)^\s*parameter real (.*);", MODEL_SOURCE.read_text())))
    if missing := sorted(set(declared) - set(found)):
        raise MeasurementError(f"no block run or netlist gives the model's {', '.join(missing)}")
    if unknown := sorted(set(found) - set(declared)):
        raise MeasurementError(f"the model has no parameter {', '.join(unknown)}")
    kept = [("rfin", "pb0"), ("pc5", "rfout"), ("pb0", "ab0"), ("pb5", "ab5"), ("pc0", "ac0"), ("pc5", "ac5"), ("pb5", "vb1"), *CELLS]
    pair, branch = model_fit.strongest_coupling(ports, matrix, kept)
    return found, cells, pair, branch


# the model

def model_card(values):
    return ".model leyra_amp leyra_da " + " ".join(f"{name}={value:.10g}" for name, value in sorted(values.items())) + "\n"


def model_deck(values, words, body):
    if not MODEL_OSDI.is_file():
        raise MeasurementError(f"{MODEL_OSDI} is missing: run make model")
    text = f"leyra-span Verilog-A model, {words}\n" + model_card(values) + "namp rfin rfout 0 leyra_amp\n" + body
    return text.replace(".control\n", f".control\npre_osdi {MODEL_OSDI}\n", 1) + ".end\n"


def model_s21(bench, values):
    body = "vrfin rfin 0 dc 0 ac 1 portnum 1 z0 50\nvrfout rfout 0 dc 0 ac 0 portnum 2 z0 50\n.control\n"
    body += f"sp lin 1 {TONE_HZ:g} {TONE_HZ:g}\nwrdata model_sp.dat S_1_1 S_2_1 S_1_2 S_2_2\n.endc\n"
    bench.run("model_sp", model_deck(values, "S-parameters at 6.5 GHz", body))
    _, s21, _, _ = one_point(bench.folder / "model_sp.dat", 4)
    return s21


def model_two_tone(bench, values, level_dbm):
    """Output tones of a two-tone test, each tone of level_dbm available from 50 ohm."""
    emf = tone_emf(level_dbm)
    settle, window = MODEL_SETTLE_S, TWO_TONE_WINDOW_S
    body = f"vtone1 source between dc 0 sin(0 {emf:.10g} {model_fit.TWO_TONE_HZ[0]:g})\n"
    body += f"vtone2 between 0 dc 0 sin(0 {emf:.10g} {model_fit.TWO_TONE_HZ[1]:g})\n"
    body += "rsource source rfin 50\nrload rfout 0 50\n.option reltol=1e-7 abstol=1e-15 vntol=1e-10\n"
    name = f"model_two_tone_{abs(level_dbm):g}dbm"
    body += f".control\nsave v(rfout)\ntran 1p {settle + window:.6g} 0 1p\nwrdata {name}.dat v(rfout)\n.endc\n"
    bench.run(name, model_deck(values, f"two tones of {level_dbm:g} dBm", body))
    time, (output,) = wrdata(bench.folder / f"{name}.dat", 1)
    return model_fit.two_tone_powers(time, output, settle, settle + window)


def tone_emf(level_dbm):
    """Peak EMF of a 50 ohm source that makes this power available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def run(bench):
    core = core_definition(bench)
    named, bypass_node = named_devices(core)
    probes = input_devices(core)
    lines = line_values(bench)

    measured = transistors(bench, core, [bypass_node])
    bias = measured["bias"]
    ports, matrix, block_cells = port_admittances(bench, core, bias, probes)
    for transient, block in zip(measured["cells_ma"], block_cells):
        if abs(block / transient - 1) > 0.01:
            raise MeasurementError(f"the block run's cell carries {block:.4g} mA against {transient:.4g} mA after trim, so its bias is not the trimmed one")
    cubics = compression(bench, core, bias)
    if (worst := max(residual for _, _, residual in cubics)) > CUBIC_RESIDUAL:
        raise MeasurementError(f"the cubic fits the cells' fundamentals only within {worst:.2%}, so the drives are not well below compression")
    elements = device_admittances(bench, named, bias)
    switch = switch_admittances(bench, bias)
    values, cells, pair, branch = parameters(ports, matrix, cubics, elements, lines, switch)
    (bench.folder / "model_params.json").write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")

    s21 = model_s21(bench, values)
    lower, upper = (model_two_tone(bench, values, level) for level in LEVELS_DBM)
    slopes = [model_fit.slope(LEVELS_DBM[0], LEVELS_DBM[1], lower["products"][side], upper["products"][side]) for side in (0, 1)]
    worst_slope = max(slopes, key=lambda value: abs(value - 3))
    if abs(worst_slope - 3) > SLOPE_TOLERANCE:
        raise MeasurementError(f"the third-order products rise {worst_slope:.3f} dB per dB, not 3, so the levels are not below compression")
    iip3 = model_fit.two_tone(LEVELS_DBM[0], *lower["fundamental"], *lower["products"])
    transistor_tones = measured["two_tone"]

    gm = [abs(cell["gm"]) for cell in cells]
    g3 = [cubic[1] for cubic in cubics]
    cell_ip3 = [model_fit.input_ip3_volts(cubic[0], cubic[1]) for cubic in cubics]
    transistor_db, model_db = 20 * math.log10(abs(measured["s21"])), 20 * math.log10(abs(s21))
    figures = {
        "s21_error_db": abs(model_db - transistor_db),
        "iip3_dbm": iip3,
        "s21_model_db": model_db,
        "s21_transistors_db": transistor_db,
        "s21_phase_error_deg": math.degrees(np.angle(s21 / measured["s21"])),
        "gm_ms": 1e3 * float(np.mean(gm)),
        "gm_phase_deg": float(np.degrees(np.mean([np.angle(cell["gm"]) for cell in cells]))),
        "g3_ma_per_v3": 1e3 * float(np.mean(g3)),
        "cell_iip3_dbm": model_fit.dbm(float(np.mean(cell_ip3))),
        "trim_code": measured["code"],
        "im3_slope": worst_slope,
        "model_iip3_m20_dbm": model_fit.two_tone(LEVELS_DBM[1], *upper["fundamental"], *upper["products"]),
        "transistors_iip3_m20_dbm": model_fit.two_tone(TRANSISTOR_LEVEL_DBM, *transistor_tones["fundamental"], *transistor_tones["products"]),
        "base_node_ff": 1e15 * float(np.mean([values[f"cb{n}"] for n in range(1, 5)])),
        "collector_node_ff": 1e15 * float(np.mean([values[f"cc{n}"] for n in range(1, 5)])),
        "r_base_term_ohm": values["r_base_term"],
        "r_collector_term_ohm": values["r_collector_term"],
        "coupling_left_out_ff": 1e15 * abs(branch) / (2 * math.pi * TONE_HZ),
        "switch_pb5_ff": 1e15 * switch["pb5"].imag / (2 * math.pi * TONE_HZ),
        "switch_rfout_ff": 1e15 * switch["rfout"].imag / (2 * math.pi * TONE_HZ),
    }
    for number, current in enumerate(measured["cells_ma"], 1):
        figures[f"cell{number}_ic_ma"] = current
    return figures, pair


def main():
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        print(f"error: {missing} is not set; signoff runs this bench")
        return 1
    try:
        figures, pair = run(Bench(folder, header, netlist))
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"the largest coupling left out of the model joins {pair[0]} and {pair[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
