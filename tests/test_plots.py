# ----------------------------------------------------------------------------
# test_plots.py    Plot generator on a known case and on missing data
# ----------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_plots)


def sparams_run(tmp_path, marker="* sw_core, extracted by the project\n"):
    folder = tmp_path / "run" / "spec" / "sparams" / "tt"
    shutil.copytree(CASES / "pad_forward", folder)
    (folder / "cells.spice").write_text("* The cells of bench sparams\n" + marker)
    return tmp_path / "run", folder


def test_sparams_plot_from_the_pad(tmp_path):
    run, _ = sparams_run(tmp_path)
    out = tmp_path / "plots"
    assert make_plots.main(["--runs", str(run), "--corners", "tt", "--only", "sparams", "--out", str(out)]) == 0
    png = out / "sparams.png"
    assert png.is_file()
    assert 5_000 < png.stat().st_size < 100_000


def test_pad_curves_hold_the_worst_throw(tmp_path):
    _, folder = sparams_run(tmp_path)
    networks = make_plots.sparams.networks_of(folder)
    loss, isolation, ret = make_plots.worst_curves(networks)
    result = make_plots.sparams.figures(networks)
    at = make_plots.sparams.index_at(networks[1], 2.0e9)
    assert loss[at] == pytest.approx(result["il_2g0_db"])
    assert isolation[at] == pytest.approx(result["iso_2g0_db"])


def test_missing_table_fails(tmp_path, capsys):
    run, folder = sparams_run(tmp_path)
    (folder / "sp_on2_driverf3.txt").unlink()
    out = tmp_path / "plots"
    assert make_plots.main(["--runs", str(run), "--corners", "tt", "--only", "sparams", "--out", str(out)]) == 2
    assert "sp_on2_driverf3" in capsys.readouterr().err
    assert not (out / "sparams.png").exists()


def test_missing_corner_fails(tmp_path, capsys):
    run, _ = sparams_run(tmp_path)
    assert make_plots.main(["--runs", str(run), "--corners", "tt,ss_hot", "--only", "sparams",
                            "--out", str(tmp_path / "plots")]) == 2
    assert "sparams at ss_hot" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert make_plots.main(["--runs", str(tmp_path / "nowhere"), "--out", str(tmp_path / "plots")]) == 2
    assert "no such run folder" in capsys.readouterr().err


def test_unknown_core_source_fails(tmp_path, capsys):
    run, _ = sparams_run(tmp_path, marker="* sw_core\n.subckt sw_core a b\n.ends\n")
    assert make_plots.main(["--runs", str(run), "--corners", "tt", "--only", "sparams",
                            "--out", str(tmp_path / "plots")]) == 2
    assert "neither" in capsys.readouterr().err


def test_missing_wakeup_table_fails(tmp_path, capsys):
    folder = tmp_path / "run" / "spec" / "wakeup" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("vneg_slow_v = -0.98\n")
    assert make_plots.main(["--runs", str(tmp_path / "run"), "--corners", "tt", "--only", "wakeup",
                            "--out", str(tmp_path / "plots")]) == 2
    assert "wake_vneg_0.txt" in capsys.readouterr().err


def test_model_without_its_core_log_fails(tmp_path, capsys):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("p01db_dbm = 24.4\n")
    assert make_plots.main(["--runs", str(tmp_path / "run"), "--corners", "tt", "--only", "gain",
                            "--out", str(tmp_path / "plots")]) == 2
    assert "model_core.log" in capsys.readouterr().err
