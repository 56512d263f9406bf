"""Peak output current on 2 V steps against every current that A2 draws at rest."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import channel_bench as bench  # noqa: E402
import refresh_mc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = Path(os.environ.get("SIGNOFF_DIR", "build/slew"))
AMPLIFIER = "xchan.xamp"
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
REST_WINDOW = 20e-9
# xpout against the VDDO pin, for the pin's junctions and the averaging
SUPPLY_TOLERANCE = (0.01, 0.1e-6)

# A2 takes current in at these nets of its own subcircuit: the two positive supplies, vbn, where
# the bias block feeds its reference, y, where the clamps take A1's output current, and vcom,
# from which the start-up PMOS charges the servo node.
ENTRY_NETS = ("vdd", "vddo", "vbn", "y", "vcom")

# Every MOS of A2 with its drain or source on an entry net, by the branch it feeds. The other
# devices return those currents (xnout, xnrep, xsink, xgk, ...), so they are not counted again.
# The servo's rppd chains sit between its own nodes and carry no supply current of their own.
PARTS = {
    "xpout": "output",
    "xrn": "output",
    "xprep": "replica",
    "xnref": "replica",
    "xpref": "replica",
    "xtail": "servo",
    "xboost": "servo",
    "xch": "clamp",
    "xcl": "clamp",
    "xga": "clamp",
    "xgs": "clamp",
    "xfs": "clamp",
    "xpb": "bias",
}
PART_NAMES = ("output", "replica", "servo", "clamp", "bias")
RESISTORS = ("rppd",)


class Device:
    def __init__(self, name, model, nets, width):
        self.name, self.model, self.nets, self.width = name, model, nets, width

    @property
    def channel(self):
        """Drain and source in either order, since the extraction may swap them."""
        return frozenset((self.nets[0], self.nets[2]))


def micrometres(text):
    """A length in um from '10u', '500n' or '5e-07'."""
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([un]?)", text.lower())
    if not match:
        raise ValueError(f"length not understood: {text}")
    return float(match.group(1)) * {"u": 1.0, "n": 1e-3, "": 1e6}[match.group(2)]


def ports(text, name):
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name}")


def instances(text, name):
    return [refresh_mc.parse_device(line) for line in refresh_mc.subckt_lines(text, name)]


def a2_devices(a2_text, amplifier_text):
    """A2's devices on the amplifier's nets (internal nets become xa2_NET), and the nets only A2 uses."""
    blocks = instances(amplifier_text, "amplifier")
    found = [block for block in blocks if block[2] == "a2"]
    if len(found) != 1:
        raise ValueError(f"the amplifier holds {len(found)} instances of a2")
    instance, outer = found[0][0], found[0][1]
    inner = ports(a2_text, "a2")
    if len(inner) != len(outer):
        raise ValueError(f"a2 has {len(inner)} ports and its instance {len(outer)}")
    rename = dict(zip(inner, outer))
    shared = {net for name, nets, _, _ in blocks if name != instance for net in nets}
    own = {net for net in outer if net not in shared}
    devices = []
    for name, nets, model, params in instances(a2_text, "a2"):
        width = micrometres(params["w"]) if model in MOS else 0.0
        devices.append(Device(name, model, [rename.get(net, f"{instance}_{net}") for net in nets], width))
    return instance, rename, devices, own


def entry_devices(devices, rename):
    """The devices that take current in at an entry net; one outside PARTS, or unreadable, fails."""
    entry = {rename[net] for net in ENTRY_NETS}
    found = []
    for device in devices:
        if device.model == "cap_cmim":
            continue
        terminals = device.channel if device.model in MOS else set(device.nets)
        if not terminals & entry:
            continue
        if device.model not in MOS:
            raise ValueError(f"{device.name} ({device.model}) sits on an entry net and its current cannot be read")
        if device.name not in PARTS:
            raise ValueError(f"{device.name} takes current from an entry net and has no part")
        found.append(device)
    missing = set(PARTS) - {device.name for device in found}
    if missing:
        raise ValueError(f"no device takes current from an entry net as {', '.join(sorted(missing))}")
    return found


def probe(path, model):
    return f"@n.{path}.n{model}[ids]"


def finger_probes(netlist_text, a2_text, amplifier_text):
    """Drain-current vectors of every finger of each entry device, by device name.

    The schematic amplifier holds A2 as an instance, so its devices keep their names. The extracted
    amplifier is flat and renumbered, so each of its MOS with a terminal on a net that only A2 uses
    is matched to the schematic device of the same model, length, gate, bulk and channel nets, and
    the widths of the fingers found must add up to the schematic width.
    """
    instance, rename, devices, own = a2_devices(a2_text, amplifier_text)
    entries = entry_devices(devices, rename)
    netlist = instances(netlist_text, "amplifier")
    if any(name.lower() == instance and model == "a2" for name, _, model, _ in netlist):
        return {device.name: [probe(f"{AMPLIFIER}.{instance}.{device.name}", device.model)] for device in entries}

    entry = {rename[net] for net in ENTRY_NETS}
    a2_nets = own | {net for device in devices for net in device.nets if net.startswith(f"{instance}_")}
    lengths = {name: micrometres(params["l"]) for name, _, model, params in instances(a2_text, "a2") if model in MOS}
    schematic = {}
    for device in devices:
        if device.model in MOS:
            key = (device.model, round(lengths[device.name], 3), device.nets[1], device.nets[3], device.channel)
            if key in schematic:
                raise ValueError(f"{schematic[key].name} and {device.name} cannot be told apart")
            schematic[key] = device
    fingers = {device.name: [] for device in schematic.values()}
    widths = dict.fromkeys(fingers, 0.0)
    for name, nets, model, params in netlist:
        if name[:1].upper() == "C" or model == "cap_cmim":
            continue
        if model in RESISTORS:
            if set(nets[:2]) & entry and set(nets[:2]) & a2_nets:
                raise ValueError(f"{name} ({model} on {' '.join(nets)}) takes current from an entry net")
            continue
        if model not in MOS:
            if set(nets) & a2_nets:
                raise ValueError(f"{name} ({model} on {' '.join(nets)}) is no device of a2 that the bench knows")
            continue
        if not set(nets[:3]) & a2_nets:
            continue
        if len(nets) != 4:
            raise ValueError(f"{name} has {len(nets)} terminals")
        key = (model, round(micrometres(params["l"]), 3), nets[1], nets[3], frozenset((nets[0], nets[2])))
        if key not in schematic:
            raise ValueError(f"{name} ({model} on {' '.join(nets)}) matches no device of a2")
        device = schematic[key]
        fingers[device.name].append(probe(f"{AMPLIFIER}.{name.lower()}", model))
        widths[device.name] += micrometres(params["w"])
    for device in schematic.values():
        if abs(widths[device.name] - device.width) > 0.01 * device.width:
            raise ValueError(f"{device.name}: {widths[device.name]:g} um extracted against {device.width:g} um")
    return {device.name: fingers[device.name] for device in entries}


def deck(header, netlist, probes, stop):
    vectors = " ".join(["v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source) i(vsso_source)"]
                       + [vector for names in probes.values() for vector in names])
    fixture = (ROOT / "benches/channel_fixture.sp").read_text().replace("$ROOT", str(ROOT))
    return f"""* peak output current on 2 V steps, and A2's branch currents at rest
