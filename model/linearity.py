"""Linearity bench: INL and DNL over all codes from one sample's string taps and MDAC capacitors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "build/linearity"))
TABLE = "linearity.csv"
VRT = 2.75
VRB = 0.25
VCOM = 1.5
SOURCE_OHMS = 50
# at 1 kHz a branch is about 1 Gohm, so the switches' kilohms and the 55 mohm of cap_cmim vanish
PROBE_HZ = 1e3
INL_LIMIT = 1.0
DNL_LIMIT = 0.5
BRANCHES = ("bit0", "bit1", "bit2", "bit3", "term", "feedback")


def one_hot(on):
    """Pins of an 8-way select and of its complement, tied to vdd or ground."""
    true = " ".join("vdd" if index == on else "0" for index in range(8))
    complement = " ".join("0" if index == on else "vdd" for index in range(8))
    return true, complement


def probes(supply):
    """Control lines for each capacitor branch: the bits, and which of VL, VH and OUT carries the AC.

    A bit branch is read with only its bit set and VH driven. The terminating unit stays on VL, so
    it is read with every bit set and VL driven. Cfb is read from OUT with the plates still.
    """
    cases = {f"bit{bit}": (1 << bit, "vh") for bit in range(channel.FINE_BITS)}
    cases["term"] = ((1 << channel.FINE_BITS) - 1, "vl")
    cases["feedback"] = (0, "out")
    lines = []
    for name in BRANCHES:
        fine, driven = cases[name]
        for bit in range(channel.FINE_BITS):
            high = fine >> bit & 1
            lines.append(f"alter vfine{bit} dc = {supply if high else 0}")
            lines.append(f"alter vfine{bit}b dc = {0 if high else supply}")
        for source in ("vh", "vl", "out"):
            lines.append(f"alter vdrive_{source} acmag = {1 if source == driven else 0}")
        lines.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
        lines.append(f"let cap_{name} = imag(i(vhold_x)) / (2 * pi * {PROBE_HZ:g})")
        lines.append(f"print cap_{name}")
    return "\n".join(lines)


def deck(header, netlist, supply):
    rows, rows_b = one_hot(0)
    groups, groups_b = one_hot(0)
    taps = "\n".join(f"let tap_{index} = v(xstring.tap{index})" for index in range(1, channel.TAPS - 1))
    return f"""* string taps and MDAC capacitor branches of one sample
.include {header}
.include {netlist}

* supply and string ends through {SOURCE_OHMS} ohm
vdd vdd 0 {supply}
vrt_source vrt_s 0 {VRT}
rrt vrt_s vrt {SOURCE_OHMS}
vrb_source vrb_s 0 {VRB}
rrb vrb_s vrb {SOURCE_OHMS}
xstring vrt vrb vl_string vh_string {rows} {rows_b} {groups} {groups_b} vdd 0 resistor_string

* MDAC with X held at VCOM, S_X and S1 open
vdrive_vl vl 0 dc {VCOM} ac 0
vdrive_vh vh 0 dc {VCOM} ac 0
vdrive_out out 0 dc {VCOM} ac 0
vhold_x x 0 {VCOM}
vcom vcom 0 {VCOM}
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine0b fine0b 0 {supply}
vfine1b fine1b 0 {supply}
vfine2b fine2b 0 {supply}
vfine3b fine3b 0 {supply}
xmdac vl vh x out vcom fine0 fine1 fine2 fine3 fine0b fine1b fine2b fine3b 0 vdd 0 vdd vdd 0 mdac

.control
set num_threads=1
op
let tap_0 = v(vrb)
let tap_{channel.TAPS - 1} = v(vrt)
{taps}
print {" ".join(f"tap_{index}" for index in range(channel.TAPS))}
{probes(supply)}
.endc
.end
"""


def simulate(text):
    path = RUN / "linearity_sample.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (RUN / "linearity_sample.log").write_text(output)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|no such vector", output):
        raise SystemExit(f"ngspice failed on {path.name}, see linearity_sample.log")
    return result.stdout


def parse(text):
    """Tap voltages and branch capacitances from the printed lines; every one must be there once."""
    values = {}
    for name, number in re.findall(r"(?m)^((?:tap|cap)_\w+)\s*=\s*(\S+)\s*$", text):
        if name in values:
            raise SystemExit(f"{name} printed twice")
        try:
            values[name] = float(number)
        except ValueError:
            raise SystemExit(f"cannot read {name} = {number}") from None
    expected = [f"tap_{index}" for index in range(channel.TAPS)] + [f"cap_{name}" for name in BRANCHES]
    missing = [name for name in expected if name not in values]
    if missing:
        raise SystemExit(f"not printed: {' '.join(missing)}")
    taps = np.array([values[f"tap_{index}"] for index in range(channel.TAPS)])
    caps = {name: values[f"cap_{name}"] for name in BRANCHES}
    return taps, caps


def write_table(path, outputs, inl, dnl):
    rows = ["code,output_v,inl_lsb,dnl_lsb"]
    rows += [f"{code},{outputs[code]:.9f},{inl[code]:.6f},{dnl[code]:.6f}" for code in range(channel.CODES)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """Per-code table of one sample: codes, INL and DNL (DNL of code 0 is NaN)."""
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != ("code", "output_v", "inl_lsb", "dnl_lsb") or data.shape != (channel.CODES,):
        raise ValueError(f"{path}: not a per-code linearity table")
    if not np.array_equal(data["code"], np.arange(channel.CODES)):
        raise ValueError(f"{path}: codes out of order")
    if not np.all(np.isfinite(data["inl_lsb"])) or not np.all(np.isfinite(data["dnl_lsb"][1:])):
        raise ValueError(f"{path}: a value is missing")
    return data["code"].astype(int), data["inl_lsb"], data["dnl_lsb"]


def worst_sample(paths):
    """Table with the largest INL or DNL against its limit, and that fraction of the limit."""
    scores = []
    for path in paths:
        _, inl, dnl = read_table(path)
        scores.append(max(abs(channel.worst(inl)) / INL_LIMIT, abs(channel.worst(dnl[1:])) / DNL_LIMIT))
    if not scores:
        raise ValueError("no linearity tables")
    index = int(np.argmax(scores))
    return paths[index], scores[index]


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("SIGNOFF_VDD is not set")
    supply = float(os.environ["SIGNOFF_VDD"])
    taps, caps = parse(simulate(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply)))

    bit_caps = [caps[f"bit{bit}"] for bit in range(channel.FINE_BITS)]
    outputs = channel.transfer(taps, bit_caps, caps["term"], caps["feedback"], VCOM)
    inl, dnl = channel.linearity(outputs)
    write_table(RUN / TABLE, outputs, inl, dnl)

    unit = caps["feedback"] / channel.FEEDBACK_UNITS
    print("branch units of Cfb/16: " + " ".join(f"{name} {caps[name] / unit:.5f}" for name in BRANCHES[:-1]))
    print(f"Cfb {caps['feedback'] * 1e15:.3f} fF, taps {taps[0]:.5f} V to {taps[-1]:.5f} V")
    print(f"inl_lsb = {abs(channel.worst(inl)):.6g}")
    print(f"dnl_lsb = {abs(channel.worst(dnl[1:])):.6g}")


if __name__ == "__main__":
    main()
