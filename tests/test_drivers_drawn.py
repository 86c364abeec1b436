from pathlib import Path

import klayout.db as klayout
import pytest

from layout import floorplan

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"
PIN_LAYERS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4"}
CORNER = ("lp_driver", "pch_main_driver", "sl_en_main_driver", "sl_en_pre_driver", "pch_pre_driver")


def drawn(name):
    """The cell's box and its ports as {name: (metal, box)}, from the pin shapes and their texts."""
    path = GDS / f"{name}.gds"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make gds first")
    layout = klayout.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    ports = {}
    for number, metal in PIN_LAYERS.items():
        pins = list(top.shapes(layout.layer(number, 2)).each())
        for text in top.shapes(layout.layer(number, 25)).each():
            point = klayout.Point(text.text.x, text.text.y)
            box = next(pin.box for pin in pins if pin.box.contains(point))
            ports[text.text.string] = (metal, box)
    return top.bbox(), ports


def test_wordline_driver_meets_the_row():
    box, ports = drawn("wl_driver")
    assert (box.left, box.bottom, box.top) == (0, 0, floorplan.ROW_HEIGHT)
    metal, wl = ports["wl"]
    assert metal == "metal3" and wl.left == 0 and (wl.bottom, wl.top) == floorplan.WL_TRACK
    metal, pin = ports["in"]
    assert metal == "metal2" and pin.right == box.right
    for name, low, high in (("vss", 0, floorplan.RAIL),
                            ("vdd", floorplan.ROW_HEIGHT - floorplan.RAIL, floorplan.ROW_HEIGHT)):
        assert ports[name] == ("metal1", klayout.Box(0, low, box.right, high))


def test_line_drivers_fill_the_corner():
    left = 0
    for name in CORNER:
        box, ports = drawn(name)
        assert (box.left, box.bottom, box.top) == (0, 0, floorplan.SL_STRIP_HEIGHT), name
        for rail, (low, high) in (("vss", floorplan.SL_VSS_RAIL), ("vdd", floorplan.SL_VDD_RAIL)):
            assert ports[rail] == ("metal1", klayout.Box(0, low, box.right, high)), name
        metal, pin = ports["in"]
        assert metal == "metal2" and pin.bottom == 0, name
        left += box.right
    assert left == floorplan.ROW_END_WIDTH


def test_outputs_meet_the_row_end_and_the_tracks():
    left = 0
    for name in CORNER:
        box, ports = drawn(name)
        metal, out = ports["out"]
        line = {"lp_driver": "lp", "pch_main_driver": "pch_main", "pch_pre_driver": "pch_pre_b"}.get(name)
        if line:
            assert metal == "metal4" and out.top == floorplan.SL_STRIP_HEIGHT, name
            assert (left + out.left, left + out.right) == (floorplan.CONTROL_X[line] - 100,
                                                            floorplan.CONTROL_X[line] + 100), name
        else:
            track = floorplan.SL_TRACK_B if name == "sl_en_main_driver" else floorplan.SL_TRACK_A
            assert metal == "metal3" and out.right == box.right and (out.bottom, out.top) == track, name
        left += box.right


def metal3_at_edge(name, y_range, side):
    layout = klayout.Layout()
    layout.read(str(GDS / f"{name}.gds"))
    top = layout.cell(name)
    edge = 0 if side == "left" else top.bbox().right
    shapes = klayout.Region(top.begin_shapes_rec(layout.layer(30, 0))).merged()
    return any(box.left <= edge <= box.right and box.bottom <= y_range[0] and box.top >= y_range[1]
               for box in (polygon.bbox() for polygon in shapes.each()))


def test_shared_enables_cross_their_common_edge():
    for driving, driven, side in (("sl_en_main_driver", "pch_main_driver", "right"),
                                  ("sl_en_pre_driver", "pch_pre_driver", "left")):
        box, ports = drawn(driven)
        metal, en = ports["en"]
        assert metal == "metal3" and (en.right == box.right if side == "right" else en.left == 0), driven
        assert metal3_at_edge(driving, (en.bottom, en.top), "left" if side == "right" else "right"), driving
