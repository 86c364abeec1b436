from pathlib import Path

import klayout.db as klayout
import pytest

from layout import floorplan

BUILD = Path(__file__).resolve().parent.parent / "build" / "gds"
TOP = floorplan.WR_STRIP_HEIGHT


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
    layout, top, labels = read("write_driver.gds", "write_driver")
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, floorplan.CELL_PITCH, TOP)
    for name, x in floorplan.BITLINE_X.items():
        layer, label_x, _ = labels[name]
        assert (layer, label_x) == (10, x)
        stubs = [b for b in boxes(layout, top, 10) if b.left == x - 100 and b.right == x + 100]
        assert any(b.top == TOP for b in stubs), name
    for name in ("wd1", "wd0"):
        layer, x, _ = labels[name]
        assert layer == 10
        assert any(b.bottom == 0 and b.left <= x <= b.right for b in boxes(layout, top, 10)), name
    assert labels["we"][0] == 30 and floorplan.WR_TRACK_WE[0] < labels["we"][2] < floorplan.WR_TRACK_WE[1]
    assert floorplan.WR_VSS_RAIL[0] <= labels["vss"][2] <= floorplan.WR_VSS_RAIL[1]
    assert floorplan.WR_VDD_RAIL[0] <= labels["vdd"][2] <= floorplan.WR_VDD_RAIL[1]


def test_rails_and_track_run_the_full_width():
    layout, top, _ = read("write_driver.gds", "write_driver")
    width = floorplan.CELL_PITCH
    for layer, (low, high) in ((8, floorplan.WR_VSS_RAIL), (8, floorplan.WR_VDD_RAIL), (30, floorplan.WR_TRACK_WE)):
        assert any((b.left, b.bottom, b.right, b.top) == (0, low, width, high) for b in boxes(layout, top, layer))


def test_top_edge_holds_only_the_rail_and_stubs():
    """Row 15's bitlines, searchlines, control lines and compare devices lie beyond the top edge."""
    layout, top, _ = read("write_driver.gds", "write_driver")
    edge = TOP - 300
    stubs = {x - 100 for x in floorplan.BITLINE_X.values()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        for shape in top.shapes(index).each():
            box = shape.bbox()
            if box.top <= edge:
                continue
            if info.layer == 8:
                assert box.top >= floorplan.WR_VSS_RAIL[0], f"metal1 at {box} does not reach the vss rail"
            elif info.layer == 10:
                assert box.left in stubs and box.width() == 200, f"metal2 at {box}"
            else:
                pytest.fail(f"layer {info.layer} at {box} within 0.3 um of the top edge")


def test_no_metal4_in_the_strip():
    for name, cells in (("write_driver.gds", ["write_driver"]), ("write_ties.gds", ["write_tie", "write_tie_split"])):
        for cell in cells:
            layout, top, _ = read(name, cell)
            assert top.shapes(layout.layer(50, 0)).is_empty(), cell


def test_tie_cells_match_the_row_and_hold_no_devices():
    layout, plain, _ = read("write_ties.gds", "write_tie")
    split = layout.cell("write_tie_split")
    assert {plain.bbox().width(), split.bbox().width()} == {width for _, width in floorplan.TIE_COLUMNS}
    for cell in (plain, split):
        assert cell.bbox().height() == TOP
        assert cell.shapes(layout.layer(5, 0)).is_empty()
