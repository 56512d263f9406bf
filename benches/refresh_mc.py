"""A2's current imbalance through S1 during the refresh, as a Monte Carlo of A2's bias path.

During the reset S1 holds OUT at VCOM and the refresh switches tie the output gates to the
replica biases, so the current S1 carries is

    I_S1 = I_pout(VBP) - I_nout(VBN)

with VBN set by the reference diode and VBP by the servo that holds the replica midpoint at
VCOM. The deck keeps only the devices of circuits/a2.sp on that path, reads their sizes from
that file, and runs them in two views of the same devices:

    lumped  each device as the schematic writes it, one instance of ng fingers
    split   each finger its own instance of W/ng, as the layout extraction gives them

The kit draws a device's threshold and mobility offsets with a sigma scaled by its whole area,
but its length and width offsets with a fixed 3 nm sigma per instance, so only the split view
averages the length offset over the fingers. The difference between the two sigmas is that term.

Outside CI: `make refresh-mc` runs 300 fixed-seed samples at each corner of the specification
with the kit's mismatch libraries, one ngspice process per corner and view, two at a time, and
prints refresh_mc.CORNER.VIEW.sigma_ua, .three_sigma_ua and .max_ua.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "refresh_mc"
SAMPLES = 300
SEED = 11
VCOM = 1.5
VBN_CURRENT = 5e-6           # the bias block's output into A2's VBN diode
S1_RESISTANCE = 40.0         # S1 at ss_cold (doc/design_notes.rst, S1 resistance)
# A2's devices on the refresh path; the output gates sit on the replica biases during the refresh
PATH_DEVICES = ("xnout", "xpout", "xnrep", "xprep", "xnref", "xpref", "xsink",
                "xtail", "xsa", "xsb", "xla", "xlb", "xpb", "xnb", "xboost")
# the servo pair's rppd source resistors, which set its offset with the mirror
SOURCE_RESISTORS = re.compile(r"xrs[ab]\d+")
REFRESH_NETS = {"gn": "vbn", "gp": "vbp", "vsso": "0", "vss": "0", "vddo": "vdd"}
VIEWS = ("lumped", "split")
WORKERS = 2


def subckt_lines(text, name):
    """Device lines of one subcircuit, with continuation lines joined and comments dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            inside = line.split()[1] == name
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    if not lines:
        raise ValueError(f"no subcircuit {name}")
    return lines


def parse_device(line):
    """(name, nets, model, params) of an instance line; params keep their written text."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    return plain[0], plain[1:-1], plain[-1], params


def micro(text):
    """A length in um from '200u' or '0.6u'."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise ValueError(f"length not in um: {text}")
    return float(match.group(1))


def refresh_path(a2_text):
    """The path devices of A2 with the refresh nets substituted, in PATH_DEVICES order, then the
    servo's source resistors in netlist order."""
    devices, resistors = {}, []
    for line in subckt_lines(a2_text, "a2"):
        name, nets, model, params = parse_device(line)
        nets = [REFRESH_NETS.get(net, net) for net in nets]
        if name in PATH_DEVICES:
            devices[name] = (nets, model, params)
        elif SOURCE_RESISTORS.fullmatch(name):
            resistors.append((name, nets, model, params))
    missing = [name for name in PATH_DEVICES if name not in devices]
    if missing:
        raise ValueError(f"a2 lacks {', '.join(missing)}")
    if not resistors:
        raise ValueError("a2 has no source resistors on its servo pair")
    return [(name, *devices[name]) for name in PATH_DEVICES] + resistors


def instances(name, nets, model, params, view):
    """Instance lines of one device; diffusion areas are left to the kit's own formulas."""
    if model == "rppd":
        return [f"{name} {' '.join(nets)} rppd w={micro(params['w']):g}u l={micro(params['l']):g}u"]
    width, length, fingers = micro(params["w"]), micro(params["l"]), int(params["ng"])
    if view == "lumped" or fingers == 1:
        return [f"{name} {' '.join(nets)} {model} w={width:g}u l={length:g}u ng={fingers}"]
    return [f"{name}_{k} {' '.join(nets)} {model} w={width / fingers:g}u l={length:g}u ng=1"
            for k in range(fingers)]


def deck(path, corner, view, samples, seed):
    """ngspice deck that prints one 'imbalance = A' line a sample."""
    lines = [f"* A2 refresh imbalance, {view} view, {corner['name']}",
             f".lib cornerMOShv.lib mos_{corner['process']}_mismatch",
             f".lib cornerRES.lib res_{corner.get('res', 'typ')}_mismatch",
             f".temp {corner['temp']}",
             f"vdd vdd 0 {corner['vdd']}",
             f"vcom vcom 0 {VCOM}",
             f"vs1 vcom_s1 0 {VCOM}",
             f"rs1 vcom_s1 out {S1_RESISTANCE:g}",
             f"ibn vdd vbn {VBN_CURRENT:g}",
             "cs servo 0 1p"]
    for device in path:
        lines += instances(*device, view)
    lines += [".control", "set num_threads=1", f"setseed {seed}", "let k = 0",
              f"dowhile k < {samples}", "  mc_source", "  op",
              "  echo imbalance = $&i(vs1)", "  let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_imbalance(log_text, samples):
    """Imbalances in A from the log; each sample must have printed one."""
    values = [float(match) for match in re.findall(r"^imbalance = (\S+)$", log_text, re.M)]
    if len(values) != samples:
        raise ValueError(f"{len(values)} of {samples} samples printed")
    return np.array(values)


def statistics(values):
    """sigma, 3 sigma about the mean and the largest magnitude, in uA."""
    micro_amps = values * 1e6
    sigma = micro_amps.std(ddof=1)
    return {"sigma_ua": sigma,
            "three_sigma_ua": abs(micro_amps.mean()) + 3 * sigma,
            "max_ua": np.abs(micro_amps).max()}


def run(corner, view, path, samples):
    folder = RUN / f"{corner['name']}_{view}"
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    (folder / "refresh.sp").write_text(deck(path, corner, view, samples, SEED))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_LIB_DIR=str(kit / "models"))
    result = subprocess.run(["ngspice", "-b", "refresh.sp"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=1800)
    (folder / "refresh.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    return statistics(read_imbalance(result.stdout, samples))


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else SAMPLES
    limits = tomllib.loads((ROOT / "signoff/video.limits.toml").read_text())
    corners = limits["corner"]
    path = refresh_path((ROOT / "circuits/a2.sp").read_text())
    jobs = [(corner, view) for corner in corners for view in VIEWS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job, path, samples), jobs))
    for (corner, view), figures in zip(jobs, results):
        for key, value in figures.items():
            print(f"refresh_mc.{corner['name']}.{view}.{key} = {value:.3f}")


if __name__ == "__main__":
    main()
