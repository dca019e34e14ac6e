import os
import subprocess
from pathlib import Path

import pytest
from size_cases import BAD_TABLES, CASES

ROOT = Path(__file__).parent.parent


def build(sizes, folder):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    gds = folder / "comparator.gds"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "comparator.tcl")],
        cwd=folder,
        env=dict(os.environ, SIZES=str(sizes), GDS=str(gds)),
        capture_output=True,
        text=True,
        timeout=300,
    )
    return result, gds


def test_generator_draws_the_table(tmp_path):
    result, gds = build(CASES / "valid.sizes", tmp_path)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0


@pytest.mark.parametrize("case, message", BAD_TABLES)
def test_generator_refuses_bad_tables(tmp_path, case, message):
    result, gds = build(CASES / f"{case}.sizes", tmp_path)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not gds.exists()
