"""Reading the project's netlists, for the model bench and the layout scripts: decks with their includes, instances and values."""

import re
from pathlib import Path

from .readers import MeasurementError

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise MeasurementError(f"'{word}' is not a SPICE number")
    return float(match[1]) * SCALES.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and inline comments taken off."""
    lines = []
    for line in text.split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", line.rstrip())
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def flatten(path, root, parents=()):
    """The deck's lines with every .include read in, as signoff reads a bench."""
    path = Path(path)
    if path in parents:
        raise MeasurementError(f"{path} includes itself")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), path.read_text())
    for line in logical_lines(text):
        include = re.match(r"""(?i)\s*\.inc\w*\s+['"]?([^'"\s]+)""", line)
        if include:
            target = Path(include[1]) if Path(include[1]).is_absolute() else path.parent / include[1]
            if not target.is_file():
                raise MeasurementError(f"{path} includes {include[1]}, which is missing")
            yield from flatten(target, root, (*parents, path))
        elif line.strip().lower() != ".end":
            yield line


def subcircuit_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def without_subcircuits(lines, names):
    """The lines less the definitions of the named subcircuits, which the deck takes from elsewhere."""
    skipping = False
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        elif not skipping:
            yield line
        elif head == ".ends":
            skipping = False


def split_instance(words):
    """(nodes, model, parameters) of an x line."""
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if not plain:
        raise MeasurementError(f"'{' '.join(words)}' names no subcircuit")
    return [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def definitions(lines):
    """({name: (ports, instance lines)}, top-level instance lines) of a netlist's subcircuits and x lines."""
    found, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = [[word.lower() for word in words[2:] if "=" not in word], []]
            found[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif head[0] == "x":
            (current[1] if current else top).append(words)
    return {name: tuple(value) for name, value in found.items()}, top


def instance_nets(lines, model):
    """(instance path, {port: flat net}) of the one instance of a subcircuit anywhere in the deck."""
    subcircuits, top = definitions(lines)
    if model not in subcircuits:
        raise MeasurementError(f"the deck does not define {model}")
    found = []

    def search(instances, net, prefix):
        for words in instances:
            nodes, name, _ = split_instance(words)
            nets = [net(node) for node in nodes]
            path = prefix + words[0].lower()
            if name == model:
                found.append((path, dict(zip(subcircuits[model][0], nets))))
            elif name in subcircuits:
                inner = dict(zip(subcircuits[name][0], nets))
                search(subcircuits[name][1], lambda node, inner=inner, path=path: inner.get(node, "0" if node == "0" else f"{path}.{node}"), path + ".")

    search(top, lambda node: node, "")
    if len(found) != 1:
        raise MeasurementError(f"the deck holds {len(found)} instances of {model}, not one")
    return found[0]


def devices(ports_and_lines):
    """[(name, nodes, model, parameter words)] of the x lines of one subcircuit."""
    _, lines = ports_and_lines
    found = []
    for words in lines:
        nodes, model, _ = split_instance(words)
        found.append((words[0], nodes, model, [word for word in words[1:] if "=" in word]))
    return found
