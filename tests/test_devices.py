import klayout.db as db
import pytest

from devices import LayoutError, read_fingers

DBU = 0.001


def unit_cell(layout, name, fingers, length=0.5, width=2.0, pitch=0.88):
    """A stand-in for the kit's MOS PCell: diffusion with `fingers` vertical gates across it."""
    cell = layout.create_cell(name)
    span = fingers * pitch + 0.3
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, round(span / DBU), round(width / DBU)))
    for k in range(fingers):
        left = 0.34 + k * pitch
        cell.shapes(layout.layer(5, 0)).insert(
            db.Box(round(left / DBU), round(-0.18 / DBU), round((left + length) / DBU), round((width + 0.18) / DBU)))
    return cell


def generated(tmp_path, moves=None, name="core.gds"):
    """Two two-finger NMOS devices and a PMOS side by side; `moves` gives a device an extra transformation."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    nmos = unit_cell(layout, "nmos", 2)
    pmos = unit_cell(layout, "pmos$1", 1, length=0.13, pitch=0.51)
    for device, cell, x in (("xa", nmos, 0.0), ("xb", nmos, 5.0), ("xp", pmos, 10.0)):
        trans = db.Trans(round(x / DBU), 0)
        if moves and device in moves:
            trans = moves[device] * trans
        instance = top.insert(db.CellInstArray(cell.cell_index(), trans))
        instance.set_property(1, device)
    path = str(tmp_path / name)
    layout.write(path)
    return path


def by_device(fingers):
    found = {}
    for finger in fingers:
        found.setdefault(finger.device, []).append(finger)
    return found


def test_fingers_kind_place_and_direction(tmp_path):
    fingers, box = read_fingers(generated(tmp_path))
    devices = by_device(fingers)
    assert [len(devices[name]) for name in ("xa", "xb", "xp")] == [2, 2, 1]
    first = devices["xa"][0]
    assert (first.kind, first.along) == ("n", "x")
    assert first.length == pytest.approx(0.5)
    assert first.width == pytest.approx(2.0)
    assert sorted(f.x for f in devices["xa"]) == pytest.approx([0.59, 1.47])
    assert first.y == pytest.approx(1.0)
    assert devices["xp"][0].kind == "p"
    assert devices["xp"][0].length == pytest.approx(0.13)
    assert box == pytest.approx((0.0, -0.18, 10.81, 2.18))


def test_reader_follows_a_moved_device(tmp_path):
    moved = by_device(read_fingers(generated(tmp_path, {"xb": db.Trans(0, 30000)}))[0])
    assert [f.y for f in moved["xb"]] == pytest.approx([31.0, 31.0])
    assert [f.y for f in moved["xa"]] == pytest.approx([1.0, 1.0])


def test_reader_follows_a_rotated_device(tmp_path):
    rotated = by_device(read_fingers(generated(tmp_path, {"xa": db.Trans(db.Trans.R90)}))[0])
    assert {f.along for f in rotated["xa"]} == {"y"}
    assert {f.along for f in rotated["xb"]} == {"x"}
    assert rotated["xa"][0].length == pytest.approx(0.5)
    assert sorted(f.y for f in rotated["xa"]) == pytest.approx([0.59, 1.47])


def test_unnamed_device_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    top.insert(db.CellInstArray(unit_cell(layout, "nmos", 1).cell_index(), db.Trans()))
    layout.write(str(tmp_path / "unnamed.gds"))
    with pytest.raises(LayoutError):
        read_fingers(str(tmp_path / "unnamed.gds"))


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(LayoutError):
        read_fingers(str(tmp_path / "missing.gds"))
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x01garbage")
    with pytest.raises(LayoutError):
        read_fingers(str(tmp_path / "garbled.gds"))


def test_a_square_gate_takes_its_direction_from_the_poly(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("core")
    square = unit_cell(layout, "pmos", 1, length=0.3, width=0.3, pitch=0.68)
    for device, trans in (("xkeep", db.Trans()), ("xturned", db.Trans(db.Trans.R90, 5000, 0))):
        top.insert(db.CellInstArray(square.cell_index(), trans)).set_property(1, device)
    layout.write(str(tmp_path / "square.gds"))
    found = by_device(read_fingers(str(tmp_path / "square.gds"))[0])
    assert found["xkeep"][0].along == "x"
    assert found["xturned"][0].along == "y"
