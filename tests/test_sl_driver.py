from pathlib import Path

import klayout.db as klayout
import pytest

from layout import floorplan

BUILD = Path(__file__).resolve().parent.parent / "build" / "gds"


def read(name, cell):
    path = BUILD / name
    if not path.exists():
        pytest.fail(f"{path} is missing: run make gds first")
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text.string] = (info.layer, shape.text.x, shape.text.y)
    return layout, top, labels


def boxes(layout, top, layer):
    return [shape.box for shape in top.shapes(layout.layer(layer, 0)).each() if shape.is_box()]


def test_driver_size_and_ports():
    layout, top, labels = read("sl_driver.gds", "sl_driver")
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, floorplan.CELL_PITCH, floorplan.SL_STRIP_HEIGHT)
    for name, x in floorplan.SEARCHLINE_X.items():
        layer, label_x, _ = labels[name]
        assert (layer, label_x) == (50, x)
        stubs = [b for b in boxes(layout, top, 50) if b.left == x - 100 and b.right == x + 100]
        assert any(b.top == floorplan.SL_STRIP_HEIGHT for b in stubs), name
    assert labels["en"][0] == 30 and floorplan.SL_TRACK_A[0] < labels["en"][2] < floorplan.SL_TRACK_A[1]
    assert labels["key"][0] == 10
    assert any(b.bottom == 0 and b.left <= labels["key"][1] <= b.right for b in boxes(layout, top, 10))
    assert floorplan.SL_VSS_RAIL[0] <= labels["vss"][2] <= floorplan.SL_VSS_RAIL[1]
    assert floorplan.SL_VDD_RAIL[0] <= labels["vdd"][2] <= floorplan.SL_VDD_RAIL[1]


def test_top_edge_holds_only_the_rail_and_stubs():
    layout, top, _ = read("sl_driver.gds", "sl_driver")
    edge = floorplan.SL_STRIP_HEIGHT - 300
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or info.layer in (8, 50):
            continue
        for shape in top.shapes(index).each():
            assert shape.bbox().top <= edge, f"layer {info.layer} at {shape.bbox()}"


def test_tie_widths_match_the_row():
    layout, plain, _ = read("sl_ties.gds", "sl_tie")
    split = layout.cell("sl_tie_split")
    widths = {width for _, width in floorplan.TIE_COLUMNS}
    assert {plain.bbox().width(), split.bbox().width()} == widths
    for cell in (plain, split):
        assert cell.bbox().height() == floorplan.SL_STRIP_HEIGHT
