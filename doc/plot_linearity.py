"""Generates doc/plots/linearity.png: INL and DNL over the codes of the worst linearity sample.

Reads the per-code tables that the linearity bench leaves in a run folder, by default that of
`signoff run signoff/video.toml`; give another folder as the argument, for example
build/signoff/video.sim.linearity/spec/linearity after `signoff sim signoff/video.toml linearity`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402

RUN = ROOT / "build/signoff/video/spec/linearity"
PICTURE = ROOT / "doc/plots/linearity.png"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    tables = sorted(run.glob(f"*/{linearity.TABLE}"))
    if not tables:
        raise SystemExit(f"no {linearity.TABLE} under {run}")
    path, score = linearity.worst_sample(tables)
    codes, inl, dnl = linearity.read_table(path)
    sample = path.parent.name

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    upper.plot(codes, inl, linewidth=0.8)
    upper.set_ylabel("INL (LSB)")
    upper.axhline(0, color="grey", linewidth=0.5)
    lower.plot(codes[1:], dnl[1:], linewidth=0.8, color="tab:orange")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    upper.set_title(f"Endpoint INL and DNL of the worst of {len(tables)} samples ({sample}), "
                    f"model on the schematic", fontsize=10)
    figure.tight_layout()
    figure.savefig(PICTURE, dpi=100)
    print(f"{sample}: {score:.3f} of its limit, written to {PICTURE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
