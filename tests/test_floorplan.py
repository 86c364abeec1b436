from pathlib import Path

import klayout.db as klayout
import pytest

from layout import floorplan

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "match_row.gds"


def row_labels():
    if not GDS.exists():
        pytest.fail(f"{GDS} is missing: run make gds first")
    layout = klayout.Layout()
    layout.read(str(GDS))
    top = layout.cell("match_row")
    found = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x, shape.text.y)
    return layout, top, found


def test_column_lines_match_the_row():
    _, _, labels = row_labels()
    for bit, left in floorplan.COLUMN_X.items():
        for name, offset in {**floorplan.BITLINE_X, **floorplan.SEARCHLINE_X}.items():
            x = left + (floorplan.CELL_PITCH - offset if bit in floorplan.MIRRORED else offset)
            assert labels[f"{name}_{bit}"][0] == x, f"{name}_{bit}"


def test_control_lines_and_size_match_the_row():
    _, top, labels = row_labels()
    for name, x in floorplan.CONTROL_X.items():
        assert labels[name][0] == x
    box = top.bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, floorplan.ROW_HEIGHT)
    assert box.right == floorplan.ROW_PITCH_WIDTH + floorplan.ROW_OVERHANG
    assert floorplan.WL_TRACK[0] < labels["wl"][1] < floorplan.WL_TRACK[1]
