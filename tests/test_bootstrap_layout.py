import os
import re
import subprocess

import gdstk
import pytest
from bootstrap_cases import BAD_TABLES, CASES, PAST_LIMITS, ROOT, SIZES, changed_table

from segment_sizer import bootstrap

LABELS = {(68, 5): "m1", (69, 5): "m2", (70, 5): "m3"}


def build(sizes, folder, cell=None):
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    gds = folder / "bootstrap.gds"
    env = dict(os.environ, SIZES=str(sizes), GDS=str(gds))
    if cell:
        env["CELL"] = cell
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(ROOT / "layout" / "bootstrap.tcl")],
        cwd=folder,
        env=env,
        capture_output=True,
        text=True,
        timeout=300,
    )
    return result, gds


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bootstrap")
    result, gds = build(SIZES, folder)
    assert result.returncode == 0, result.stderr
    return gdstk.read_gds(gds)


def test_generator_draws_the_committed_table(drawn):
    assert [cell.name for cell in drawn.top_level()] == ["bootstrap"]


def test_every_port_and_probed_net_is_labelled_on_metal_in_the_top_cell(drawn):
    top = drawn.top_level()[0]
    found = {label.text for label in top.labels if (label.layer, label.texttype) in LABELS}
    probed = re.search(r"^set probed \{(.*)\}$", (ROOT / "layout" / "bootstrap.tcl").read_text(), flags=re.M)
    assert set(bootstrap.PORTS) | set(probed.group(1).split()) <= found


def test_the_capacitor_is_drawn_at_the_table_size(drawn):
    sizes = bootstrap.read_sizes(SIZES)
    capm = [polygon for cell in drawn.cells for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (89, 44)]
    assert len(capm) == 1
    (x1, y1), (x2, y2) = capm[0].bounding_box()
    assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (sizes["boost"].w, sizes["boost"].l)


def test_generator_refuses_a_bad_cell_name(tmp_path):
    result, gds = build(SIZES, tmp_path, cell="boot.strap")
    assert result.returncode != 0
    assert "cell name" in result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("case, message", BAD_TABLES)
def test_generator_refuses_bad_tables(tmp_path, case, message):
    result, gds = build(CASES / f"{case}.sizes", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not gds.exists()


@pytest.mark.parametrize("group, column, past, at, message", PAST_LIMITS)
def test_generator_refuses_a_table_just_past_a_limit(tmp_path, group, column, past, at, message):
    result, gds = build(changed_table(group, column, past, tmp_path), tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not gds.exists()


# The two ends of what the sizing writes, a narrow switch with the smallest
# plate and a wide one with the largest; signed off outside CI (doc/bootstrap.md).
@pytest.mark.parametrize("case", ["boundary_small", "boundary_large"])
def test_generator_draws_the_boundary_tables(tmp_path, case):
    result, gds = build(CASES / f"{case}.sizes", tmp_path, cell=f"bootstrap_{case.removeprefix('boundary_')}")
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