.include {header}
.include {netlist}
.include {ROOT / 'circuits/channel.sp'}
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {{vddc}})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="{ROOT / 'benches/codes/slew.txt'}")
{fixture}
.option method=gear klu vntol=1e-8
.control
set num_threads=1
save {vectors}
tran 0.5n {stop * 1e6:.4f}u 0 2n
set wr_singlescale
set wr_vecnames
wrdata slew.dat {vectors}
.endc
.end
"""


def simulate(text):
    (RUN / "slew.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "slew.sp"], cwd=RUN, capture_output=True, text=True, timeout=1800)
    (RUN / "slew.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: TRAN",
                                           result.stdout + result.stderr):
        raise SystemExit("ngspice failed on slew.sp, see slew.log")


def rest(data, name, column, line):
    """Average of a vector over the last REST_WINDOW of a column."""
    if name not in data:
        raise ValueError(f"{name} is not in the table")
    stop = line.end_time(column)
    value = bench.average(data, name, stop - REST_WINDOW, stop)
    if not np.isfinite(value):
        raise ValueError(f"{name} is not finite at the end of column {column}")
    return value


def quiescent(data, line, probes):
    """A2's current at rest by part, in A, at the column where the total is largest: (total, code, parts)."""
    columns = []
    for column in range(len(line.codes)):
        parts = dict.fromkeys(PART_NAMES, 0.0)
        for device, vectors in probes.items():
            if not vectors:
                raise ValueError(f"{device} has no fingers")
            parts[PARTS[device]] += sum(abs(rest(data, vector, column, line)) for vector in vectors)

        # VDDO feeds xpout alone
        vddo = -rest(data, "i(vddo_source)", column, line)
        pout = sum(abs(rest(data, vector, column, line)) for vector in probes["xpout"])
        relative, absolute = SUPPLY_TOLERANCE
        if abs(vddo - pout) > relative * abs(vddo) + absolute:
            raise ValueError(f"column {column}: xpout carries {pout * 1e6:.2f} uA and VDDO {vddo * 1e6:.2f} uA")
        columns.append((sum(parts.values()), line.codes[column], parts))
    return max(columns, key=lambda entry: entry[0])


def peaks(data, line):
    """Largest sourced and sunk output currents of the steps, each above its supply's standing
    current at the end of the column before the step, in A."""
    times = data[bench.table_scale(data)]
    sourced, sunk = [], []
    for column in range(1, len(line.codes)):
        window = (times >= line.load_time(column)) & (times <= line.end_time(column))
        if not window.any():
            raise ValueError(f"no samples in column {column}")
        sourced.append(float(np.max(-data["i(vddo_source)"][window]))
                       + rest(data, "i(vddo_source)", column - 1, line))
        sunk.append(float(np.max(data["i(vsso_source)"][window]))
                    - rest(data, "i(vsso_source)", column - 1, line))
    return max(sourced), max(sunk)


def figures(data, line, probes):
    sourced, sunk = peaks(data, line)
    total, code, parts = quiescent(data, line, probes)
    peak = min(sourced, sunk)
    if not (total > 0 and peak > 0):
        raise ValueError("no current found at rest or in the steps")
    result = {"peak_ma": peak * 1e3, "peak_ratio": peak / total, "sourced_ma": sourced * 1e3,
              "sunk_ma": sunk * 1e3, "a2_quiescent_ua": total * 1e6, "a2_quiescent_code": code}
    result |= {f"a2_{part}_ua": value * 1e6 for part, value in parts.items()}
    return result


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    probes = finger_probes(netlist.read_text(), (ROOT / "circuits/a2.sp").read_text(),
                           (ROOT / "circuits/amplifier.sp").read_text())
    for device, vectors in probes.items():
        print(f"{device}: {PARTS[device]}, {len(vectors)} fingers")
    line = bench.SCHEDULES["slew"]()[0]
    simulate(deck(os.environ["SIGNOFF_HEADER"], netlist, probes, bench.stop_time([line])))
    for name, value in figures(bench.read_table(RUN / "slew.dat"), line, probes).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
