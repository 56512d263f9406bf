"""Plot X, R, Y, OUT and the load capacitor through the line reset and the first columns.

Reads the table that the function bench writes at tt: by default that of `signoff sim
signoff/video.toml function --corner tt`, or the one given as the first argument (`make
datasheet` passes that of the last whole sign-off run). The second argument names the view of
the amplifier in the title. Generates doc/plots/reset.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import channel_bench as bench  # noqa: E402

RUN = ROOT / "build/signoff/video.sim.function/spec/function/tt/function.dat"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    view = sys.argv[2] if len(sys.argv) > 2 else "extracted amplifier"
    data = bench.read_table(run)
    time = data[bench.table_scale(data)] * 1e6
    line = bench.SCHEDULES["function"]()[0]
    start = bench.clock_edge(line.start_edge) * 1e6
    window = (time > start - 0.05) & (time < line.end_time(2) * 1e6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name, label in (("v(xchan.x)", "X"), ("v(xchan.xamp.r)", "R")):
        upper.plot(time[window] - start, (data[name][window] - 1.5) * 1e3, label=label)
    upper.set_ylabel("node - 1.5 V (mV)")
    upper.set_ylim(-20, 20)
    upper.legend(loc="upper right")
    for name, label in (("v(xchan.xamp.y)", "Y"), ("v(out)", "OUT"), ("v(vc)", "load capacitor")):
        lower.plot(time[window] - start, data[name][window], label=label)
    lower.set_ylabel("V")
    lower.set_xlabel("time after the LINE edge (us)")
    lower.legend(loc="upper right")
    for axis in (upper, lower):
        for edge in (17, 18, 19, 19.5, 20):
            axis.axvline(edge * bench.CLOCK_PERIOD * 1e6, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    upper.set_title(f"Line reset and first columns at tt, {view} (function bench)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/plots/reset.png", dpi=80)


if __name__ == "__main__":
    main()
