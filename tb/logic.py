"""Sequencer logic bench and reset test under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
RTL = ROOT / "rtl/sequencer.sv"
# testbench and the figure that it prints
TESTBENCHES = {"sequencer_tb": "logic.failures", "reset_tb": "logic.unknown_outputs"}


def read_figure(text, name):
    """The integer printed once in text as 'name = N'."""
    pattern = rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$"
    values = re.findall(pattern, text)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times, once expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SystemExit(f"{command[0]} failed with exit status {result.returncode}, see {log}\n{text[-2000:]}")
    return text


def simulate(testbench):
    image = RUN / f"{testbench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "tb" / f"{testbench}.sv"), str(RTL)],
        RUN / f"{testbench}_compile.log")
    text = run(["vvp", "-n", str(image)], RUN / f"{testbench}.log")
    # Icarus keeps going after some run-time errors, so they stop the bench here
    if re.search(r"(?m)^(ERROR|FATAL|Error)", text):
        raise SystemExit(f"{testbench} reported an error, see {RUN / (testbench + '.log')}")
    return text


def main():
    RUN.mkdir(parents=True, exist_ok=True)
    figures = {}
    for testbench, name in TESTBENCHES.items():
        text = simulate(testbench)
        for line in text.splitlines():
            if line.startswith(("mismatch", "unknown", f"{testbench}:")):
                print(line)
        try:
            figures[name] = read_figure(text, name)
        except ValueError as error:
            raise SystemExit(f"{testbench}: {error}")
    for name, value in figures.items():
        print(f"{name.split('.', 1)[1]} = {value}")


if __name__ == "__main__":
    sys.exit(main())
