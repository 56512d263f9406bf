"""Video-to-COM error at codes 64, 512 and 960 after reset, plus the hold droop at 85 C."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import channel  # noqa: E402
import channel_bench as bench  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", "build/dc"))
HOLD_TEMP = 85
CU = 140e-15                       # unit capacitor of the MDAC
C_FB = 16 * CU
C_DAC = 16 * CU
C_AZ = 1e-12                       # offset-storage capacitor on R
HOLD_NODE_R = "xchan.xamp.r"
HOLD_NODE_Y = "xchan.xamp.y"
# the first column is read 1.3 us after LINE and the charge is held to the end of the 52 us line
HOLD_TIME = (bench.LINE_CLOCKS - bench.RESET_CLOCKS - bench.COLUMN_CLOCKS) * bench.CLOCK_PERIOD


def fixture():
    text = (ROOT / "benches/channel_fixture.sp").read_text()
    return text.replace("$ROOT", str(ROOT))


def log_fault(log):
    """What makes a run's log unusable, or None.

    A transient start after a failed operating point can leave the loop in a railed state that
    still prints a number, so it counts as a failure.
    """
    if re.search(r"(?im)^\s*error|simulation interrupted|doAnalyses: TRAN", log):
        return "ngspice failed"
    if re.search(r"(?im)^\s*note: transient op started", log):
        return "the operating point fell back on a transient start"
    return None


def run(deck_name, text):
    path = RUN / deck_name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=RUN, capture_output=True, text=True, timeout=1800)
    (RUN / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    fault = "ngspice failed" if result.returncode != 0 else log_fault(result.stdout + result.stderr)
    if fault:
        raise SystemExit(f"{fault} on {deck_name}, see {path.stem}.log")
    return result.stdout


def first_columns():
    lines = bench.SCHEDULES["dc"]()
    deck = f"""* first column after reset at codes 64, 512 and 960
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'circuits/channel.sp'}
vprofile profile 0 1
vrst_source rst_s 0 pwl(0 0 30n 0 31n {{vddc}})
vcom_source vcom_s 0 1.5
.model vector_source d_source(input_file="{ROOT / 'benches/codes/dc.txt'}")
{fixture()}
.control
set num_threads=1
save v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source) i(vsso_source) v({HOLD_NODE_Y}) v({HOLD_NODE_R})
* 1 ns steps at most: with 2 ns, sample 5 at tt lost the step into the first column of code 960
tran 0.5n {bench.stop_time(lines) * 1e6:.4f}u 0 1n
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(vc) v(vcom) v(vrt) v(vrb) i(vddo_source) i(vsso_source) v({HOLD_NODE_Y}) v({HOLD_NODE_R})
.endc
.end
"""
    run("dc_columns.sp", deck)
    data = bench.read_table(RUN / "dc.dat")
    return bench.column_errors(data, lines), [s1_current(data, line) for line in lines], y_offsets(data, lines)


def y_offsets(data, lines):
    """Y less R at the end of each line's first column.

    A2 carries no load current there, but its output devices need a slightly different gate drive
    to balance at an output away from COM, so Y sits some tens of millivolts off R.
    """
    offsets = []
    for line in lines:
        end = line.end_time(0)
        offsets.append(bench.value_at(data, f"v({HOLD_NODE_Y})", end) - bench.value_at(data, f"v({HOLD_NODE_R})", end))
    return offsets


def s1_current(data, line):
    """A2's current imbalance, which flows through S1, just before S1 opens at the end of the reset."""
    time = bench.clock_edge(line.start_edge + bench.RESET_CLOCKS - 1) + 20e-9
    return -(bench.value_at(data, "i(vddo_source)", time) + bench.value_at(data, "i(vsso_source)", time))


def leakage(y_offset, name):
    """Currents into X and R with both held at COM and S_X, S_Y and S1 open, at 85 C.

    Y is held y_offset off R, where the transient leaves it at the column end, so S_Y leaks as it
    does over the line. The refresh stays closed: it ties the gate nodes of A2 to their levels,
    which gives the operating point a DC path and touches neither X nor R.
    """
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    header = re.sub(r"(?m)^\.temp .*$", f".temp {HOLD_TEMP}", header)
    selects = {f"row{index}": 0 for index in range(8)} | {f"grp{index}": 0 for index in range(8)}
    selects |= {f"fine{index}": 0 for index in range(4)} | {"sx": 0, "sy": 0, "s1": 0, "rf": 1, "row0": 1, "grp4": 1}
    drives = "\n".join(f"v{name} {name} 0 {{{level}*vddc}}" for name, level in selects.items())
    pins = " ".join(f"row{index}" for index in range(8)) + " " + " ".join(f"grp{index}" for index in range(8))
    pins += " fine0 fine1 fine2 fine3 sx sy s1 rf"
    deck = f"""* hold-node leakage at {HOLD_TEMP} C
{header}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'circuits/channel.sp'}
vdd vdd 0 {{vdd}}
vddo vddo 0 {{vdd}}
vddc vddc 0 {{vddc}}
vrt vrt 0 2.75
vrb vrb 0 0.25
vcom vcom 0 1.5
{drives}
xchan vdd 0 vddo 0 vddc vrt vrb vcom out {pins} channel
vout out 0 1.5
vhold_x xchan.x 0 1.5
vhold_r {HOLD_NODE_R} 0 1.5
vhold_y {HOLD_NODE_Y} 0 {1.5 + y_offset:.6f}
.control
set num_threads=1
op
print i(vhold_x) i(vhold_r)
.endc
.end
"""
    text = run(f"dc_leakage_{name}.sp", deck)
    currents = {name: float(value) for name, value in re.findall(r"(?m)^i\((vhold_[xr])\)\s*=\s*(\S+)", text)}
    if set(currents) != {"vhold_x", "vhold_r"}:
        raise SystemExit("the leakage run printed no currents")
    return currents["vhold_x"], currents["vhold_r"]


def line_error(errors, droops):
    """Worst error over the line: each code's droop adds to its first-column error and grows over
    the line, so the worse of the line's two ends counts."""
    if not errors or len(errors) != len(droops):
        raise ValueError(f"{len(errors)} first-column errors for {len(droops)} droops")
    return max(max(abs(error), abs(error + droop)) for error, droop in zip(errors, droops))


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    errors, s1_currents, offsets = first_columns()
    codes = [line.codes[0] for line in bench.SCHEDULES["dc"]()]
    droops = []
    for code, error, offset in zip(codes, errors, offsets):
        leak_x, leak_r = leakage(offset, code)
        droops.append(channel.hold_droop(leak_x, leak_r, C_FB, C_AZ, C_DAC, HOLD_TIME))
        print(f"code {code}: {error * 1e3:+.3f} mV at the first column, Y {offset * 1e3:+.2f} mV off R, "
              f"leakage into X {leak_x:.3e} A and into R {leak_r:.3e} A at {HOLD_TEMP} C, "
              f"droop {droops[-1] * 1e3:+.4f} mV")
    worst = line_error(errors, droops)
    print(f"droop_mv = {max(droops, key=abs) * 1e3:.6g}")
    print(f"s1_current_ua = {max(s1_currents, key=abs) * 1e6:.6g}")
    print(f"first_column_mv = {max(abs(error) for error in errors) * 1e3:.6g}")
    print(f"error_mv = {worst * 1e3:.6g}")


if __name__ == "__main__":
    main()
