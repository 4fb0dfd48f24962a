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
