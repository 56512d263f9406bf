"""Draws doc/plots/amplifier_layout.png from build/layout/amplifier.gds (generated picture).

KLayout draws the layout without its port labels, which overlap at this size, and matplotlib names
each block beside it.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/amplifier.gds"
PNG = ROOT / "doc/plots/amplifier_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH, HEIGHT = 1600, 800
BLOCKS = {"boost": "As1, slew boost", "a1": "A1 with its\ncommon-centroid pair", "offset_store": "offset\nstore",
          "a2": "A2, output devices, replicas\nand level-shift capacitors"}


def blocks(layout):
    """Each placed block's name and box in um."""
    found = {inst.cell.name: inst.dbbox() for inst in layout.top_cell().each_inst()}
    missing = set(BLOCKS) - set(found)
    if missing:
        raise SystemExit(f"{GDS.name} has no instance of {', '.join(sorted(missing))}")
    return found


def render(path, box):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    # the fill markers and text-only layers hide the devices at this size
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        if props.source_layer in (189, 235, 63) or "Fill" in props.name:
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()
    view.zoom_box(box)
    view.save_image(str(path), WIDTH, HEIGHT)


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS} is missing: run make layout first")
    layout = db.Layout()
    layout.read(str(GDS))
    whole = layout.top_cell().dbbox()
    box = whole.enlarged(db.DVector(whole.width() * 0.03, whole.height() * 0.12))
    raw = PNG.with_suffix(".raw.png")
    render(raw, box)

    # KLayout fits the box into the picture and centres it
    scale = min(WIDTH / box.width(), HEIGHT / box.height())
    x0 = WIDTH / 2 - scale * box.center().x
    y0 = HEIGHT / 2 + scale * box.center().y

    figure, axes = plt.subplots(figsize=(WIDTH / 100, HEIGHT / 100 + 0.6), dpi=100)
    axes.imshow(plt.imread(raw))
    raw.unlink()
    for name, area in blocks(layout).items():
        axes.annotate(BLOCKS[name], (x0 + scale * area.center().x, y0 - scale * area.top),
                      xytext=(0, 12), textcoords="offset points", ha="center", va="bottom", fontsize=11,
                      bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "0.5"})
    axes.set_axis_off()
    axes.set_title(f"Video amplifier, {whole.width():.0f} um by {whole.height():.0f} um, "
                   "wiring channels below and above the row of blocks", fontsize=11)
    figure.tight_layout()
    figure.savefig(PNG, dpi=100)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
