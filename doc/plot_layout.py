"""Draws doc/plots/amplifier_layout.png from build/layout/amplifier.gds (generated picture).

Run with a Python that has KLayout's module, as make plots does with $PYTHON_EXE.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/amplifier.gds"
PNG = ROOT / "doc/plots/amplifier_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    # the fill markers and text-only layers hide the devices at this size
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        if props.source_layer in (189, 235, 63) or "Fill" in props.name:
            props.visible = False
            view.set_layer_properties(iterator, props)
        iterator.next()
    view.save_image(str(PNG), 1200, 900)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
