import collections

import gdstk
import numpy
import pytest
from dac_plans import compiled

from segment_sizer import kit
from segment_sizer.dac import compiler, floorplan as fp, lef, netlist, tiler

CAPM = kit.LAYERS["capm"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cdac7")
    chosen = compiled(7)
    layout = tiler.tile(chosen.floorplan, chosen.unit)
    tiler.write_gds(layout, "cdac7", folder / "cdac7.gds")
    return chosen, layout, gdstk.read_gds(str(folder / "cdac7.gds"))


def _units(library):
    cell = library.top_level()[0]
    return [p for p in cell.polygons if (p.layer, p.datatype) == CAPM]


def test_gds_holds_every_unit(written):
    chosen, _, library = written
    rows, columns = chosen.floorplan.grid
    units = _units(library)
    assert len(units) == rows * columns == len(chosen.floorplan.slots)
    sides = {tuple(numpy.round(numpy.subtract(*p.bounding_box()[::-1]), 3)) for p in units}
    assert sides == {(chosen.unit, chosen.unit)}


def test_ring_surrounds_every_active_unit(written):
    chosen, _, library = written
    centres = {tuple(numpy.round(numpy.mean(p.bounding_box(), axis=0), 3)) for p in _units(library)}
    xs = sorted({x for x, _ in centres})
    ys = sorted({y for _, y in centres})
    rows, columns = chosen.floorplan.grid
    assert (len(ys), len(xs)) == (rows, columns)
    ring = [s for s in chosen.floorplan.slots if s.role == "dummy"]
    assert len(ring) == 2 * (rows + columns) - 4
    assert all(s.top == s.bottom == fp.SHIELD for s in ring)
    assert {(s.row, s.column) for s in ring} == {(r, c) for r in range(rows) for c in range(columns)
                                                 if r in (0, rows - 1) or c in (0, columns - 1)}


def test_every_port_is_labelled_on_metal(written):
    chosen, layout, library = written
    cell = library.top_level()[0]
    labels = collections.Counter(label.text for label in cell.labels)
    assert labels == collections.Counter(netlist.ports(7))
    for label in cell.labels:
        assert label.texttype == kit.LABEL_PURPOSE
        pins = [p for p in cell.polygons if p.layer == label.layer and p.datatype == kit.PIN_PURPOSE
                and p.contain(label.origin)]
        drawn = [p for p in cell.polygons if p.layer == label.layer and p.datatype == 20 and p.contain(label.origin)]
        assert pins and drawn, label.text
    layers = {label.text: label.layer for label in cell.labels}
    assert layers["TOP"] == kit.LAYERS["m4"][0]
    assert all(layers[f"B{bit}"] == kit.LAYERS["m2"][0] for bit in range(6))


def test_bottom_plate_pins_share_one_edge(written):
    _, layout, _ = written
    bottoms = [pin for pin in layout.pins if pin.net.startswith("B")]
    assert {pin.y0 for pin in bottoms} == {0.0}
    tops = [pin for pin in layout.pins if not pin.net.startswith("B")]
    assert {pin.y1 for pin in tops} == {layout.height}


def test_lef_size_pins_and_cover(written):
    _, layout, _ = written
    text = lef.lef(layout, "cdac7")
    assert f"SIZE {layout.width:.3f} BY {layout.height:.3f} ;" in text
    for port in netlist.ports(7):
        assert f"  PIN {port}\n" in text
    obstructions = text.split("  OBS")[1]
    metal = [s for s in layout.shapes if s.layer in lef.LEF_LAYERS]
    assert obstructions.count("RECT") == len(metal)
    assert "LAYER met5 ;" in obstructions and "LAYER met1 ;" in obstructions


def test_tracks_just_past_the_plate():
    # a column of six rows, each a different bit, needs six tracks: a 2.5 um unit holds them, 2.49 um does not
    plan = fp.build(5, 1, 6, 6, 1, (1, 0, 0, 0, 0, 0))
    crowded = fp.Floorplan(plan.rows, plan.msb_columns, plan.bridge_columns, plan.lsb_columns, tuple(
        fp.Slot(s.row, s.column, "bit", s.top, fp.bit_net(s.row), s.row) if s.role == "bit" else s
        for s in plan.slots))
    assert max(len(nets) for nets in fp.column_tracks(crowded).values()) == 6
    tiler.tile(crowded, 2.5)
    with pytest.raises(fp.FloorplanError, match="needs 6 tracks"):
        tiler.tile(crowded, 2.49)


def test_compiler_writes_three_views(tmp_path):
    chosen = compiler.compile_array(5, "sky130", tmp_path, "segment-sizer dac --bits 5 --kit sky130")
    for suffix in ("spice", "gds", "lef"):
        assert (tmp_path / f"cdac5.{suffix}").stat().st_size > 0
    assert chosen.bits == 5
