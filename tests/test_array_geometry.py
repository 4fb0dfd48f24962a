# Array geometry figures

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import array_geometry as geometry  # noqa: E402


def symmetric_units():
    """Bits and replica on a line, each group mirrored about zero."""
    units = [("bit0", 0.0, 0.0)]
    position = 1.0
    for group, count in [(f"bit{bit}", 2 ** bit) for bit in range(1, 8)] + [("replica", 8)]:
        for _ in range(count // 2):
            units += [(group, position, position / 2), (group, -position, -position / 2)]
            position += 1.0
    return units


def test_symmetric_placement_has_no_error():
    units = symmetric_units()
    for axis in ("x", "y"):
        weights, ratio = geometry.gradient_errors(units, axis)
        assert max(abs(w) for w in weights) < 1e-9
        assert abs(ratio) < 1e-9
    assert geometry.centroids(units)["replica"] == pytest.approx((0.0, 0.0))


def test_moved_bit_gives_known_error_and_sign():
    units = symmetric_units()
    span = max(u[1] for u in units) - min(u[1] for u in units)
    units = [("bit0", span / 2, 0.0) if u[0] == "bit0" else u for u in units]
    weights, _ = geometry.gradient_errors(units, "x", gradient=0.01)
    lsb = 1.0
    assert weights[0] == pytest.approx(0.005 * lsb, rel=0.01)
    moved = [("bit0", -span / 2, 0.0) if u[0] == "bit0" else u for u in units]
    assert geometry.gradient_errors(moved, "x", gradient=0.01)[0][0] == pytest.approx(-0.005, rel=0.01)


def test_moved_replica_shows_in_both_orders():
    units = symmetric_units()
    shifted = [(g, x + 2.0, y) if g == "replica" else (g, x, y) for g, x, y in units]
    offsets = geometry.centroids(shifted)
    assert offsets["replica"][0] > 1.0
    assert geometry.centroids(list(reversed(shifted)))["replica"] == pytest.approx(offsets["replica"])


def test_classify():
    assert geometry.classify("swb3", "iout") == "bit3"
    assert geometry.classify("vssa", "rep") == "replica"
    assert geometry.classify("vdda", "vdda") == "dummy"
    with pytest.raises(geometry.GeometryError):
        geometry.classify("swb3", "rep")
    with pytest.raises(geometry.GeometryError):
        geometry.classify("swb9", "iout")


def test_wrong_count_fails():
    units = symmetric_units()[:-1]
    with pytest.raises(geometry.GeometryError):
        geometry.check_counts(units)


def test_missing_layout_fails(tmp_path):
    sys.argv = ["array_geometry.py", str(tmp_path / "missing.gds")]
    assert geometry.main() == 1


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    sys.argv = ["array_geometry.py", str(garbled)]
    assert geometry.main() == 1


def strap_layout():
    """Two units under metal4 straps from a bus, each with a via stack onto its rail."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("khaviq_array")
    unit = layout.create_cell(geometry.UNIT_CELL)
    layer = {name: layout.layer(*spec) for name, spec in geometry.LAYERS.items()}

    # Rail, stack cuts and a shield cut that the strap path must leave out
    unit.shapes(layer["metal1"]).insert(db.DBox(0, 0, 10, 1))
    unit.shapes(layer["metal1"]).insert(db.DBox(0, 19, 10, 20))
    for index in range(4):
        unit.shapes(layer["via1"]).insert(db.DBox(1 + 0.4 * index, 0.4, 1.15 + 0.4 * index, 0.55))
    for index in range(3):
        unit.shapes(layer["via2"]).insert(db.DBox(1 + 0.4 * index, 0.4, 1.2 + 0.4 * index, 0.6))
    for index in range(2):
        unit.shapes(layer["via3"]).insert(db.DBox(1 + 0.4 * index, 0.4, 1.2 + 0.4 * index, 0.6))
    unit.shapes(layer["via2"]).insert(db.DBox(1, 5, 1.2, 5.2))

    # Two units, a bus with its pin near the right end, and a strap over each unit
    for x in (0, 10):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
    top.shapes(layer["metal4"]).insert(db.DBox(0, 30, 20, 40))
    top.shapes(layer["metal4"]).insert(db.DBox(1, 0, 4, 30))
    top.shapes(layer["metal4"]).insert(db.DBox(11, 0, 14, 30))
    top.shapes(layout.layer(*geometry.TEXTS["metal4"])).insert(db.DText("vdda", db.DTrans(db.DVector(18, 31))))
    return layout, top, [("bit0", 5.0, 10.0), ("bit1", 15.0, 10.0)]


def test_strap_runs_down_metal4_to_the_farthest_stack():
    pytest.importorskip("klayout.db")
    layout, top, units = strap_layout()
    total, parts = geometry.strap_resistance(layout, top, units)
    assert parts["bus"] == pytest.approx(0.056 * 13 / 10)
    assert parts["strap"] == pytest.approx(0.056 * 29.4 / 3)
    assert parts["via3"] == pytest.approx(8.0 / 2)
    assert parts["via2"] == pytest.approx(8.0 / 3)
    assert parts["via1"] == pytest.approx(15.0 / 4)
    assert parts["rail"] == pytest.approx(0.145 * 0.675 / 1.0)
    assert total == pytest.approx(sum(parts.values()))


def test_missing_strap_fails():
    pytest.importorskip("klayout.db")
    layout, top, units = strap_layout()
    index = layout.layer(*geometry.LAYERS["metal4"])
    for shape in list(top.shapes(index).each()):
        if shape.bbox().left == 1000:
            top.shapes(index).erase(shape)
    with pytest.raises(geometry.GeometryError):
        geometry.strap_resistance(layout, top, units)
