import importlib.util
import sys
from pathlib import Path

import pytest

LAYOUT = Path(__file__).resolve().parent.parent / "scripts" / "layout"
sys.path.insert(0, str(LAYOUT))
import bitcell  # noqa: E402
import slice  # noqa: E402


def load_array():
    # The file's name shadows the standard library's array module, so load it by path.
    spec = importlib.util.spec_from_file_location("array_layout", LAYOUT / "array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pins(cell):
    found = {}
    for polygon in cell.polygons:
        if polygon.datatype == 16:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.setdefault(polygon.layer, []).append((x0, y0, x1, y1))
    return found, {text.text: text.origin for text in cell.labels}


def test_bitlines_meet_the_slice_tracks():
    assert bitcell.WIDTH == pytest.approx(slice.COLUMN_PITCH)
    assert bitcell.PORT_X[0] == pytest.approx(slice.CENTRES["even"] - slice.HALF)
    assert bitcell.PORT_X[1] == pytest.approx(slice.CENTRES["even"] + slice.HALF)


def test_array_bitline_ports_sit_on_the_slice_tracks(tmp_path):
    top = load_array().array_full(str(tmp_path / "array_full.gds"))
    _, texts = pins(top)
    assert texts["BL0"][0] == pytest.approx(0.86)
    assert texts["BLB3"][0] == pytest.approx(3 * 2.58 + 1.72)


def test_bitcell_labels_every_port_on_metal(tmp_path):
    cell = bitcell.bitcell(str(tmp_path / "bitcell.gds"))
    _, texts = pins(cell)
    assert set(texts) == {"BL", "BLB", "WL", "Q", "QB", "VDD", "VSS"}
    assert texts["BL"][0] == pytest.approx(2.58 / 4)
    assert texts["BLB"][0] == pytest.approx(2.58 * 3 / 4)


def test_array_mirrors_odd_rows_and_has_its_replica_row(tmp_path):
    top = load_array().array_full(str(tmp_path / "array_full.gds"))
    references = top.references
    cells = [r for r in references if r.cell.name == "bitcell"]
    replicas = [r for r in references if r.cell.name == "replica_cell"]
    assert len(cells) == 256 and len(replicas) == 16
    mirrored = {round(r.origin[1] / bitcell.HEIGHT) for r in cells if r.x_reflection}
    assert mirrored == {2, 4, 6, 8, 10, 12, 14, 16}
    assert min(r.origin[1] for r in replicas) == pytest.approx(16 * bitcell.HEIGHT)
    names = {label.text for label in top.labels}
    assert {f"BL{c}" for c in range(16)} <= names and {f"WL{r}" for r in range(16)} <= names
    assert [label.text for label in top.labels].count("WLR") == 2
