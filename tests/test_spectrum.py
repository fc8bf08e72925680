# ----------------------------------------------------------------------------
# test_spectrum.py    Known-answer tests of the tone measurement
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from gemthrow import spectrum
from gemthrow.wrdata import TableError, read_table

CASES = Path(__file__).parent / "cases"

# Values of the clipped-tone case, as written by cases/make_tone_cases.py
LARGE_V, CLIP_V, EARLY_SCALE = 3.0, 2.0, 1.01


def clipped_sine_terms(amplitude, clip):
    """Fundamental and third harmonic of a sine hard-clipped at +-clip."""
    alpha = np.arcsin(clip / amplitude)
    first = 4 / np.pi * (amplitude * (alpha / 2 - np.sin(2 * alpha) / 4) + clip * np.cos(alpha))
    third = 4 / np.pi * (amplitude / 2 * (np.sin(2 * alpha) / 2 - np.sin(4 * alpha) / 4) + clip * np.cos(3 * alpha) / 3)
    return first, third


def test_harmonics_of_clipped_tone():
    time, vectors = read_table(CASES / "clipped_tone" / "comp_large.txt")
    start = spectrum.windows(time)[1]
    tones = spectrum.harmonics(time, vectors["v(out)"], spectrum.TONE_HZ, start, 10)
    first, third = clipped_sine_terms(LARGE_V, CLIP_V)
    assert abs(tones[0]) == pytest.approx(first, rel=2e-3)
    assert abs(tones[2]) == pytest.approx(abs(third), rel=2e-2)
    assert abs(tones[1]) < 1e-3 * first


def test_compression_of_clipped_tone():
    first, third = clipped_sine_terms(LARGE_V, CLIP_V)
    result = spectrum.compression(CASES / "clipped_tone")
    assert result["gain_small_db"] == pytest.approx(0.0, abs=0.005)
    assert result["comp_20dbm_db"] == pytest.approx(20 * np.log10(first / LARGE_V), abs=0.01)
    assert result["comp_20dbm_db"] < -0.5
    assert result["h3_large_dbc"] == pytest.approx(20 * np.log10(abs(third) / first), abs=0.2)


def test_window_drift_sign():
    # The earlier window is 1% louder, so the gain fell between the windows.
    result = spectrum.compression(CASES / "clipped_tone")
    assert result["gain_drift_large_db"] == pytest.approx(-20 * np.log10(EARLY_SCALE), abs=0.003)


def test_missing_run_fails(tmp_path, capsys):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "clipped_tone", folder)
    (folder / "comp_small.txt").unlink()
    with pytest.raises(TableError, match="comp_small"):
        spectrum.compression(folder)
    assert spectrum.main([str(folder)]) == 2
    assert capsys.readouterr().out.startswith("error:")


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "clipped_tone", folder)
    path = folder / "comp_large.txt"
    path.write_text(path.read_text().replace("e-", "q-", 3))
    with pytest.raises(TableError):
        spectrum.compression(folder)


def test_run_too_short_fails(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES / "clipped_tone", folder)
    path = folder / "comp_small.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(TableError, match="outside the run"):
        spectrum.compression(folder)
