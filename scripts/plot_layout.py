"""Draw the layouts of make layout side by side into doc/layout.png, in the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("div2_scl", "phase_buf")
GAP_UM = 5.0
PIXELS_PER_UM = 12
WIDTH_LIMIT = 2400


def layer_properties():
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not path.is_file():
        sys.exit(f"plot_layout: no layer properties at {path}")
    return path


def combined(target):
    """One layout with each drawn cell placed left to right, bottoms aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("konquad_drawn")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"plot_layout: {path.relative_to(ROOT)} is missing; run make layout")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(name)
        if cell is None:
            sys.exit(f"plot_layout: {path.relative_to(ROOT)} has no cell {name}")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        box = copy.dbbox()
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    layout.write(str(target))
    return layout.top_cell().dbbox()


def main():
    scratch = ROOT / "build" / "layout" / "drawn.gds"
    bounds = combined(scratch)
    scale = min(PIXELS_PER_UM, WIDTH_LIMIT / bounds.width())
    view = lay.LayoutView()
    view.load_layout(str(scratch), str(layer_properties()), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(bounds.enlarged(1.0, 1.0))
    target = ROOT / "doc" / "layout.png"
    view.save_image(str(target), int((bounds.width() + 2) * scale), int((bounds.height() + 2) * scale))
    print(f"plot_layout: {target.relative_to(ROOT)}, {bounds.width():.1f} x {bounds.height():.1f} um")


if __name__ == "__main__":
    main()
