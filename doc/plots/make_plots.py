#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_plots.py    Datasheet plots from sign-off run folders
# ----------------------------------------------------------------------------

"""Writes the datasheet's PNGs from the run folders of signoff.

Usage: python3 doc/plots/make_plots.py [--runs FOLDER ...] [--corners tt,ss_hot] [--out doc/plots]
                                      [--name "clean-clone CI run of commit X"]

Each FOLDER is an output folder of `signoff run` or `signoff sim --out`,
holding spec/<bench>/<corner>/. The default is build/signoff/gemthrow and
every corner of the specification.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from gemthrow import model, sparams                      # noqa: E402
from gemthrow.model import ModelError                    # noqa: E402
from gemthrow.wrdata import TableError, read_table, vector  # noqa: E402

LIMITS    = ROOT / "signoff" / "gemthrow.limits.toml"
CONFIG    = ROOT / "signoff" / "gemthrow.toml"
GENERATOR = "doc/plots/make_plots.py"
DPI       = 120
SIZE_IN   = (6.4, 4.2)
COLOURS   = {"tt": "#1f77b4", "ss_hot": "#d62728", "ss_cold": "#2ca02c", "ff_hot": "#9467bd"}

SMALL_DBM = -10.0
LARGE_DBM = 20.0
WAKE_FILE = "wake_vneg_0.txt"
RECOVERY_BAND = 0.02
WAKE_BAND     = 0.05


class PlotError(RuntimeError):
    """A run folder, table or figure that a plot needs and does not have."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Runs:
    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise PlotError(f"{folder}: no such run folder (it holds no spec/)")

    def folder(self, bench, corner, required=True):
        hits = [run / "spec" / bench / corner for run in self.folders if (run / "spec" / bench / corner).is_dir()]
        if len(hits) > 1:
            raise PlotError(f"{bench} at {corner} is in more than one run: {', '.join(map(str, hits))}")
        if not hits:
            if required:
                raise PlotError(f"no run of {bench} at {corner} in {', '.join(map(str, self.folders))}")
            return None
        return hits[0]


def figures_of(folder):
    """Every name = value line of the run's logs, each name's values in order.
    A deck writes run.log and its post post.log, and a command command.log."""
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not any(log.name != "post.log" for log in logs):
        raise PlotError(f"{folder}: no run.log or command.log")
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    values = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            try:
                number = float(match[2])
            except ValueError:
                continue
            values.setdefault(match[1].lower(), []).append(number)
    return values


def figure(values, name, folder):
    if name not in values:
        raise PlotError(f"{folder}: no figure {name} in its logs")
    number = values[name][-1]
    if not np.isfinite(number):
        raise PlotError(f"{folder}: {name} is {number}")
    return number


def core_source(folder):
    """Whether the run's sw_core was the project's extraction or the schematic."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such netlist, so the source of sw_core is unknown")
    text = path.read_text(errors="replace")
    if re.search(r"(?m)^\* sw_core, extracted by the project$", text):
        return "sw_core from its extracted layout, other cells schematic"
    core = re.search(r"(?ims)^\.subckt\s+sw_core\s.*?^\.ends", text)
    if core and re.search(r"(?im)^x\S*\s.*\ssw_series_arm\s*$", core[0]):
        return "every cell schematic"
    raise PlotError(f"{path}: sw_core is neither the project's extraction nor the schematic of its arms")


def table(path, names):
    try:
        scale, vectors = read_table(path)
        return scale, [vector(vectors, name, path) for name in names]
    except TableError as problem:
        raise PlotError(str(problem)) from None


def limit(row, bound):
    """A bound of a specification row, from the limits or the project's own rows."""
    rows = {spec["name"]: spec for path in (LIMITS, CONFIG) for spec in tomllib.loads(path.read_text()).get("spec", [])}
    if row not in rows or bound not in rows[row]:
        raise PlotError(f"{LIMITS.name} and {CONFIG.name}: no {bound} of row {row}")
    return float(rows[row][bound])


def spec_corners():
    corners = [corner["name"] for corner in tomllib.loads(LIMITS.read_text()).get("corner", [])]
    if not corners:
        raise PlotError(f"{LIMITS}: no corners")
    return corners


