# ----------------------------------------------------------------------------
# test_core_straps.py    Strap file of the drawn core against RC extraction
# ----------------------------------------------------------------------------

"""The layout script's strap resistance against Magic's RC extraction.

Both files come from the build: `make layout` writes the strap file and
`make signoff-core` the RC extraction of sw_core. The extraction is solved at
DC from ANT to RF1 with the channels of series arm 1 shorted, so only the
drawn fingers, contacts, bands and straps remain.
"""

import re
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

ROOT       = Path(__file__).resolve().parent.parent
STRAPS     = ROOT / "build/layout/sw_core_straps.spice"
EXTRACTED  = ROOT / "build/signoff/sw_core/netlists/sw_core.spice"
TOLERANCE  = 0.10
SHORT_OHM  = 1e-6


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def strap_ohm(path):
    values = {card[0].lower(): float(card[3]) for card in cards(path) if card[0].lower().startswith("r")}
    return values["rant"] + values["rrf1"]


def extracted_ohm(path):
    edges = []
    for card in cards(path):
        name = card[0].lower()
        if name.startswith("r"):
            edges.append((card[1], card[2], float(card[3])))
        elif name.startswith("x") and "sky130_fd_pr__nfet_01v8" in card and card[2].startswith("xs1_g"):
            edges.append((card[1], card[3], SHORT_OHM))
    nodes = {}
    for a, b, _ in edges:
        nodes.setdefault(a, len(nodes))
        nodes.setdefault(b, len(nodes))
    rows, cols, values = [], [], []
    for a, b, ohm in edges:
        i, k, g = nodes[a], nodes[b], 1.0 / ohm
        rows += [i, k, i, k]
        cols += [i, k, k, i]
        values += [g, g, -g, -g]
    size = len(nodes)
    conductance = sparse.csr_matrix((values, (rows, cols)), shape=(size, size))

    # RF1 is the reference; a tiny leak keeps the unconnected nets solvable
    keep = np.array([i for name, i in nodes.items() if name != "RF1"])
    reduced = conductance[keep][:, keep] + sparse.identity(len(keep)) * 1e-12
    current = np.zeros(len(keep))
    current[np.flatnonzero(keep == nodes["ANT"])[0]] = 1.0
    volts = linalg.spsolve(reduced.tocsc(), current)
    return volts[np.flatnonzero(keep == nodes["ANT"])[0]]


def test_strap_file_matches_rc_extraction():
    for path, command in ((STRAPS, "make layout"), (EXTRACTED, "make signoff-core")):
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is not built; run {command}")
    drawn = strap_ohm(STRAPS)
    extracted = extracted_ohm(EXTRACTED)
    assert abs(drawn - extracted) <= TOLERANCE * extracted, (
        f"strap file {drawn:.3f} ohm, RC extraction {extracted:.3f} ohm, ANT to RF1")
