import dataclasses

import gdstk
import pytest
from dac_plans import compiled

from segment_sizer import kit
from segment_sizer.dac import floorplan as fp, ring, tiler

UNIT = 2.15
GRID_STEP = fp.GRID  # one step of the layout grid, 5 nm


# Rows from the top, ring outside:
#   filler  bit2  filler  termination
#   bit1    bit2  bridge  bit0
@pytest.fixture
def small():
    plan = fp.build(2, 1, 2, 2, 1, (1, 0))
    return plan, tiler.tile(plan, UNIT)


def _write(layout, path, name="cdac_small"):
    tiler.write_gds(layout, name, path)
    return path


def _capm(plan, layout, row, column):
    x = fp.on_grid(tiler.Geometry(plan, UNIT).x(column))
    y = fp.on_grid(tiler.Geometry(plan, UNIT).y(row))
    found = [shape for shape in layout.shapes if shape.layer == "capm" and (shape.x0, shape.y0) == (x, y)]
    assert len(found) == 1
    return found[0]


def _without(layout, shape):
    return dataclasses.replace(layout, shapes=tuple(s for s in layout.shapes if s is not shape))


def _moved(layout, shape, dx=0.0, dy=0.0, grow=0.0):
    changed = dataclasses.replace(shape, x0=shape.x0 + dx, y0=shape.y0 + dy, x1=shape.x1 + dx + grow,
                                  y1=shape.y1 + dy + grow)
    return dataclasses.replace(layout, shapes=tuple(changed if s is shape else s for s in layout.shapes))


# DRAWN ARRAYS

def test_small_array_passes(small, tmp_path):
    _, layout = small
    report = ring.check(_write(layout, tmp_path / "small.gds"))
    # bit1, two bit2, bridge, bit0 and termination; the two fillers and the ring have tied plates
    assert (report.units, report.active, report.findings) == (24, 6, ())


def test_compiled_cdac7_passes(tmp_path):
    chosen = compiled(7)
    layout = tiler.tile(chosen.floorplan, chosen.unit)
    report = ring.check(_write(layout, tmp_path / "cdac7.gds", "cdac7"))
    assert report.cell == "cdac7"
    assert report.active == len(chosen.floorplan.slots) - chosen.floorplan.role_count("dummy") \
        - chosen.floorplan.role_count("filler")
    assert report.findings == ()


def test_removed_ring_fails_on_every_outer_side(small, tmp_path):
    plan, _ = small
    bare = dataclasses.replace(plan, slots=tuple(slot for slot in plan.slots if slot.role != "dummy"))
    report = ring.check(_write(tiler.tile(bare, UNIT), tmp_path / "bare.gds"))
    sides = sorted(finding.side for finding in report.findings)
    # bit1 left and below, bit2 below and above, bridge below, bit0 right and below, termination right and above
    assert sides == sorted(["to its left", "below it", "below it", "above it", "below it",
                            "to its right", "below it", "to its right", "above it"])


def test_missing_dummy_above_an_active_unit_fails(small, tmp_path):
    plan, layout = small
    report = ring.check(_write(_without(layout, _capm(plan, layout, 3, 2)), tmp_path / "gap.gds"))
    assert [finding.side for finding in report.findings] == ["above it"]
    assert "has no unit above it" in str(report.findings[0])


def test_missing_dummy_above_a_filler_passes(small, tmp_path):
    plan, layout = small
    report = ring.check(_write(_without(layout, _capm(plan, layout, 3, 1)), tmp_path / "gap.gds"))
    assert report.findings == ()


@pytest.mark.parametrize("dx", [GRID_STEP, -GRID_STEP])
def test_dummy_one_grid_step_off_the_pitch_fails(small, tmp_path, dx):
    plan, layout = small
    report = ring.check(_write(_moved(layout, _capm(plan, layout, 0, 2), dx=dx), tmp_path / "off.gds"))
    assert [finding.side for finding in report.findings] == ["below it"]
    assert report.findings[0].x == pytest.approx(tiler.Geometry(plan, UNIT).centre(1, 2)[0])


def test_dummy_one_grid_step_small_fails(small, tmp_path):
    plan, layout = small
    path = _write(_moved(layout, _capm(plan, layout, 0, 2), grow=-GRID_STEP), tmp_path / "small_dummy.gds")
    with pytest.raises(ring.RingError, match="units of 2 sizes"):
        ring.check(path)


# UNREADABLE FILES

def test_missing_gds_fails(tmp_path):
    with pytest.raises(ring.RingError, match="is missing"):
        ring.check(tmp_path / "cdac7.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cdac7.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    with pytest.raises(ring.RingError, match="is not a readable GDS"):
        ring.check(path)


def test_cut_gds_fails(small, tmp_path):
    _, layout = small
    whole = _write(layout, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(ring.RingError, match="is not a readable GDS"):
        ring.check(path)


def _library(path, cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def test_gds_without_units_fails(tmp_path):
    cell = gdstk.Cell("cdac7")
    cell.add(gdstk.rectangle((0, 0), (3, 3), *kit.LAYERS["m3"]))
    with pytest.raises(ring.RingError, match="holds no capm"):
        ring.check(_library(tmp_path / "empty.gds", [cell]))


def test_two_top_cells_fail(tmp_path):
    cells = [gdstk.Cell(name) for name in ("cdac6", "cdac7")]
    for cell in cells:
        cell.add(gdstk.rectangle((0, 0), (2.15, 2.15), *kit.LAYERS["capm"]))
    with pytest.raises(ring.RingError, match="2 top cells"):
        ring.check(_library(tmp_path / "two.gds", cells))


def test_unit_that_is_no_rectangle_fails(tmp_path):
    cell = gdstk.Cell("cdac7")
    cell.add(gdstk.Polygon([(0, 0), (2.15, 0), (2.15, 2.15), (1, 2.15), (1, 1), (0, 1)], *kit.LAYERS["capm"]))
    with pytest.raises(ring.RingError, match="is not a rectangle"):
        ring.check(_library(tmp_path / "ell.gds", [cell]))


# COMMAND

def test_command_reports_each_array(small, tmp_path, capsys):
    plan, layout = small
    good = _write(layout, tmp_path / "good.gds")
    bad = _write(_without(layout, _capm(plan, layout, 3, 2)), tmp_path / "bad.gds")
    assert ring.main([str(good)]) == 0
    assert "6 active units of 24, each with a unit on all four sides" in capsys.readouterr().out
    assert ring.main([str(good), str(bad)]) == 1
    assert "has no unit above it" in capsys.readouterr().out
    assert ring.main([str(good), str(tmp_path / "none.gds")]) == 1
    assert "none.gds is missing" in capsys.readouterr().err
