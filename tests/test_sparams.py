# ----------------------------------------------------------------------------
# test_sparams.py    Known-answer tests of the S-parameter measurement
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest
import skrf

from gemthrow import sparams
from gemthrow.wrdata import TableError

CASES = Path(__file__).parent / "cases"

# Values of the pad cases, as written by cases/make_pad_cases.py
SERIES = {"pad_forward": (10.0, 20.0, 5.0, 15.0), "pad_reverse": (15.0, 5.0, 20.0, 10.0)}
COUPLING_OHM = (20e3, 40e3, 60e3, 80e3)
ANT_FARAD = 0.3e-12


def closed_form(case, hertz):
    """(loss to each throw, return loss at ANT) in dB, by throw on, at one frequency."""
    answer = {}
    for throw in (1, 2, 3, 4):
        branches = [SERIES[case][j] if j + 1 == throw else COUPLING_OHM[j] for j in range(4)]
        admittance = 2j * np.pi * hertz * ANT_FARAD + sum(1 / (r + 50) for r in branches)
        z_in = 1 / admittance
        s11 = (z_in - 50) / (z_in + 50)
        v_ant = z_in / (z_in + 50)
        to_throw = [2 * v_ant * 50 / (r + 50) for r in branches]
        answer[throw] = ([-20 * np.log10(abs(s)) for s in to_throw], -20 * np.log10(abs(s11)))
    return answer


def expected(case):
    at = closed_form(case, 2.0e9)
    loss = max(at[k][0][k - 1] for k in at)
    isolation = min(at[k][0][j - 1] for k in at for j in at if j != k)
    band = np.arange(5, 31) * 1e8
    ret = min(closed_form(case, f)[k][1] for f in band for k in (1, 2, 3, 4))
    return loss, isolation, ret


@pytest.mark.parametrize("case", sorted(SERIES))
def test_pad_matches_closed_form(case):
    loss, isolation, ret = expected(case)
    result = sparams.measure(CASES / case)
    assert result["il_2g0_db"] == pytest.approx(loss, abs=0.005)
    assert result["iso_2g0_db"] == pytest.approx(isolation, abs=0.005)
    assert result["rl_ant_db"] == pytest.approx(ret, abs=0.005)


def test_worst_throw_in_both_orders():
    forward = sparams.measure(CASES / "pad_forward")
    reverse = sparams.measure(CASES / "pad_reverse")
    assert forward["il_worst_throw"] == 2
    assert reverse["il_worst_throw"] == 3
    # The 20 ohm throw, less the ANT capacitor and the coupling resistors' share
    for result in (forward, reverse):
        assert result["il_2g0_db"] == pytest.approx(20 * np.log10(120 / 100), abs=0.1)
    assert forward["il_rf3_db"] < forward["il_rf1_db"] < forward["il_rf4_db"] < forward["il_rf2_db"]


def test_losses_are_positive():
    result = sparams.measure(CASES / "pad_forward")
    assert result["il_2g0_db"] > 0.5
    assert result["iso_2g0_db"] > 40
    assert result["rl_ant_db"] > 10


def test_return_loss_ignores_points_outside_the_band():
    # The ANT capacitor makes 3.5 GHz the worst point of the sweep.
    in_band = expected("pad_forward")[2]
    outside = min(closed_form("pad_forward", 3.5e9)[k][1] for k in (1, 2, 3, 4))
    assert outside < in_band - 0.5
    assert sparams.measure(CASES / "pad_forward")["rl_ant_db"] == pytest.approx(in_band, abs=0.005)


def copy_case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "pad_forward", folder)
    return folder


def test_missing_file_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "sp_on3_driverf2.txt").unlink()
    with pytest.raises(TableError, match="sp_on3_driverf2"):
        sparams.measure(folder)
    assert sparams.main([str(folder)]) == 2
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sp_on1_driveant.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="unreadable"):
        sparams.measure(folder)


def test_short_row_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "sp_on2_driverf1.txt"
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="rows do not match"):
        sparams.measure(folder)


def test_sweep_without_2ghz_fails(tmp_path):
    folder = copy_case(tmp_path)
    for path in folder.glob("sp_on4_*.txt"):
        lines = [line for line in path.read_text().splitlines() if not line.split()[0].startswith("2.00000000e+09")]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match="2 GHz"):
        sparams.measure(folder)


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sparams.main([]) == 2
    assert "error:" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Touchstone export
# ----------------------------------------------------------------------------

def test_touchstone_reads_back(tmp_path):
    networks = sparams.networks_of(CASES / "pad_forward")
    paths = sparams.write_touchstone(networks, tmp_path, corner="tt")
    assert [path.name for path in paths] == [f"gemthrow_tt_throw{throw}.s5p" for throw in (1, 2, 3, 4)]
    for throw, path in zip((1, 2, 3, 4), paths):
        back = skrf.Network(str(path))
        assert back.nports == 5
        assert np.allclose(back.z0, 50.0)
        assert np.allclose(back.f, networks[throw].f, rtol=1e-12)
        assert np.allclose(back.s, networks[throw].s, rtol=1e-9, atol=1e-12)


def test_touchstone_holds_the_pad_loss(tmp_path):
    sparams.write_touchstone(sparams.networks_of(CASES / "pad_forward"), tmp_path)
    at = closed_form("pad_forward", 2.0e9)
    for throw in (1, 2, 3, 4):
        back = skrf.Network(str(tmp_path / f"gemthrow_throw{throw}.s5p"))
        point = np.flatnonzero(np.isclose(back.f, 2.0e9))[0]
        losses = -back.s_db[point, 1:, 0]
        assert losses == pytest.approx(at[throw][0], abs=0.005)
        assert -back.s_db[point, 0, 0] == pytest.approx(at[throw][1], abs=0.005)


def test_post_writes_into_the_project_under_signoff(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "pad_forward"))
    assert sparams.main([]) == 0
    assert "il_2g0_db = " in capsys.readouterr().out
    written = sorted(path.name for path in (tmp_path / "build" / "touchstone").iterdir())
    assert written == [f"gemthrow_ss_hot_throw{throw}.s5p" for throw in (1, 2, 3, 4)]


def test_post_writes_beside_its_input_without_a_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = copy_case(tmp_path)
    assert sparams.main([str(folder)]) == 0
    assert sorted(path.name for path in folder.glob("*.s5p")) == [f"gemthrow_throw{throw}.s5p" for throw in (1, 2, 3, 4)]


def test_missing_input_writes_no_touchstone(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = copy_case(tmp_path)
    (folder / "sp_on4_driverf4.txt").unlink()
    target = tmp_path / "touchstone"
    assert sparams.main([str(folder), "--touchstone", str(target), "--corner", "tt"]) == 2
    assert "sp_on4_driverf4" in capsys.readouterr().out
    assert not target.exists()
