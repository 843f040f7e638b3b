import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("layout_script", ROOT / "scripts" / "layout.py")
layout_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_script)


def drawn(tmp_path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (number, datatype), box in boxes:
        top.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
    path = tmp_path / "top.gds"
    layout.write(str(path))
    return path


def blocked(path):
    """Area and bounds of the extraction block, read while the layout is alive (a region made from a shape
    iterator still refers to it)."""
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layout_script.EXTBLOCK)))
    return region.area(), region.bbox()


def test_resistor_implant_gets_extraction_block(tmp_path):
    path = drawn(tmp_path, [(layout_script.PSD, (0, 0, 1000, 5000)), (layout_script.POLYRES, (100, 1000, 900, 4000)),
                            (layout_script.PSD, (3000, 0, 4000, 1000))])
    layout_script.block_extraction(path)
    # the resistor's pSD only, not the tap's
    assert blocked(path) == (1000 * 5000, db.Box(0, 0, 1000, 5000))


def test_no_resistor_no_block(tmp_path):
    path = drawn(tmp_path, [(layout_script.PSD, (0, 0, 1000, 1000))])
    layout_script.block_extraction(path)
    assert blocked(path)[0] == 0


def test_missing_script_fails(tmp_path):
    with pytest.raises(SystemExit):
        layout_script.main(["nokit_cell"])
