"""Crossover and phase margin of the loop gains written by benches/loop.sp."""

import os
import sys
from pathlib import Path

import numpy as np


def read_loop(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: expected frequency, real and imaginary columns")
    data = np.array(rows, dtype=float)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin in degrees of a negative-feedback loop gain T."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("the loop gain never falls below one")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # T is positive at DC, so its phase starts at or below zero
    start = phase[0]
    phase = phase - 2 * np.pi * np.ceil((start - 1e-9) / (2 * np.pi))
    log_f = np.log(frequency[index - 1:index + 1])
    log_m = np.log(magnitude[index - 1:index + 1])
    crossing = np.exp(np.interp(0.0, log_m[::-1], log_f[::-1]))
    phase_at = np.interp(np.log(crossing), log_f, phase[index - 1:index + 1])
    return crossing, 180.0 + np.degrees(phase_at)


def amplifier_alone(folder):
    crossing, margin = phase_margin(*read_loop(folder / "loop_amplifier.dat"))
    print(f"fc_mhz = {crossing / 1e6:.4g}")
    print(f"pm_deg = {margin:.4g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if sys.argv[1:] == ["amplifier"]:
        return amplifier_alone(folder)
    if sys.argv[1:]:
        raise SystemExit("usage: post_loop.py [amplifier]")
    margins, crossings = [], []
    for level in (64, 512, 960):
        crossing, margin = phase_margin(*read_loop(folder / f"loop_sample_{level}.dat"))
        print(f"sample_fc_{level}_mhz = {crossing / 1e6:.4g}")
        print(f"sample_pm_{level}_deg = {margin:.4g}")
        margins.append(margin)
        crossings.append(crossing)
    # the settling estimate needs 16 MHz or more at every code
    print(f"sample_fc_mhz = {min(crossings) / 1e6:.4g}")
    crossing, margin = phase_margin(*read_loop(folder / "loop_reset.dat"))
    print(f"reset_fc_mhz = {crossing / 1e6:.4g}")
    print(f"sample_pm_deg = {min(margins):.4g}")
    print(f"reset_pm_deg = {margin:.4g}")


if __name__ == "__main__":
    sys.exit(main())
