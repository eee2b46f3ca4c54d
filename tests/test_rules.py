import klayout.db as db
import pytest

from rules import RuleError, latchup_distance, read, wide_space_violations  # noqa: E402

DBU = 0.001


def write(tmp_path, shapes, name="case.gds"):
    """A GDS with one top cell holding boxes given as (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for number, datatype, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(number, datatype)).insert(
            db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU)))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.03, y - 0.03, x + 1.03, y + 1.03),
            (6, 0, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def distance(tmp_path, shapes):
    regions, dbu = read(write(tmp_path, shapes))
    return latchup_distance(regions, dbu)


@pytest.mark.parametrize("far", [19.5, 20.5])
def test_latchup_distance_is_the_farthest_part_of_the_n_area(tmp_path, far):
    # tie from x = 0 to 1, N+ from x = 10 to 1 + far
    shapes = tie(0, 0) + [(1, 0, 10, 0, 1 + far, 1)]
    assert distance(tmp_path, shapes) == pytest.approx(far, abs=0.05)


def test_the_nearest_of_two_ties_counts_in_either_order(tmp_path):
    # N+ from x = 12 to 14: 13 um from the tie at 0 to 1, at least 16 um from the one at 30 to 31
    area = [(1, 0, 12, 0, 14, 1)]
    assert distance(tmp_path, tie(0, 0) + tie(30, 0) + area) == pytest.approx(13.0, abs=0.05)
    assert distance(tmp_path, tie(30, 0) + tie(0, 0) + area) == pytest.approx(13.0, abs=0.05)


def test_n_area_in_a_well_and_tie_in_a_well_do_not_count(tmp_path):
    well = [(31, 0, 9, -1, 40, 2)]
    assert distance(tmp_path, tie(0, 0) + well + [(1, 0, 10, 0, 35, 1)]) == 0.0
    # a p+ tie inside a well is no substrate tie, so the N+ area at 5 um has none
    with pytest.raises(RuleError):
        distance(tmp_path, tie(20, 0) + well + [(1, 0, 0, 0, 5, 1)])


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(RuleError):
        read(str(tmp_path / "missing.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(RuleError):
        read(str(garbled))


def violations(tmp_path, shapes, rule):
    width, run, space, key = rule
    regions, dbu = read(write(tmp_path, shapes))
    return len(wide_space_violations(regions.get(key, db.Region()), dbu, width, run, space))


M2_E = (0.39, 1.0, 0.24, (10, 0))
M1_E = (0.3, 1.0, 0.22, (8, 0))
M3_F = (10.0, 10.0, 0.6, (30, 0))
TM2 = (5.0, 50.0, 5.0, (134, 0))


@pytest.mark.parametrize("gap, count", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_a_wide_line(tmp_path, gap, count):
    wide = (10, 0, 0, 0, 0.4, 3)
    thin = (10, 0, 0.4 + gap, 0, 0.6 + gap, 3)
    assert violations(tmp_path, [wide, thin], M2_E) == count
    # the wide line on the other side
    mirrored = [(10, 0, -0.4, 0, 0, 3), (10, 0, -0.4 - gap - 0.2, 0, -0.4 - gap, 3)]
    assert violations(tmp_path, mirrored, M2_E) == count


def test_metal2_not_wide_or_short_run_passes(tmp_path):
    assert violations(tmp_path, [(10, 0, 0, 0, 0.38, 3), (10, 0, 0.61, 0, 0.81, 3)], M2_E) == 0
    assert violations(tmp_path, [(10, 0, 0, 0, 0.4, 3), (10, 0, 0.63, 0, 0.83, 0.9)], M2_E) == 0
    assert violations(tmp_path, [(10, 0, 0, 0, 0.4, 3), (10, 0, 0.63, 0, 0.83, 1.1)], M2_E) == 1


@pytest.mark.parametrize("gap, count", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, count):
    assert violations(tmp_path, [(8, 0, 0, 0, 0.31, 2), (8, 0, 0.31 + gap, 0, 0.47 + gap, 2)], M1_E) == count


@pytest.mark.parametrize("gap, count", [(0.55, 1), (0.65, 0)])
def test_metal3_beside_a_line_wider_than_10um(tmp_path, gap, count):
    shapes = [(30, 0, 0, 0, 10.1, 12), (30, 0, 10.1 + gap, 0, 10.4 + gap, 11)]
    assert violations(tmp_path, shapes, M3_F) == count


@pytest.mark.parametrize("gap, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, gap, count):
    shapes = [(134, 0, 0, 0, 5.2, 60), (134, 0, 5.2 + gap, 0, 7.2 + gap, 55)]
    assert violations(tmp_path, shapes, TM2) == count
