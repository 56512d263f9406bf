"""Generates the datasheet's settling and loop-gain pictures from a sign-off run of signoff/video.toml.

Reads build/signoff/video/spec/settle/CORNER/settle.dat and build/signoff/video/spec/loop/ss_cold/,
which `signoff run signoff/video.toml` leaves, and writes doc/plots/settling.png and
doc/plots/loop_gain.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel_bench as bench  # noqa: E402
import post_loop  # noqa: E402

RUN = ROOT / "build/signoff/video/spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
BAND = 20e-3


def settling(folder, output):
    line = bench.SCHEDULES["settle"]()[0]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for corner in CORNERS:
        path = folder / "settle" / corner / "settle.dat"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run signoff run signoff/video.toml first")
        data = bench.read_table(path)
        time = data[bench.table_scale(data)]
        for column, axis in ((1, axes[0]), (2, axes[1])):
            start, stop = line.load_time(column), line.end_time(column)
            target = bench.ideal_output(line.codes[column], bench.value_at(data, "v(vrt)", stop),
                                        bench.value_at(data, "v(vrb)", stop), bench.value_at(data, "v(vcom)", stop))
            window = (time >= start) & (time <= stop)
            axis.plot((time[window] - start) * 1e9, (data["v(vc)"][window] - target) * 1e3, label=corner)
    for axis, title in zip(axes, ("falling step, code 100 to 920", "rising step, code 920 to 100")):
        axis.axhspan(-BAND * 1e3, BAND * 1e3, color="0.9")
        axis.axvline(250, color="0.5", linestyle="--", linewidth=0.8)
        axis.set_ylim(-100, 100)
        axis.set_xlabel("time after the load edge (ns)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("load capacitor minus final value (mV)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def loop_gain(folder, output):
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for code in (64, 512, 960):
        path = folder / "loop" / "ss_cold" / f"loop_sample_{code}.dat"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run signoff run signoff/video.toml first")
        frequency, gain = post_loop.read_loop(path)
        crossing, margin = post_loop.phase_margin(frequency, gain)
        label = f"code {code}: {crossing / 1e6:.1f} MHz, {margin:.1f} deg"
        magnitude_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase_axis.semilogx(frequency, phase - 360 * np.ceil((phase[0] - 1e-6) / 360))
    magnitude_axis.axhline(0, color="0.5", linewidth=0.8)
    magnitude_axis.set_ylabel("|T| (dB)")
    magnitude_axis.set_ylim(-40, 100)
    magnitude_axis.legend(fontsize=8)
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    for axis in (magnitude_axis, phase_axis):
        axis.grid(alpha=0.3, which="both")
    magnitude_axis.set_title("sample-phase loop gain at ss_cold, extracted amplifier", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    plots = ROOT / "doc/plots"
    settling(folder, plots / "settling.png")
    loop_gain(folder, plots / "loop_gain.png")


if __name__ == "__main__":
    main()
