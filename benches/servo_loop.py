"""Loop gain of A2's replica servo, broken at the gate of its midpoint input, with the refresh open and closed."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import post_loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIMULATION_MINUTES = 5
# the servo's input on the replica midpoint, by its nets inside A2
INPUT_GATE, INPUT_DRAIN, INPUT_SOURCE = "mid", "servo", "stb"
OPEN_GATE = "servo_gate"
REFRESH = {"open": 0, "closed": 1}
# the MDAC's shunt switches on X and OUT during the reset, as plain resistors
S_X_OHMS = 5e3
S1_OHMS = 40
VCOM = 1.5
POINTS_PER_DECADE = 40
START_HZ = 10
STOP_HZ = 1e9


class NetlistError(ValueError):
    pass


# netlist

def subcircuit(lines, name):
    """First and last line index of a subcircuit's body."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} subcircuits named {name} in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.ends\b", lines[index]):
            return starts[0] + 1, index
    raise NetlistError(f"subcircuit {name} has no .ends")


def holder(lines):
    """The subcircuit that holds A2's devices, and the prefix of A2's nets in it.

    The schematic keeps A2 as its own subcircuit under the instance xa2. The extracted amplifier
    is flat, and its nets carry the instance's name (xa2_mid).
    """
    first, last = subcircuit(lines, "amplifier")
    instances = [line.split() for line in lines[first:last] if re.match(r"(?i)xa2\s", line)]
    if not instances:
        return "amplifier", "xa2_", "xamp.xa2_"
    if len(instances) != 1 or instances[0][-1].lower() != "a2":
        raise NetlistError("the amplifier's xa2 is not one instance of a2")
    return "a2", "", "xamp.xa2."


def open_loop(text):
    """The netlist with the servo input's gate moved from the replica midpoint to a net of its own.

    Returns the new netlist and the bench's names for the midpoint, the freed gate and A2's inner
    nets (a function of the schematic name).
    """
    lines = text.splitlines()
    cell, prefix, path = holder(lines)
    first, last = subcircuit(lines, cell)
    gate, drain, source = (prefix + net for net in (INPUT_GATE, INPUT_DRAIN, INPUT_SOURCE))
    opened = prefix + OPEN_GATE
    if any(opened in line.lower().split() for line in lines[first - 1:last]):
        raise NetlistError(f"the netlist already has a net {opened}")

    found = []
    for index in range(first, last):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm" or "mos" not in words[5].lower():
            continue
        nets = [word.lower() for word in words[1:4]]
        # extraction may exchange drain and source
        if nets[1] == gate and {nets[0], nets[2]} == {drain, source}:
            found.append(index)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} devices in {cell} with the gate on {gate} between {drain} and {source}")

    words = lines[found[0]].split()
    words[2] = opened
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n", {"mid": path + INPUT_GATE, "gate": path + OPEN_GATE,
                                     "inner": lambda name: path + name}


# deck

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise NetlistError(f"expected one '{old.strip()}' in benches/amp_loop.sp, found {text.count(old)}")
    return text.replace(old, new)


def loop_deck(header, netlist, nodes, refresh):
    """benches/amp_loop.sp's amplifier with its own loop closed, and the servo broken by a series source.

    The source sits between the midpoint and the freed gate, so the servo keeps its DC operating
    point and the gate still loads the midpoint.
    """
    body = (ROOT / "benches/amp_loop.sp").read_text().split("\n", 1)[1].split(".control")[0]
    body = replace_once(body, "vinject xa xf dc 0 ac 1\n", "vfeedback xa xf 0\n")
    body = replace_once(body, ".include ../circuits/bias.sp", f".include {ROOT / 'circuits/bias.sp'}")
    if refresh:
        # The refresh is closed only during the reset, so S_Y, S_X and S1 are closed as well. The
        # switches hold A2's gates, and the bench's own gate holds would only fight them.
        body = replace_once(body, "vsy sy 0 0\nvsyb syb 0 {vdd}\nvrf rf 0 0\nvrfb rfb 0 {vdd}\n",
                            "vsy sy 0 {vdd}\nvsyb syb 0 0\nvrf rf 0 {vdd}\nvrfb rfb 0 0\n")
        body, count = re.subn(r"(?m)^(egate_[np]|rdc_gate_[np]) .*\n", "", body)
        if count != 4:
            raise NetlistError(f"expected the two gate holds of benches/amp_loop.sp, found {count} lines")
        body += f"rsx xf vcom {S_X_OHMS}\nrs1 out vcom {S1_OHMS}\n"
    for name in ("gn", "gp", "vbp"):
        body = body.replace(f"xamp.xa2.{name}", nodes["inner"](name))
    state = "closed" if refresh else "open"
    return f"""* A2's replica servo loop with the refresh {state}
.include {header}
.include {netlist}
{body.strip()}

* The servo exists to hold its midpoint at vcom. Without this hint the operating point at
* ss_cold fell back on ngspice's transient start.
.nodeset v({nodes['mid']})={VCOM}

* voltage and then current injected at the break
.param voltage=1
vinject {nodes['gate']} {nodes['mid']} dc 0 ac {{voltage}}
iinject 0 {nodes['mid']} dc 0 ac {{1 - voltage}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}
let tv_re = real(-v({nodes['mid']}) / v({nodes['gate']}))
let tv_im = imag(-v({nodes['mid']}) / v({nodes['gate']}))
wrdata servo_loop_{state}_voltage.dat tv_re tv_im
alterparam voltage=0
reset
ac dec {POINTS_PER_DECADE} {START_HZ:g} {STOP_HZ:g}
let load_re = real(-i(vinject))
let load_im = imag(-i(vinject))
wrdata servo_loop_{state}_current.dat load_re load_im
.endc
.end
"""


