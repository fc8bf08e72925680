#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_tone_cases.py    Writes the clipped-tone transient cases
# ----------------------------------------------------------------------------

"""Generator of tests/cases/clipped_tone, run once by hand:
python3 tests/cases/make_tone_cases.py.

comp_small.txt holds a clean 1.9 GHz tone at half the EMF, so its gain is
0 dB. comp_large.txt holds the same tone hard-clipped at CLIP_V, and its
output in the earlier window is 1% larger than in the last one. Time steps
are uneven, as ngspice writes them.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

TONE_HZ     = 1.9e9
PERIODS     = 30
SMALL_V     = 0.01
LARGE_V     = 3.0
CLIP_V      = 2.0
EARLY_SCALE = 1.01
SEED        = 7


def uneven_time(rng):
    period = 1.0 / TONE_HZ
    steps = rng.uniform(0.5, 1.0, size=PERIODS * 140) * period / 100
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= PERIODS * period]


def write(path, time, source, output):
    rows = [" time            v(src)          v(out)"]
    rows += [f" {t:.8e} {s: .8e} {o: .8e}" for t, s, o in zip(time, source, output)]
    path.write_text("\n".join(rows) + "\n")


def main():
    rng = np.random.default_rng(SEED)
    folder = HERE / "clipped_tone"
    folder.mkdir(exist_ok=True)

    time = uneven_time(rng)
    phase = 2 * np.pi * TONE_HZ * time
    write(folder / "comp_small.txt", time, 2 * SMALL_V * np.sin(phase), SMALL_V * np.sin(phase))

    time = uneven_time(rng)
    phase = 2 * np.pi * TONE_HZ * time
    clipped = np.clip(LARGE_V * np.sin(phase), -CLIP_V, CLIP_V)
    last_window = time[-1] - 10 / TONE_HZ
    clipped = np.where(time < last_window, EARLY_SCALE * clipped, clipped)
    write(folder / "comp_large.txt", time, 2 * LARGE_V * np.sin(phase), clipped)


if __name__ == "__main__":
    main()