# ----------------------------------------------------------------------------
# Figure frame
# ----------------------------------------------------------------------------

def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path.resolve())


RUN_NAME = None


def footnote(fig, sources, notes=()):
    """Names the runs and their kind of data under the axes."""
    # One line per distinct run and kind: the corners of one named run share it.
    lines = list(dict.fromkeys(f"Run {RUN_NAME or shown(folder)}: {kind}" for folder, kind in sources))
    lines += [*notes, f"Generated by {GENERATOR}"]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=5.5, color="#555555", va="bottom", ha="left")


def save(fig, out, name, lines):
    fig.subplots_adjust(bottom=0.13 + 0.028 * lines)
    path = out / name
    fig.savefig(path, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(fig)
    return path


def colour(corner):
    return COLOURS.get(corner, "#333333")


def style(axis, xlabel, ylabel=None):
    axis.set_xlabel(xlabel, fontsize=8)
    if ylabel:
        axis.set_ylabel(ylabel, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)


# ----------------------------------------------------------------------------
# S-parameters
# ----------------------------------------------------------------------------

def worst_curves(networks):
    """(loss to the on throw, isolation, return loss at ANT) in dB against
    frequency, each the worst throw state at each point."""
    losses, isolations, returns = [], [], []
    for throw, network in networks.items():
        losses.append(sparams.loss_db(network, throw))
        isolations += [sparams.loss_db(network, other) for other in sparams.THROWS if other != throw]
        returns.append(sparams.loss_db(network, 0))
    return np.max(losses, axis=0), np.min(isolations, axis=0), np.min(returns, axis=0)


def plot_sparams(runs, corners, out):
    fig, axes = plt.subplots(1, 3, figsize=(SIZE_IN[0] * 1.25, SIZE_IN[1] * 0.85))
    sources = []
    for corner in corners:
        folder = runs.folder("sparams", corner)
        try:
            networks = sparams.networks_of(folder)
        except TableError as problem:
            raise PlotError(str(problem)) from None
        sources.append((folder, f"transistors, {core_source(folder)}"))
        ghz = next(iter(networks.values())).f / 1e9
        for axis, curve in zip(axes, worst_curves(networks)):
            axis.plot(ghz, curve, color=colour(corner), label=corner, linewidth=1.2)

    limits = (("insertion_loss_2g0", "max", "Insertion loss (dB)"),
              ("isolation_2g0", "min", "Isolation (dB)"),
              ("return_loss_ant", "min", "Return loss at ANT (dB)"))
    for axis, (row, bound, label) in zip(axes, limits):
        value = limit(row, bound)
        if row == "return_loss_ant":
            axis.axhline(value, color="black", linestyle="--", linewidth=0.8)
        else:
            axis.plot([sparams.LOSS_HZ / 1e9], [value], marker="v" if bound == "max" else "^",
                      color="black", linestyle="none", label="limit at 2 GHz")
        style(axis, "Frequency (GHz)")
        axis.set_title(label, fontsize=9)
    axes[0].legend(fontsize=6.5)
    fig.suptitle("ANT to throw, worst throw state at each frequency (sparams)", fontsize=9)
    footnote(fig, sources)
    return save(fig, out, "sparams.png", len(sources) + 1)


# ----------------------------------------------------------------------------
# Gain against input power
# ----------------------------------------------------------------------------

def model_gain(folder):
    """(small-signal gain at the tone in dB, P0.1dB in dBm) from the model
    bench's own logs, without simulating."""
    values = figures_of(folder)
    p01db = figure(values, "p01db_dbm", folder)
    core_log = folder / "model_core.log"
    if not core_log.is_file():
        raise PlotError(f"{core_log}: no such log of the model's core deck")
    try:
        ports = model.read_log(core_log.read_text(errors="replace"), [], core_log.name)
        switch = model.switch_from(ports)
    except KeyError as missing:
        raise PlotError(f"{core_log}: no figure {missing}") from None
    except ModelError as problem:
        raise PlotError(str(problem)) from None
    s21, _, _ = model.switch_ports(switch, model.F_TONE)
    return model.db(s21), p01db


def plot_gain(runs, corners, out):
    fig, axis = plt.subplots(figsize=SIZE_IN)
    sources, missing = [], []
    for corner in corners:
        folder = runs.folder("model", corner)
        gain, p01db = model_gain(folder)
        sources.append((folder, f"model, from its own decks with {core_source(folder)}"))
        power = np.linspace(SMALL_DBM - 5, p01db, 50)
        axis.plot(power, np.full_like(power, gain), color=colour(corner), linewidth=1.2,
                  label=f"{corner} model, P0.1dB {p01db:.1f} dBm")
        axis.plot([p01db], [gain - 0.1], marker="|", markersize=12, color=colour(corner))

        bench = runs.folder("compression", corner, required=False)
        if bench is None:
            missing.append(corner)
            continue
        values = figures_of(bench)
        points = [figure(values, "gain_small_db", bench), figure(values, "gain_large_db", bench)]
        axis.plot([SMALL_DBM, LARGE_DBM], points, marker="o", linestyle="none", color=colour(corner),
                  markerfacecolor="white", label=f"{corner} transistors")
        sources.append((bench, f"transistors, {core_source(bench)}"))

    style(axis, "Available input power at ANT (dBm)", "Gain ANT to RF1 at 1.9 GHz (dB)")
    low, high = axis.get_ylim()
    axis.set_ylim(low - 0.6 * (high - low), high)  # room for the legend under the points
    axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    title = "Gain against input power, throw 1 on, slow mode"
    if missing:
        title += f"\nno compression run at {', '.join(missing)}"
    axis.set_title(title, fontsize=9)
    notes = ["The model is linear up to its P0.1dB (tick), where the first off FET reaches 0.4 V. It holds sw_core and its",
             "wells alone between 50 ohm ports with the on gates at the VGON of its own gate_supply deck; the transistor points hold the whole circuit with its wires."]
    footnote(fig, sources, notes)
    return save(fig, out, "gain.png", len(sources) + len(notes) + 1)


# ----------------------------------------------------------------------------
# Negative rail
# ----------------------------------------------------------------------------

def wake_time(values, folder, start=0.0):
    """The bench's wake-up time of its run from this starting level, in us."""
    starts, times = values.get("wake_start_v", []), values.get("wake_us", [])
    if len(starts) != len(times):
        raise PlotError(f"{folder / 'run.log'}: {len(starts)} starting levels for {len(times)} wake-up times")
    for level, time in zip(starts, times):
        if level == start:
            return time
    raise PlotError(f"{folder / 'run.log'}: no wake-up from {start:g} V")


def plot_wakeup(runs, corners, out):
    fig, axis = plt.subplots(figsize=SIZE_IN)
    sources = []
    for corner in corners:
        folder = runs.folder("wakeup", corner)
        time, (vneg, enable) = table(folder / WAKE_FILE, ["v(xdut.vneg)", "v(en)"])
        if not enable.max() > 0.5:
            raise PlotError(f"{folder / WAKE_FILE}: EN never rises")
        values = figures_of(folder)
        slow = figure(values, "vneg_slow_v", folder)
        woken = wake_time(values, folder)
        rise = time[np.argmax(enable > enable.max() / 2)]
        axis.plot((time - rise) * 1e6, vneg, color=colour(corner), linewidth=1.0,
                  label=f"{corner}, every switch gate within 5% at {woken:.2f} us")
        axis.axhline(slow, color=colour(corner), linestyle=":", linewidth=0.7)
        axis.axhspan(slow * (1 - WAKE_BAND), slow * (1 + WAKE_BAND), color=colour(corner), alpha=0.12)
        axis.plot([woken], [slow], marker="|", markersize=12, color=colour(corner))
        sources.append((folder, f"transistors, {core_source(folder)}"))
    axis.axvline(0, color="black", linewidth=0.6)
    longest = limit("wakeup_fast", "max")
    axis.axvline(longest, color="black", linestyle="--", linewidth=0.8, label=f"limit {longest:g} us")
    style(axis, "Time from EN (us)", "VNEG (V)")
    axis.set_title("VNEG wake-up in fast mode from 0 V (wakeup)\nslow-mode level dotted, 5% band shaded", fontsize=9)
    axis.legend(fontsize=6.5)
    footnote(fig, sources)
    return save(fig, out, "vneg_wakeup.png", len(sources) + 1)


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_param(folder, name):
    """A plain .param of the run's deck, as a number."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck}: no such deck")
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+\d.e]+?)(meg|[fpnumkg])?\s*$", deck.read_text(errors="replace"))
    if not match:
        raise PlotError(f"{deck}: no plain .param {name}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def plot_throws(runs, corners, out):
    fig, (whole, zoom) = plt.subplots(2, 1, figsize=(SIZE_IN[0], SIZE_IN[1] * 1.3))
    sources, changes = [], None
    for corner in corners:
        folder = runs.folder("throws", corner)
        time, (vneg, boost) = table(folder / "throws_vneg.txt", ["v(xdut.vneg)", "v(boost)"])
        slow = figure(figures_of(folder), "vneg_slow_v", folder)
        reset, step = deck_param(folder, "t_reset"), deck_param(folder, "t_step")
        high = boost > boost.max() / 2
        rises, falls = time[1:][high[1:] & ~high[:-1]], time[1:][~high[1:] & high[:-1]]
        if len(rises) != 4 or len(falls) != 4:
            raise PlotError(f"{folder / 'throws_vneg.txt'}: BOOST rises {len(rises)} and falls {len(falls)} times, not once a throw")
        if changes is None:
            changes = reset + step * np.arange(4)
            for axis in (whole, zoom):
                for start, stop in zip(rises, falls):
                    axis.axvspan(start * 1e6, stop * 1e6, color="#f0c040", alpha=0.25, linewidth=0)
                for change in changes:
                    axis.axvline(change * 1e6, color="#777777", linewidth=0.6)
        for axis in (whole, zoom):
            axis.plot(time * 1e6, vneg, color=colour(corner), linewidth=0.8, label=corner)
            axis.axhline(slow, color=colour(corner), linestyle=":", linewidth=0.7)
        zoom.axhspan(slow * (1 - RECOVERY_BAND), slow * (1 + RECOVERY_BAND), color=colour(corner), alpha=0.12)
        sources.append((folder, f"transistors, {core_source(folder)}"))

    longest = limit("throw_change_recovery", "max")
    zoom.axvline(changes[1] * 1e6 + longest, color="black", linestyle="--", linewidth=0.8,
                 label=f"recovery limit {longest:g} us")
    zoom.set_xlim((changes[1] - 0.3e-6) * 1e6, (changes[1] + 2.7e-6) * 1e6)
    style(whole, "Time (us)", "VNEG (V)")
    style(zoom, "Time (us)", "VNEG (V)")
    whole.set_title("VNEG over throws 1 to 4 in slow mode (throws)\nSEL changes grey, BOOST shaded, "
                    "slow-mode level dotted", fontsize=9)
    zoom.set_title("Change to throw 2, band 2% of the slow-mode level", fontsize=8)
    whole.legend(fontsize=6.5, loc="upper right")
    zoom.legend(fontsize=6.5, loc="upper right")
    fig.subplots_adjust(hspace=0.5, top=0.9)
    footnote(fig, sources)
    return save(fig, out, "vneg_throws.png", len(sources) + 1)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = {"sparams": plot_sparams, "gain": plot_gain, "wakeup": plot_wakeup, "throws": plot_throws}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--runs", nargs="+", default=[str(ROOT / "build" / "signoff" / "gemthrow")],
                        help="signoff output folders, each holding spec/<bench>/<corner>/")
    parser.add_argument("--corners", help="corners with commas between them; every corner of the specification by default")
    parser.add_argument("--only", help="plots with commas between them: " + ", ".join(PLOTS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--name", help="the run as the footnotes name it, in place of its folder")
    args = parser.parse_args(argv)
    global RUN_NAME
    RUN_NAME = args.name

    try:
        runs = Runs(args.runs)
        corners = args.corners.split(",") if args.corners else spec_corners()
        chosen = args.only.split(",") if args.only else list(PLOTS)
        if unknown := [name for name in chosen if name not in PLOTS]:
            raise PlotError(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in chosen:
            path = PLOTS[name](runs, corners, out)
            print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
    except PlotError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
