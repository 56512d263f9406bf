"""Largest gate-source, gate-drain and drain-source voltage of every MOS, grouped by block."""

import re
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))


def logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes and model of an x line: every token before the first parameter but the last."""
    tokens = [token for token in re.sub(r"[\[\]]", " ", line).split()]
    plain = []
    for token in tokens:
        if "=" in token:
            break
        plain.append(token)
    if len(plain) < 3:
        raise ValueError(f"cannot read the instance '{line}'")
    return plain[0], plain[1:-1], plain[-1]


def read_subcircuits(paths):
    """Subcircuits of the given files: name -> (ports, [x lines])."""
    subcircuits, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(f"{path}: .ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                current[2].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def flatten(top_lines, subcircuits):
    """Every MOS below the top-level x lines: (block, path, model, [d, g, s] node paths)."""
    devices = []

    def walk(line, prefix, nets, block):
        name, nodes, model = instance(line)
        path = prefix + name
        nodes = [nets.get(node, node) for node in nodes]
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes")
            devices.append((block, path, model, nodes[:3]))
        elif model in subcircuits:
            ports, lines = subcircuits[model]
            if len(ports) != len(nodes):
                raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
            inner = dict(zip(ports, nodes))
            for child in lines:
                child_nodes = instance(child)[1]
                local = {node: inner.get(node, f"{path}.{node}") for node in child_nodes}
                walk(child, path + ".", local, model)

    for line in top_lines:
        walk(line, "", {}, "top")
    return devices


def read_raw(path):
    """Node voltages of an ngspice binary raw file with one real plot: name -> samples."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header
              if ":" in line and not line.startswith("\t")}
    if "complex" in fields.get("flags", "").lower():
        raise ValueError(f"{path}: complex data")
    count, points = int(fields["no. variables"]), int(fields["no. points"])
    start = next(index for index, line in enumerate(header) if line.lower().startswith("variables:"))
    names = [line.split()[1].lower() for line in header[start + 1:start + 1 + count]]
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variable names for {count} variables")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + 8)
    if values.size != count * points:
        raise ValueError(f"{path}: the data ends early")
    values = values.reshape(points, count)
    table = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        table[match.group(1) if match else name] = values[:, index]
    return table


def node_voltage(table, node):
    """Voltage of a node path, also under the flat names of an extracted block (x1.n as x1_n)."""
    if node in ("0", "gnd"):
        return 0.0
    if node in table:
        return table[node]
    parts = node.split(".")
    for split in range(len(parts) - 1, 0, -1):
        flat = ".".join(parts[:split]) + "." + "_".join(parts[split:])
        if flat in table:
            return table[flat]
    raise KeyError(f"node {node} is not in the run")


def largest(devices, table):
    """Per block and pair, the largest magnitude over time and every device, with that device."""
    worst = {}
    for block, path, _model, nodes in devices:
        volts = [node_voltage(table, node) for node in nodes]
        for pair, first, second in PAIRS:
            value = float(np.max(np.abs(np.asarray(volts[first] - volts[second]))))
            key = (block, pair)
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, path)
    return worst
