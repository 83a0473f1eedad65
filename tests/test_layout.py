"""Checks of the drawn core that need no layout tool"""
import sys
from pathlib import Path

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import pelosc_core  # noqa: E402

PORTS = {"TANKP", "TANKN", "CT", "VCTRL", "TAILG", "VDD", "VSS"}
METAL_LABELS = {(68, 5), (69, 5), (70, 5), (71, 5)}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "pelosc_core.gds"
    pelosc_core.build(path)
    return gdstk.read_gds(str(path)).cells[0]


def test_every_port_is_labelled_once_on_metal(cell):
    texts = [label.text for label in cell.labels if (label.layer, label.texttype) in METAL_LABELS]
    assert sorted(texts) == sorted(PORTS)


def test_tank_buses_are_mirrored_and_reach_the_top_edge(cell):
    top = cell.bounding_box()[1][1]
    buses = {}
    for label in cell.labels:
        if label.text in ("TANKP", "TANKN"):
            x, y = label.origin
            shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (71, 20)
                      and polygon.contain(label.origin)]
            assert len(shapes) == 1
            buses[label.text] = shapes[0].bounding_box()
    (left_low, left_high), (right_low, right_high) = buses["TANKP"], buses["TANKN"]
    assert left_high[0] < 0 < right_low[0]
    assert left_low[0] == pytest.approx(-right_high[0])
    assert left_high[0] == pytest.approx(-right_low[0])
    assert left_high[1] == pytest.approx(top) and right_high[1] == pytest.approx(top)


def test_device_layers_are_mirror_symmetric(cell):
    # Diffusion, tap and poly only: the pair's ABBA order is symmetric in shape
    for layer in ((65, 20), (65, 44), (66, 20), (64, 20)):
        shapes = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        boxes = {tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner) for polygon in shapes}
        mirrored = {(round(-x1, 3), y0, round(-x0, 3), y1) for x0, y0, x1, y1 in boxes}
        assert boxes == mirrored, layer


def test_snap_keeps_the_manufacturing_grid():
    assert pelosc_core.snap(0.1234) == pytest.approx(0.125)
    assert pelosc_core.snap(-0.0726) == pytest.approx(-0.075)
