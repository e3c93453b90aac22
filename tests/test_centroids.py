# ============================================================================
# test_centroids.py  Centroid check on small GDS cases
# ============================================================================
"""Known answers of layout/centroids.py on the cases of tests/centroid_gds.py.

Both scripts run on KLayout's Python, $PYTHON_EXE. Where that interpreter
has no klayout module the cases fail; they are never skipped.
"""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def check(tmp_path, case, edit=None):
    """Draw CASE, then run the check, with the clean netlist after EDIT if given."""
    gds = tmp_path / f"{case}.gds"
    subprocess.run([PYTHON_EXE, str(ROOT / "tests" / "centroid_gds.py"), str(gds), case],
                   check=True)
    args = [PYTHON_EXE, str(ROOT / "layout" / "centroids.py"), str(gds)]
    if edit is not None:
        netlist = gds.with_suffix(".spice")
        netlist.write_text(edit(netlist.read_text()))
        args.append(str(netlist))
    return subprocess.run(args, capture_output=True, text=True)


def figures(stdout):
    return {m.group(1): float(m.group(2))
            for m in map(FIGURE.match, stdout.splitlines()) if m}


def test_clean_case_weights_by_gate_area(tmp_path):
    result = check(tmp_path, "clean")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # by unit count the pair would read 15 um
    assert found["pair_um"] == pytest.approx(12.5, abs=1e-3)
    for group in ("bump", "turn", "division1", "division2", "tail"):
        assert found[f"{group}_um"] == pytest.approx(5.0, abs=1e-3)
    assert result.stdout.splitlines()[-1] == "centroid_um = 12.5000"


@pytest.mark.parametrize("case, says", [
    ("no_label", "no label nt"),
    ("no_side", "tail: no pmos with gate ib on nt"),
    ("thick_gate", "not an extracted sg13_lv device"),
    ("short", "label x1 shares its net with x2"),
])
def test_damaged_case_fails_without_figures(tmp_path, case, says):
    result = check(tmp_path, case)
    assert result.returncode != 0
    assert says in result.stderr
    assert not figures(result.stdout)


def test_clean_case_agrees_with_its_netlist(tmp_path):
    result = check(tmp_path, "clean", edit=lambda text: text)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["centroid_um"] == pytest.approx(12.5, abs=1e-3)


def test_netlist_with_another_tail_unit_fails(tmp_path):
    def widen(text):
        return text.replace("nt ib vdd vdd sg13_lv_pmos w=1u", "nt ib vdd vdd sg13_lv_pmos w=2u")
    result = check(tmp_path, "clean", edit=widen)
    assert result.returncode != 0
    assert "tail: gate ib on nt holds 1.00 um2" in result.stderr
    assert not figures(result.stdout)
