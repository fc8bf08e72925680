# ----------------------------------------------------------------------------
# spectrum.py    Tone gain and harmonics from transient windows
# ----------------------------------------------------------------------------

"""Fundamental and harmonics of a tone over whole periods, and the gain
change between a small-signal and a large-signal run.

Each run is a wrdata table of v(src), the source EMF, and v(out), the loaded
throw. The last periods of a run are split into two equal windows, and the
gain of the last window is the run's gain.
"""

import sys
from pathlib import Path

import numpy as np

from gemthrow.wrdata import TableError, print_figures, read_table, vector

TONE_HZ            = 1.9e9
PERIODS_PER_WINDOW = 10
SAMPLES_PER_PERIOD = 64
HARMONICS          = 5


def harmonics(time, signal, hertz, start, periods, count=HARMONICS):
    """Complex amplitudes of harmonics 1..count over whole periods from start."""
    period = 1.0 / hertz
    stop = start + periods * period
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise TableError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
    if np.any(np.diff(time) <= 0):
        raise TableError("time does not increase")

    points = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(points) * (period / SAMPLES_PER_PERIOD)
    uniform = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(uniform) * 2.0 / points
    return np.array([spectrum[n * periods] for n in range(1, count + 1)])


def windows(time, hertz=TONE_HZ, periods=PERIODS_PER_WINDOW):
    """Start times of the last two whole windows, earlier first."""
    length = periods / hertz
    last = time[-1] - length
    return last - length, last


def window_gain_db(time, source, output, start, hertz=TONE_HZ, periods=PERIODS_PER_WINDOW):
    """Output over EMF at the fundamental, plus 6.02 dB so that a matched
    through path reads 0 dB."""
    out = harmonics(time, output, hertz, start, periods)[0]
    emf = harmonics(time, source, hertz, start, periods)[0]
    if abs(emf) == 0:
        raise TableError("the source has no tone in the window")
    return 20.0 * np.log10(abs(out) / abs(emf)) + 20.0 * np.log10(2.0)


def run_figures(path, hertz=TONE_HZ, periods=PERIODS_PER_WINDOW):
    time, vectors = read_table(path)
    source, output = vector(vectors, "v(src)", path), vector(vectors, "v(out)", path)
    first, last = windows(time, hertz, periods)
    gains = [window_gain_db(time, source, output, start, hertz, periods) for start in (first, last)]
    tones = harmonics(time, output, hertz, last, periods)
    fundamental = abs(tones[0])
    if fundamental == 0:
        raise TableError(f"{path}: the output has no tone")
    return {
        "gain_db": gains[1],
        "drift_db": gains[1] - gains[0],
        "h2_dbc": 20.0 * np.log10(max(abs(tones[1]), 1e-30) / fundamental),
        "h3_dbc": 20.0 * np.log10(max(abs(tones[2]), 1e-30) / fundamental),
    }


def compression(folder):
    small = run_figures(Path(folder) / "comp_small.txt")
    large = run_figures(Path(folder) / "comp_large.txt")
    return {
        "comp_20dbm_db": large["gain_db"] - small["gain_db"],
        "gain_small_db": small["gain_db"],
        "gain_large_db": large["gain_db"],
        "gain_drift_large_db": large["drift_db"],
        "h2_large_dbc": large["h2_dbc"],
        "h3_large_dbc": large["h3_dbc"],
    }


def main(argv=None):
    return print_figures(compression, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
