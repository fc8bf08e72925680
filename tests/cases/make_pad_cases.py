#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_pad_cases.py    Writes the resistive-pad port-voltage cases
# ----------------------------------------------------------------------------

"""Generator of tests/cases/pad_forward and pad_reverse, run once by hand:
python3 tests/cases/make_pad_cases.py (needs ngspice on the path).

Each case is a five-port test network in the sparams bench's file layout.
With throw k on, a series resistor joins ANT to RFk, every other throw hangs
on ANT through a coupling resistor, and a capacitor loads ANT. The tests
compare the measured figures with the closed-form answer of that network.
"""

import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent

CASES = {
    "pad_forward": (10.0, 20.0, 5.0, 15.0),
    "pad_reverse": (15.0, 5.0, 20.0, 10.0),
}
COUPLING_OHM = (20e3, 40e3, 60e3, 80e3)
ANT_FARAD    = 0.3e-12
PORTS        = ("ant", "rf1", "rf2", "rf3", "rf4")

DECK = """* resistive pad case {case}, throw {throw} on, drive {drive}
vant srcant 0 dc 0 ac {ac_ant}
vrf1 srcrf1 0 dc 0 ac {ac_rf1}
vrf2 srcrf2 0 dc 0 ac {ac_rf2}
vrf3 srcrf3 0 dc 0 ac {ac_rf3}
vrf4 srcrf4 0 dc 0 ac {ac_rf4}
rpant srcant ant 50
rprf1 srcrf1 rf1 50
rprf2 srcrf2 rf2 50
rprf3 srcrf3 rf3 50
rprf4 srcrf4 rf4 50
cant ant 0 {farad}
rthrow1 ant rf1 {r1}
rthrow2 ant rf2 {r2}
rthrow3 ant rf3 {r3}
rthrow4 ant rf4 {r4}
.control
set wr_singlescale
set wr_vecnames
ac lin 32 0.4e9 3.5e9
wrdata {out} v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
.endc
.end
"""


def main():
    for case, series in CASES.items():
        folder = HERE / case
        folder.mkdir(exist_ok=True)
        for throw in (1, 2, 3, 4):
            values = {f"r{j}": series[j - 1] if j == throw else COUPLING_OHM[j - 1] for j in (1, 2, 3, 4)}
            for drive in PORTS:
                out = folder / f"sp_on{throw}_drive{drive}.txt"
                drives = {f"ac_{port}": int(port == drive) for port in PORTS}
                text = DECK.format(case=case, throw=throw, drive=drive, farad=ANT_FARAD, out=out, **values, **drives)
                with tempfile.NamedTemporaryFile("w", suffix=".sp") as deck:
                    deck.write(text)
                    deck.flush()
                    subprocess.run(["ngspice", "-b", deck.name], check=True, capture_output=True)
                lines = out.read_text().splitlines()
                out.write_text("\n".join(line.rstrip() for line in lines) + "\n")


if __name__ == "__main__":
    main()
