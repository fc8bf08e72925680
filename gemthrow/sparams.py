# ----------------------------------------------------------------------------
# sparams.py    S-parameters of the switch from port voltages
# ----------------------------------------------------------------------------

"""Loss, isolation and return loss from the sparams bench's AC runs.

Every port is a 50 ohm termination, and the driven one has an EMF of 1 V
behind its resistor, so column j of the S-matrix is 2 V / E less the unit
vector of port j.

Each throw state is also written as a 5-port Touchstone file. Under signoff
they go to build/touchstone/gemthrow_<corner>_throw<n>.s5p in the project,
and otherwise into the run folder, or the folder that --touchstone names.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np
import skrf

from gemthrow.wrdata import TableError, print_figures, read_table, vector

PORTS  = ("ant", "rf1", "rf2", "rf3", "rf4")
NAMES  = ("ANT", "RF1", "RF2", "RF3", "RF4")
THROWS = (1, 2, 3, 4)
Z0     = 50.0
EMF    = 1.0

LOSS_HZ = 2.0e9
BAND_HZ = (0.5e9, 3.0e9)


def state_network(folder, throw):
    """The 5-port network with one throw on, from sp_on<throw>_drive<port>.txt."""
    frequency, columns = None, []
    for driven, port in enumerate(PORTS):
        path = Path(folder) / f"sp_on{throw}_drive{port}.txt"
        scale, vectors = read_table(path)
        if frequency is None:
            frequency = scale
        elif scale.shape != frequency.shape or not np.allclose(scale, frequency, rtol=1e-9):
            raise TableError(f"{path}: its frequencies differ from the other drives")
        volts = np.array([vector(vectors, f"v({name})", path) for name in PORTS]).T
        if not np.iscomplexobj(volts):
            raise TableError(f"{path}: the port voltages are not complex, so this is no AC table")
        incident = np.zeros(len(PORTS))
        incident[driven] = 1.0
        columns.append(2.0 * volts / EMF - incident)

    s = np.stack(columns, axis=2)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0,
                           name=f"throw {throw} on")
    network.port_names = list(NAMES)
    return network


def index_at(network, hertz):
    hits = np.flatnonzero(np.isclose(network.f, hertz, rtol=1e-6))
    if not hits.size:
        raise TableError(f"{hertz / 1e9:g} GHz is not a point of the sweep")
    return hits[0]


def loss_db(network, to_port, from_port=0):
    """Loss in dB, positive for a passive path."""
    return -network.s_db[:, to_port, from_port]


def figures(networks):
    """The specification's RF figures from {throw: network}, worst throw first."""
    losses, isolations, returns = {}, {}, {}
    for throw, network in networks.items():
        at = index_at(network, LOSS_HZ)
        band = (network.f >= BAND_HZ[0] * (1 - 1e-9)) & (network.f <= BAND_HZ[1] * (1 + 1e-9))
        if not band.any():
            raise TableError("the sweep has no point between 0.5 and 3 GHz")
        losses[throw] = loss_db(network, throw)[at]
        for other in THROWS:
            if other != throw:
                isolations[(throw, other)] = loss_db(network, other)[at]
        returns[throw] = loss_db(network, 0)[band].min()

    worst_loss = max(losses, key=losses.get)
    worst_isolation = min(isolations, key=isolations.get)
    worst_return = min(returns, key=returns.get)
    result = {
        "il_2g0_db": losses[worst_loss],
        "iso_2g0_db": isolations[worst_isolation],
        "rl_ant_db": returns[worst_return],
        "il_worst_throw": worst_loss,
        "iso_worst_on_throw": worst_isolation[0],
        "iso_worst_off_throw": worst_isolation[1],
        "rl_worst_throw": worst_return,
    }
    result |= {f"il_rf{throw}_db": value for throw, value in losses.items()}
    result |= {f"rl_rf{throw}_db": value for throw, value in returns.items()}
    return result


def networks_of(folder):
    return {throw: state_network(folder, throw) for throw in THROWS}


def measure(folder):
    return figures(networks_of(folder))


# ----------------------------------------------------------------------------
# Touchstone export
# ----------------------------------------------------------------------------

def touchstone_name(throw, corner=None):
    return f"gemthrow_{corner}_throw{throw}.s5p" if corner else f"gemthrow_throw{throw}.s5p"


def write_touchstone(networks, folder, corner=None, source=None):
    """One .s5p per throw state, S as real and imaginary parts, 50 ohm.
    Returns the paths written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for throw, network in networks.items():
        lines = [f"Gemthrow SP4T, throw {throw} on, ports {' '.join(NAMES)}"]
        if corner:
            lines.append(f"corner {corner}")
        if source:
            lines.append(f"from {source}")
        network.comments = "\n".join(lines)
        path = folder / touchstone_name(throw, corner)
        network.write_touchstone(path.stem, dir=folder, form="ri")
        if not path.is_file():
            raise TableError(f"{path}: scikit-rf wrote no file")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gemthrow.sparams")
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--touchstone", help="folder for the .s5p files")
    parser.add_argument("--corner", help="corner in the file names, $SIGNOFF_CORNER by default")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    corner = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not folder:
        print("error: give the run folder, or set SIGNOFF_DIR")
        return 2

    # Under signoff the post starts in the project's root.
    if args.touchstone:
        target = Path(args.touchstone)
    elif os.environ.get("SIGNOFF_CORNER"):
        target = Path("build/touchstone")
    else:
        target = Path(folder)

    def measure_and_write(run):
        networks = networks_of(run)
        result = figures(networks)
        write_touchstone(networks, target, corner, source=Path(run).resolve())
        return result

    return print_figures(measure_and_write, [folder])


if __name__ == "__main__":
    sys.exit(main())
