# ----------------------------------------------------------------------------
# test_well_sizes.py    Well junction sizes against the drawn core
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

ROOT      = Path(__file__).resolve().parent.parent
WELLS     = ROOT / "spice/sw_wells.spice"
REPORT    = ROOT / "build/layout/sw_core_wells.txt"
TOLERANCE = 0.01
NAMES     = {"series": ("apws", "ppws", "adns", "pdns"), "shunt": ("apwh", "ppwh", "adnh", "pdnh")}


def params(path):
    """Evaluate the .param lines of sw_wells at its default series width."""
    text = path.read_text()
    width = re.search(r"wseries=(\d+(?:\.\d+)?)", text)
    if not width:
        raise ValueError(f"{path} has no wseries default")
    values = {"wseries": float(width.group(1))}
    for name, expression in re.findall(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)", text, re.M):
        values[name] = float(eval(expression.strip("{}"), {"__builtins__": {}}, dict(values)))
    return values


def drawn(path):
    rows = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#"):
            if len(fields) != 5:
                raise ValueError(f"unparsed line in {path}: {line!r}")
            rows[fields[0]] = [float(value) for value in fields[1:]]
    return rows


def test_well_sizes_follow_the_drawing():
    if not REPORT.exists():
        pytest.fail(f"{REPORT} is missing: run make layout first")
    values, rows = params(WELLS), drawn(REPORT)
    assert set(rows) == set(NAMES), f"the report holds {sorted(rows)}"
    for kind, names in NAMES.items():
        for name, figure in zip(names, rows[kind]):
            assert math.isclose(values[name], figure, rel_tol=TOLERANCE), \
                f"{name} is {values[name]:.2f} in sw_wells, drawn {figure:.2f}"


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "wells.txt"
    report.write_text("series 409.65 124.24\n")
    with pytest.raises(ValueError):
        drawn(report)


def test_wrong_size_is_caught(tmp_path):
    wells = tmp_path / "sw_wells.spice"
    wells.write_text(WELLS.read_text().replace("hpws  = 7.5", "hpws  = 14.5"))
    values = params(wells)
    assert not math.isclose(values["apws"], drawn(REPORT)["series"][0], rel_tol=TOLERANCE)