def run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"servo loop: {name} ran past {SIMULATION_MINUTES} minutes")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no such vector|"
                                           r"timestep too small|source stepping failed|transient op", log):
        raise SystemExit(f"servo loop: ngspice failed on {name}.sp, see {name}.log")


# figures

def read_table(path, columns):
    """Frequency and one complex column pair of a wrdata table, by the names in its header."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", *columns]:
        raise ValueError(f"{path}: expected the columns frequency {' '.join(columns)}")
    rows = lines[1:]
    if len(rows) < 2 or any(len(row) != 1 + len(columns) for row in rows):
        raise ValueError(f"{path}: short or ragged table")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: a value is not a number, or the frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop_gain(voltage_ratio, load_current):
    """Loop gain from the voltage run's -v(return)/v(drive) and the current run's current into the load.

    With 1 A injected, the load takes load_current and the current ratio is 1/load_current - 1.
    Middlebrook's combination (Tv Ti - 1) / (Tv + Ti + 2) is written so that no division by the
    load current is needed, since the gate takes almost none at low frequency.
    """
    share = load_current * (voltage_ratio + 1)
    return (voltage_ratio - share) / (1 + share)


def margins(loops):
    """Crossover and phase margin of each refresh state, and the smaller margin."""
    if set(loops) != set(REFRESH):
        raise ValueError(f"loop gains for {sorted(loops)}, expected {sorted(REFRESH)}")
    figures = {}
    for state in REFRESH:
        frequency, gain = loops[state]
        crossing, margin = post_loop.phase_margin(frequency, gain)
        after = np.abs(gain[frequency > crossing * 1.01])
        if np.any(after > 1):
            raise ValueError(f"the loop gain with the refresh {state} rises above one again after {crossing:.4g} Hz")
        figures[f"{state}_fc_mhz"] = crossing / 1e6
        figures[f"{state}_pm_deg"] = margin
    figures["pm_deg"] = min(figures[f"{state}_pm_deg"] for state in REFRESH)
    return figures


def read_loop(folder, state):
    frequency, voltage_ratio = read_table(folder / f"servo_loop_{state}_voltage.dat", ("tv_re", "tv_im"))
    check, load_current = read_table(folder / f"servo_loop_{state}_current.dat", ("load_re", "load_im"))
    if check.shape != frequency.shape or not np.allclose(check, frequency, rtol=1e-9):
        raise ValueError(f"the two runs with the refresh {state} have different frequencies")
    return frequency, loop_gain(voltage_ratio, load_current)


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"servo loop: {', '.join(missing)} not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text, nodes = open_loop(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        (folder / "servo_open.spice").write_text(text)
        decks = {state: loop_deck(os.environ["SIGNOFF_HEADER"], folder / "servo_open.spice", nodes, refresh)
                 for state, refresh in REFRESH.items()}
    except (NetlistError, OSError) as error:
        raise SystemExit(f"servo loop: {error}")

    loops = {}
    for state, deck in decks.items():
        run(folder, f"servo_loop_{state}", deck)
        try:
            loops[state] = read_loop(folder, state)
        except (OSError, ValueError) as error:
            raise SystemExit(f"servo loop: {error}")
    try:
        figures = margins(loops)
    except ValueError as error:
        raise SystemExit(f"servo loop: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
