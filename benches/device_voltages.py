"""Voltages across the MOS terminals of the channel, from a run's saved nodes."""

import re
import sys
from pathlib import Path

import numpy as np

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
# node indices are drain, gate, source, bulk
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))
TERMINAL_PAIRS = PAIRS + (("gb", 1, 3), ("db", 0, 3), ("sb", 2, 3))
PAIR_NAMES = {"gs": "gate to source", "gd": "gate to drain", "ds": "drain to source",
              "gb": "gate to bulk", "db": "drain to bulk", "sb": "source to bulk"}
ROOT = Path(__file__).resolve().parent.parent
SAVE_LIST = ROOT / "benches/codes/settle_saves.sp"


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
    """Every MOS below the top-level x lines: (block, path, model, [d, g, s, b] node paths)."""
    devices = []

    def walk(line, prefix, nets, block):
        name, nodes, model = instance(line)
        path = prefix + name
        nodes = [nets.get(node, node) for node in nodes]
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS needs four nodes")
            devices.append((block, path, model, nodes))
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


def channel_devices(root=ROOT):
    """Every MOS of the channel as the fixture instantiates it, from the schematics in circuits/."""
    subcircuits = read_subcircuits(sorted((root / "circuits").glob("*.sp")))
    fixture = logical_lines((root / "benches/channel_fixture.sp").read_text())
    devices = flatten([line for line in fixture if line.startswith("xchan ")], subcircuits)
    if not devices:
        raise ValueError("no MOS found below the channel")
    return devices


def node_names(node):
    """Names that a node path can have in a run: as drawn, then the flat names of an extracted block (x1.n as x1_n)."""
    parts = node.split(".")
    return [".".join(parts[:split]) + "." + "_".join(parts[split:]) for split in range(len(parts) - 1, 0, -1)] or [node]


def node_voltage(table, node):
    """Voltage of a node path under the first of its names that the run holds."""
    if node in ("0", "gnd"):
        return 0.0
    for name in node_names(node):
        if name in table:
            return table[name]
    raise KeyError(f"node {node} is not in the run")


def save_cards(devices):
    """.save lines for every terminal node of the devices, under each name that the node can have."""
    nodes = sorted({node for *_, terminals in devices for node in terminals} - {"0", "gnd"})
    return "".join(f".save {' '.join(f'v({name})' for name in node_names(node))}\n" for node in nodes)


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


def overvoltage(devices, table, supply):
    """Largest voltage between any two terminals of any device less the supply: (excess, device, pair, time)."""
    times = np.asarray(table["time"])
    worst = None
    for _block, path, _model, nodes in devices:
        volts = [np.broadcast_to(node_voltage(table, node), times.shape) for node in nodes]
        for pair, first, second in TERMINAL_PAIRS:
            across = np.abs(volts[first] - volts[second])
            if not np.all(np.isfinite(across)):
                raise ValueError(f"{path}: a terminal voltage is not finite")
            index = int(np.argmax(across))
            if worst is None or across[index] - supply > worst[0]:
                worst = (float(across[index] - supply), path, pair, float(times[index]))
    if worst is None:
        raise ValueError("no device to check")
    return worst


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: device_voltages.py SAVE_LIST")
    Path(sys.argv[1]).write_text("* generated by benches/device_voltages.py, do not edit\n"
                                 "* every MOS terminal node of the channel, for the settle bench's device voltages\n"
                                 + save_cards(channel_devices()))
