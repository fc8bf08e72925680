# ----------------------------------------------------------------------------
# model.py    Model of the SP4T switch and its negative rail
# ----------------------------------------------------------------------------

"""Closed-form model of Gemthrow, fed by small decks at one corner.

Every input is a figure that a deck prints at the corner that signoff sets:
arm on-resistances and capacitances through the ports of sw_core, the
swings inside its off arms, the slice's output current at two rail levels,
the clocked trips of vneg_sense with its divider's current, and the C_OUT
plates of the top. The decks are written and run by run_bench(), and the
equations below take their figures only.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.signal.windows import flattop

from gemthrow.wrdata import TableError, read_table, vector


class ModelError(ValueError):
    """A missing, garbled or unphysical input of the model."""


Z0       = 50.0
G0       = 1 / Z0
F_LOSS   = 2.0e9
F_TONE   = 1.9e9
F_FIT    = 1.0e9
BAND     = (0.5e9, 3.0e9)
V_TH     = 0.4
SLICES   = 4
OFF_ARMS = 3


def need(value, name, positive=False):
    """A finite number, and above zero where asked."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name}: {value!r} is not finite")
    if positive and number <= 0:
        raise ModelError(f"{name}: {number:g} must be above zero")
    return number


def db(ratio):
    return 20 * math.log10(abs(ratio))


def dbm(amplitude, ohms=Z0):
    """Power in dBm of a sine of this peak amplitude across a resistor."""
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * ohms) / 1e-3)


# ----------------------------------------------------------------------------
# Lumped elements
# ----------------------------------------------------------------------------

@dataclass
class Shunt:
    """A capacitance with its conductance, from one admittance at one frequency.

    The conductance is taken as flat with frequency. Off arms lose their power
    in gate and drain-source resistors far above the reactance of the FET
    capacitances, and a series-loss reading overstated the 2 GHz loss by
    0.13 dB.
    """

    siemens: float
    farads: float

    @classmethod
    def from_admittance(cls, admittance, hertz, name):
        need(admittance.real, name)
        if admittance.imag <= 0:
            raise ModelError(f"{name}: {admittance:.4g} S at {hertz / 1e9:g} GHz is not capacitive")
        if admittance.real < 0:
            raise ModelError(f"{name}: {admittance:.4g} S at {hertz / 1e9:g} GHz has a negative conductance")
        return cls(admittance.real, admittance.imag / (2 * math.pi * hertz))

    def admittance(self, hertz):
        return self.siemens + 2j * math.pi * hertz * self.farads


# ----------------------------------------------------------------------------
# Switch, small signal
# ----------------------------------------------------------------------------

@dataclass
class Switch:
    """Arm figures of the core with throw 1 on.

    on_series and on_shunt are on-resistances. off_series is an off series
    arm seen from ANT with its throw held at ground, and through its part
    that reaches the throw. on_ant is the on series arm's own capacitance to
    ground at ANT, and throw is all that loads the on throw (its off shunt
    arm and the on arm's far end). off_throw is the capacitance of an off
    throw beside its on shunt arm.
    """

    on_series: float
    on_shunt: float
    off_series: Shunt
    through: float
    on_ant: Shunt
    throw: Shunt
    off_throw: float

    def __post_init__(self):
        need(self.on_series, "on_series", positive=True)
        need(self.on_shunt, "on_shunt", positive=True)
        need(self.through, "through", positive=True)
        need(self.off_throw, "off_throw")
        for name in ("off_series", "on_ant", "throw"):
            element = getattr(self, name)
            if not isinstance(element, Shunt):
                raise ModelError(f"{name}: {element!r} is no Shunt")
            need(element.siemens, f"{name}.siemens")
            need(element.farads, f"{name}.farads")


def switch_ports(switch, hertz):
    """(S21 to the on throw, S31 to an off throw, S11 at ANT) at one frequency.

    An off arm is its capacitance to ground plus a through capacitance into
    its throw, which its on shunt arm and port hold near ground. The on arm
    is its on-resistance between the ANT and throw capacitances.
    """
    omega = 2 * math.pi * need(hertz, "hertz", positive=True)
    through = 1j * omega * switch.through
    off_throw = 1 / switch.on_shunt + 1j * omega * switch.off_throw + G0
    off_arm = switch.off_series.admittance(hertz) - through + through * off_throw / (through + off_throw)

    ant = switch.on_ant.admittance(hertz) + OFF_ARMS * off_arm
    throw = switch.throw.admittance(hertz) + G0
    path = switch.on_series + 1 / throw
    total = ant + 1 / path

    v_ant = G0 / (G0 + total)
    v_throw = v_ant / (throw * path)
    v_off = v_ant * through / (through + off_throw)
    return 2 * v_throw, 2 * v_off, 2 * v_ant - 1


def switch_figures(switch, hertz=F_LOSS, band=BAND, points=26):
    s21, s31, _ = switch_ports(switch, hertz)
    sweep = np.linspace(band[0], band[1], points)
    worst_return = min(-db(switch_ports(switch, f)[2]) for f in sweep)
    return {"il_db": -db(s21), "iso_db": -db(s31), "rl_db": worst_return}


def ant_gain(switch, hertz=F_TONE):
    """V(ANT) over the EMF behind the source's 50 ohm."""
    _, _, s11 = switch_ports(switch, hertz)
    return (1 + s11) / 2


# ----------------------------------------------------------------------------
# Off stack, large signal
# ----------------------------------------------------------------------------

def stack_shares(nodes):
    """Share of the stack's swing on each FET, from its node voltages, ends included."""
    nodes = [complex(node) for node in nodes]
    if len(nodes) < 3:
        raise ModelError("a stack needs two FETs or more")
    swing = abs(nodes[0] - nodes[-1])
    if swing == 0:
        raise ModelError("the stack has no swing")
    return [abs(nodes[k] - nodes[k + 1]) / swing for k in range(len(nodes) - 1)]


def gate_swings(nodes, gates):
    """Peak gate voltage of each FET to its lower terminal, per volt of swing at
    the stack's top. Over a cycle g - min(d, s) = max(g - d, g - s), whose peak
    is the larger of the two amplitudes."""
    nodes = [complex(node) for node in nodes]
    if len(gates) != len(nodes) - 1:
        raise ModelError(f"{len(gates)} gates for a stack of {len(nodes) - 1} FETs")
    top = abs(nodes[0])
    if top == 0:
        raise ModelError("the stack's top does not swing")
    return [max(abs(complex(gate) - nodes[k]), abs(complex(gate) - nodes[k + 1])) / top for k, gate in enumerate(gates)]


def off_margins(swings, top_peak, gate_level, threshold=V_TH):
    """Margin of each off FET below threshold at the trough, with its gate at
    the rail and its drain and source at 0 V at rest."""
    return [threshold - gate_level - swing * top_peak for swing in swings]


def onset_power_dbm(stacks, gate_level, threshold=V_TH):
    """Available input power at which the first off FET reaches threshold.

    stacks holds, for each off stack, its gate swings per volt at its top and
    its top's voltage per volt of EMF. This is the model's P0.1dB: past it the
    off stack conducts on every trough and the loss rises within a fraction
    of a dB.
    """
    margin = need(threshold - gate_level, "margin at rest", positive=True)
    emf_peak = min(margin / (need(swing, "gate swing", positive=True) * abs(top))
                   for swings, top in stacks for swing in swings)
    return dbm(emf_peak / 2)


def harmonics_dbc(switch, capacitance, ant_peak, arms=OFF_ARMS, hertz=F_TONE):
    """(H2, H3) at the on throw from the off arms' C(V) = C0 + C1 V + C2 V^2.

    The nonlinear charge C1 V^2 / 2 + C2 V^3 / 3 of a tone of peak A holds
    C1 A^2 / 4 at 2f and C2 A^3 / 12 at 3f. Its current flows into the ANT
    node, and the on path takes it to the load as it takes the tone.
    """
    _, slope, curvature = capacitance
    fundamental = ant_peak * abs(through_ratio(switch, hertz))
    result = []
    for order, charge in ((2, slope * ant_peak ** 2 / 4), (3, curvature * ant_peak ** 3 / 12)):
        current = arms * order * 2 * math.pi * hertz * abs(charge)
        harmonic = current * abs(ant_impedance(switch, order * hertz)) * abs(through_ratio(switch, order * hertz))
        result.append(db(harmonic / fundamental) if harmonic > 0 else -math.inf)
    return tuple(result)


def ant_impedance(switch, hertz):
    _, _, s11 = switch_ports(switch, hertz)
    return Z0 * (1 + s11) / 2


def through_ratio(switch, hertz):
    """V(on throw) over V(ANT)."""
    s21, _, s11 = switch_ports(switch, hertz)
    return s21 / (1 + s11)


def capacitance_curve(minus, middle, plus, step):
    """(C0, C1, C2) of C(V) from three capacitances at -step, 0 and +step."""
    for name, value in (("minus", minus), ("middle", middle), ("plus", plus)):
        need(value, name, positive=True)
    need(step, "step", positive=True)
    return middle, (plus - minus) / (2 * step), (plus + minus - 2 * middle) / (2 * step ** 2)


# ----------------------------------------------------------------------------
# Negative rail
# ----------------------------------------------------------------------------

@dataclass
class Pump:
    """One slice's average output current at two held rail levels, and its load.

    A slice is a source of open-circuit level open_v behind r_out, so its
    current into a held rail is linear in the rail level.
    """

    low_v: float
    low_a: float
    high_v: float
    high_a: float
    clock_hz: float
    c_out: float
    c_gates: float
    divider_ohm: float
    supply_v: float
    level_v: float
    coarse_v: float

    def __post_init__(self):
        for field in fields(self):
            need(getattr(self, field.name), field.name)
        for name in ("clock_hz", "c_out", "divider_ohm", "supply_v"):
            need(getattr(self, name), name, positive=True)
        need(self.c_gates, "c_gates")
        if self.level_v >= 0 or self.coarse_v >= 0:
            raise ModelError(f"the rail levels {self.level_v:g} and {self.coarse_v:g} V must be negative")
        if self.high_v == self.low_v or self.low_a <= self.high_a:
            raise ModelError("the slice must sink less current at the deeper level")
        if self.high_a <= 0:
            raise ModelError(f"the slice sinks {self.high_a:g} A at {self.high_v:g} V, so it cannot hold the rail")

    @property
    def r_out(self):
        return (self.low_v - self.high_v) / (self.low_a - self.high_a)

    @property
    def open_v(self):
        return self.low_v - self.low_a * self.r_out

    @property
    def c_load(self):
        return self.c_out + self.c_gates

    def sink(self, volts, slices=1):
        """Current that the running slices draw from the rail at this level."""
        return slices * (volts - self.open_v) / self.r_out

    def final_v(self, slices):
        """Level that the running slices would reach against the divider alone."""
        pump = slices / self.r_out
        divider = 1 / self.divider_ohm
        return (pump * self.open_v + divider * self.supply_v) / (pump + divider)

    def time_constant(self, slices):
        return self.c_load / (slices / self.r_out + 1 / self.divider_ohm)

    def time_between(self, start, end, slices):
        """Time for the rail to go from start to end with slices running."""
        final = self.final_v(slices)
        ratio = (start - final) / (end - final)
        if ratio <= 1:
            raise ModelError(f"{slices} slices never take the rail from {start:.3f} to {end:.3f} V (final {final:.3f} V)")
        return self.time_constant(slices) * math.log(ratio)

    def wakeup(self, band=0.05):
        """EN to within the band of the level, fast mode, from 0 V.

        Slices 1 to 3 stop at the coarse level and slice 0 finishes.
        """
        target = self.level_v * (1 - band)
        coarse = min(self.coarse_v, 0.0)
        if coarse <= target:
            return self.time_between(0.0, target, SLICES)
        return self.time_between(0.0, coarse, SLICES) + self.time_between(coarse, target, 1)

    def recovery(self, charge, band=0.02):
        """A throw change that dumps this charge, until within the band, with BOOST."""
        start = self.level_v + need(charge, "charge", positive=True) / self.c_load
        target = self.level_v * (1 - band)
        if start <= target:
            return 0.0
        if start <= self.coarse_v:
            return self.time_between(start, target, 1)
        if self.coarse_v <= target:
            return self.time_between(start, target, SLICES)
        return self.time_between(start, self.coarse_v, SLICES) + self.time_between(self.coarse_v, target, 1)

    @property
    def event_charge(self):
        """Charge of one slice-0 event at the regulated level."""
        return self.sink(self.level_v) / self.clock_hz

    @property
    def ripple_v(self):
        """Slow-mode step of the rail at each event, the peak-to-peak ripple."""
        return self.event_charge / self.c_load

    @property
    def load_a(self):
        return (self.supply_v - self.level_v) / self.divider_ohm

    @property
    def event_hz(self):
        """Rate of slow-mode events, which is the spur's offset from the carrier."""
        return min(self.load_a / self.event_charge, self.clock_hz)


def sawtooth_line(ripple_v):
    """Fundamental of a sawtooth of this peak-to-peak step."""
    return need(ripple_v, "ripple_v") / math.pi


def spur_dbm(line_v, coupling):
    """Ripple spur at ANT: a ripple line of this amplitude on a set of gates,
    times V(ANT) / V(gates) at the line's frequency."""
    return dbm(need(line_v, "line_v") * abs(coupling))


# ----------------------------------------------------------------------------
# On-gate supply
# ----------------------------------------------------------------------------

@dataclass
class GateSupply:
    """VGON in slow mode: its mean level, its peak-to-peak ripple, and the
    largest line of its spectrum with that line's frequency."""

    level_v: float
    ripple_v: float
    line_v: float
    line_hz: float

    def __post_init__(self):
        for field in fields(self):
            need(getattr(self, field.name), field.name, positive=True)

    @classmethod
    def from_waveform(cls, time, volts, lowest_cycles=2):
        """From VGON on a uniform grid. A flat-top window keeps the line's
        amplitude within a few hundredths of a dB wherever it falls between
        bins. Lines slower than lowest_cycles over the window are settling,
        not ripple."""
        time, volts = np.asarray(time, float), np.asarray(volts, float)
        if time.size < 64 or time.size != volts.size:
            raise ModelError("the VGON waveform needs at least 64 samples")
        steps = np.diff(time)
        if not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise ModelError("the VGON waveform must lie on a uniform, rising time grid")
        if not np.all(np.isfinite(volts)):
            raise ModelError("the VGON waveform holds a value that is not finite")
        ripple = float(np.ptp(volts))
        if ripple <= 0:
            raise ModelError("VGON is flat, so no doubler event ran in the window")
        window = flattop(volts.size, sym=False)
        spectrum = np.abs(np.fft.rfft((volts - volts.mean()) * window)) * 2 / window.sum()
        hertz = np.fft.rfftfreq(volts.size, steps.mean())
        line = lowest_cycles + int(np.argmax(spectrum[lowest_cycles:]))
        return cls(float(volts.mean()), ripple, float(spectrum[line]), float(hertz[line]))


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"failed!|\bmeasure\b.*\bfailed|singular matrix|unable to open|undefined parameter|"
                     r"could not find|unknown subckt", re.I)


def read_log(text, wanted, name="deck"):
    """The deck's printed figures; every one that is wanted must be there."""
    if trouble := [line.strip() for line in text.splitlines() if TROUBLE.search(line)]:
        raise ModelError(f"{name}: ngspice reported: {trouble[0]}")
    values = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ModelError(f"{name}: no figure {', '.join(missing)}")
    for key in wanted:
        need(values[key], f"{name}: {key}")
    return values


def netlist_files(core):
    """The corner's netlist, and the core's schematic where the netlist holds no sw_core."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    if not Path(netlist).is_file():
        raise ModelError(f"{netlist}: no such netlist")
    if re.search(r"(?im)^\.subckt\s+sw_core\s", Path(netlist).read_text(errors="replace")):
        return header, [netlist]
    if not Path(core).is_file():
        raise ModelError(f"{core}: no such core schematic, and the netlist holds no sw_core")
    return header, [netlist, str(Path(core).resolve())]


def run_deck(folder, name, title, body, wanted, core):
    header, netlists = netlist_files(core)
    deck = Path(folder) / f"model_{name}.sp"
    log = deck.with_suffix(".log")
    # ngspice loses track of a parameter that is defined twice, as the arms'
    # wfet is when sw_core and the arms both bring them, unless spare
    # parameters follow the netlist.
    spares = " ".join(f"model_spare{n}=0" for n in range(100))
    includes = "".join(f'.include "{path}"\n' for path in [header, *netlists])
    deck.write_text(f"Gemthrow model: {title}\n{includes}{body}\n.param {spares}\n.end\n")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise ModelError(f"{deck.name}: ngspice exited with {done.returncode}; see {log}")
    return read_log(text, wanted, deck.name)


def figure_lines(pairs):
    """let and echo lines that print each (name, expression)."""
    lines = []
    for name, expression in pairs:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return "\n".join(lines)


def complex_lines(name, expression):
    return figure_lines([(f"{name}_re", f"real({expression})"), (f"{name}_im", f"imag({expression})")])


def complex_of(values, name):
    return complex(*(need(values.get(f"{name}_{part}"), f"{name}_{part}") for part in ("re", "im")))


def complex_names(*names):
    return [f"{name}_{part}" for name in names for part in ("re", "im")]


# ----------------------------------------------------------------------------
# Sense deck
# ----------------------------------------------------------------------------

# VNEG ramp, in VDD and VDD per second
SENSE_START   = -0.44
SENSE_TURN    = -0.60
SENSE_RATE    = 1 / 60e-6
SENSE_OUTPUTS = {"fine": "pump", "coarse": "coarse"}


def sense_deck(supply):
    """vneg_sense alone on CLK, VNEG ramped down past both trips and back.

    The comparators' kickback holds the taps above their DC level, so the
    trips are read where the clocked decisions change and not where the
    divider crosses VSS. The ramp starts well short of the coarse trip, so
    the kick has settled before the first decision that counts. The divider
    is then swept at DC for its current at the fine trip.
    """
    start, turn = SENSE_START * supply, SENSE_TURN * supply
    rest = 0.5e-6
    ramp = (SENSE_START - SENSE_TURN) / SENSE_RATE
    lowest = rest + ramp
    end = lowest + ramp
    half = supply / 2
    control = []
    for name, output in SENSE_OUTPUTS.items():
        control += [f"meas tran {name}_fall_first when v({output})={half} fall=1 from={rest:g} to={lowest:g}",
                    f"meas tran {name}_fall_last when v({output})={half} fall=last from={rest:g} to={lowest:g}",
                    f"meas tran {name}_rise_first when v({output})={half} rise=1 from={lowest:g}",
                    f"meas tran {name}_rise_last when v({output})={half} rise=last from={lowest:g}",
                    f"meas tran {name}_down find v(vneg) at={name}_fall_first",
                    f"meas tran {name}_up find v(vneg) at={name}_rise_first",
                    figure_lines([(f"{name}_down_v", f"{name}_down"), (f"{name}_up_v", f"{name}_up"),
                                  (f"{name}_repeat_ns", f"({name}_fall_last - {name}_fall_first + "
                                                        f"{name}_rise_last - {name}_rise_first)*1e9")])]
    body = f"""
xsense clk en vneg pump coarse vdd 0 vneg_sense
vvdd vdd 0 {supply}
ven  en  0 {supply}
vclk clk 0 pulse(0 {supply} 50n 1n 1n 49n 100n)
vneg vneg 0 pwl(0 {start:.5f} {rest:g} {start:.5f} {lowest:g} {turn:.5f} {end:g} {start:.5f})

* The comparators resolve a few mV at the taps within a nanosecond, and at
* the default tolerance the time step alone moves the trips.
.option reltol=1e-4

.control
set num_threads=1
save v(vneg) v(pump) v(coarse) i(vneg)
tran 1n {end:g}
{chr(10).join(control)}
let trip = (fine_down + fine_up)/2
set trip = "$&trip"

dc vneg {turn:.4f} {start:.4f} 0.002
meas dc divider find i(vneg) at=$trip
{figure_lines([("divider_ohm", f"({supply} - $trip)/divider")])}
.endc
"""
    wanted = [f"{name}_{part}" for name in SENSE_OUTPUTS for part in ("down_v", "up_v", "repeat_ns")]
    return body, wanted + ["divider_ohm"]


def clocked_trip(values, name):
    """Rail level at which a comparator's decision changes, from the ramp.

    Each reading is the first decision past the trip, up to one ramp step
    beyond it on its own side, so the mean of the two lies within half a step.
    """
    down = need(values.get(f"{name}_down_v"), f"{name}_down_v")
    up = need(values.get(f"{name}_up_v"), f"{name}_up_v")
    if need(values.get(f"{name}_repeat_ns"), f"{name}_repeat_ns") > 1:
        raise ModelError(f"the {name} comparator changes its decision more than once on each ramp")
    if down >= 0 or up >= 0:
        raise ModelError(f"the {name} trip at {down:g} and {up:g} V must be negative")
    return (down + up) / 2


# ----------------------------------------------------------------------------
# Pump deck
# ----------------------------------------------------------------------------

C_OUT_LINE = re.compile(r"^x\S+\s+vneg\s+vss\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$", re.I | re.M)


def c_out_plates(top):
    """(w, l) of each C_OUT plate of the top netlist, in um."""
    plates = [(need(w, "C_OUT w", True), need(l, "C_OUT l", True)) for w, l in C_OUT_LINE.findall(Path(top).read_text())]
    if not plates:
        raise ModelError(f"{top}: no cap_mim_m3_1 from vneg to VSS")
    return plates


def pump_deck(supply, level, plates):
    """One slice on every CLK cycle, the rail held first at 0 V and then at the
    level, and the C_OUT plates alone on a second node."""
    period = 100e-9
    body = f"""
vvdd   vdd      0    {supply}
vclk   clk_src  0    pulse(0 {supply} 50n 1n 1n 49n 100n)
rclk   clk_src  clk  100
ven    en_src   0    {supply}
ren    en_src   en   1k
vpump  pump_src 0    {supply}
rpump  pump_src pump 1k
rfast  fast     0    1k
xclock clk en fast fast pump pump vdd 0 pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 cp_clock
xslice vneg pa0 pb0 vdd 0 cp_slice
vneg   vneg     0    pwl(0 0 1.5u 0 1.52u {level:.5f})

vcout  cout 0 dc 0 ac 1
{chr(10).join(f"xcout{k} cout 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}" for k, (w, l) in enumerate(plates))}

.control
set num_threads=1
save i(vneg) i(vcout) i(vvdd)
tran 1n 3.05u
meas tran low_i avg i(vneg) from=0.45u to=1.45u
meas tran high_i avg i(vneg) from=2.05u to=3.05u
meas tran supply_i avg i(vvdd) from=2.05u to=3.05u
{figure_lines([("low_a", "low_i"), ("high_a", "high_i"), ("slice_supply_a", "-supply_i")])}
ac lin 1 1e6 1e6
{figure_lines([("c_out", "-imag(i(vcout))/(2*pi*1e6)")])}
.endc
"""
    return body, ["low_a", "high_a", "slice_supply_a", "c_out"], 1 / period


# ----------------------------------------------------------------------------
# On-gate supply deck
# ----------------------------------------------------------------------------

GON_END    = 10e-6
GON_WINDOW = 4e-6
GON_TABLE  = "model_gate_supply.txt"


def gon_deck(supply):
    """gate_supply alone on CLK with BOOST low, and VGON over the settled
    window on a 1 ns grid."""
    start = GON_END - GON_WINDOW
    body = f"""
vvdd   vdd      0     {supply}
vclk   clk_src  0     pulse(0 {supply} 50n 1n 1n 49n 100n)
rclk   clk_src  clk   100
vboost boost    0     0
xgon   clk boost vdd vgon 0 gate_supply

* The frozen doubler of the operating point would leave VGON at VDD less a
* threshold, so it starts at its regulated level. The clocked comparator
* resolves a few mV at the sense nodes.
.ic v(vgon)=1.80
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vgon)
tran 1n {GON_END:g} {start:g}
linearize v(vgon)
wrdata {GON_TABLE} v(vgon)
meas tran gon_mean avg v(vgon) from={start:g} to={GON_END:g}
{figure_lines([("gon_mean_v", "gon_mean")])}
.endc
"""
    return body, ["gon_mean_v"]


def gon_from(folder):
    """The on-gate supply's sawtooth from the deck's table."""
    path = Path(folder) / GON_TABLE
    try:
        time, vectors = read_table(path)
        volts = vector(vectors, "v(vgon)", path)
    except TableError as problem:
        raise ModelError(str(problem)) from None
    return GateSupply.from_waveform(time, volts)


# ----------------------------------------------------------------------------
# Core deck
# ----------------------------------------------------------------------------

SERIES_BODIES = 4
SHUNT_BODIES  = 6
THROWS        = (1, 2, 3, 4)
CHANGE_WINDOW = 1.2e-6
PORTS         = ("ant", "rf1", "rf2", "rf3", "rf4")


def core_bodies():
    series = [f"bs{t}_{k}" for t in THROWS for k in range(1, SERIES_BODIES + 1)]
    shunt = [f"bh{t}_{k}" for t in THROWS for k in range(1, SHUNT_BODIES + 1)]
    return series + shunt


def core_wells():
    nodes = []
    for t in THROWS:
        nodes += [f"ws{t}"] + [f"bs{t}_{k}" for k in range(1, SERIES_BODIES + 1)]
    for t in THROWS:
        nodes += [f"wh{t}"] + [f"bh{t}_{k}" for k in range(1, SHUNT_BODIES + 1)]
    return nodes


def core_circuit(supply, level, on_level, change=False):
    """sw_core and its wells with 50 ohm ports and throw 1 on, on gates at
    on_level and off gates at the rail, its bodies floating at their
    leakage-settled level. With change, gs1 and gh2 fall to the rail at 10 ns."""
    gates = ({f"gs{t}": (on_level if t == 1 else level) for t in THROWS}
             | {f"gh{t}": (level if t == 1 else on_level) for t in THROWS})
    lines = ["xcore ant rf1 rf2 rf3 rf4 gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd 0 " + " ".join(core_wells()) + " sw_core",
             "xwells 0 " + " ".join(core_wells()) + " sw_wells",
             f"vsup vdd 0 {supply}"]
    for port in PORTS:
        lines += [f"vp{port} e{port} 0 dc 0 ac 0", f"rp{port} e{port} {port} 50"]
    for gate, volts in gates.items():
        if change and gate in ("gs1", "gh2"):
            lines.append(f"v{gate} {gate} 0 dc {volts:.5f} ac 0 pwl(0 {volts:.5f} 10n {volts:.5f} 11n {level:.5f})")
        else:
            lines.append(f"v{gate} {gate} 0 dc {volts:.5f} ac 0")
    for body in core_bodies():
        lines += [f"vh{body} h{body} 0 0", f"rh{body} h{body} {body} 1e15"]
    return lines


def core_deck(supply, level, on_level, spur_hz, on_spur_hz, step):
    """The core with throw 1 on, for its ports, on-resistances, throw change
    and the spur coupling of the off gates and of the on gates.

    For the all-off state the bodies settle again and are then held through
    1 Mohm, so that the DC steps of C(V) move the arm and not its bodies.
    """
    bodies = core_bodies()
    lines = core_circuit(supply, level, on_level, change=True)

    control = ["set num_threads=1", "op"]

    # Throw 1 on, transistors
    control += ["alter vpant acmag = 1", "ac lin 26 0.5e9 3e9",
                figure_lines([("tr_il_db", "-db(2*v(rf1))[15]"), ("tr_iso_db", "-db(2*v(rf2))[15]"),
                              ("tr_rl_db", "vecmin(-db(2*v(ant) - 1))")]),
                "alter vpant acmag = 0"]

    # Off gates to ANT, for the spur
    control += [f"alter v{gate} acmag = 1" for gate in ("gs2", "gs3", "gs4", "gh1")]
    control += [f"ac lin 1 {spur_hz:.6g} {spur_hz:.6g}", complex_lines("coupling", "v(ant)")]
    control += [f"alter v{gate} acmag = 0" for gate in ("gs2", "gs3", "gs4", "gh1")]
    control += [f"alter v{gate} acmag = 1" for gate in ("gs1", "gh2", "gh3", "gh4")]
    control += [f"ac lin 1 {on_spur_hz:.6g} {on_spur_hz:.6g}", complex_lines("coupling_on", "v(ant)")]
    control += [f"alter v{gate} acmag = 0" for gate in ("gs1", "gh2", "gh3", "gh4")]

    # Port admittances, ports held by the sources
    control += [f"alter rp{port} = 1e-3" for port in PORTS]
    for driven in ("ant", "rf1", "rf2"):
        control += [f"alter vp{driven} acmag = 1", f"ac lin 1 {F_FIT:g} {F_FIT:g}"]
        control += [complex_lines(f"y_{port}_{driven}", f"-i(vp{port})/v({driven})") for port in PORTS[:3]]
        control += [f"alter vp{driven} acmag = 0"]

    # On-resistances from a 10 mV step
    control += [f"alter vp{port} dc = 0.01" for port in ("ant", "rf2", "rf3", "rf4")]
    control += ["op", figure_lines([("on_series", "0.01/i(vprf1)"), ("on_shunt", "-0.01/i(vprf2)")])]
    control += [f"alter vp{port} dc = 0" for port in ("ant", "rf2", "rf3", "rf4")]
    control += [f"alter rp{port} = 50" for port in PORTS]

    # Throw change, charge from the two gates that fall to the rail
    window = f"{CHANGE_WINDOW * 1e9:.0f}n"
    control += [f"tran 1n {window}",
                f"meas tran q_series integ i(vgs1) from=0 to={window}",
                f"meas tran q_shunt integ i(vgh2) from=0 to={window}",
                f"meas tran tail_series find i(vgs1) at={CHANGE_WINDOW * 1e9 - 1:.0f}n",
                figure_lines([("q_change", "q_series + q_shunt"), ("c_gate_series", f"q_series/{on_level - level:.5f}"),
                              ("tail_a", "abs(tail_series)")])]

    # Every series arm off, bodies settled again and held
    control += [f"alter vgs1 dc = {level:.5f}", "op"]
    control += [f"let hold = v({body})\nalter vh{body} dc = $&hold\nalter rh{body} = 1e6" for body in bodies]
    control += [f"alter rp{port} = 1e-3" for port in PORTS]
    for name, offset in (("minus", -step), ("middle", 0.0), ("plus", step)):
        control += [f"alter vpant dc = {offset:.4f}", "alter vpant acmag = 1", f"ac lin 1 {F_FIT:g} {F_FIT:g}"]
        control += [complex_lines(f"off_{name}", "-i(vpant)/v(ant)/4")]
        if name == "middle":
            control += [complex_lines("thru", "i(vprf2)/v(ant)")]
    control += ["alter vpant dc = 0", "alter vpant acmag = 0"]

    body = "\n".join(lines) + "\n\n.control\n" + "\n".join(control) + "\n.endc\n"
    wanted = ["tr_il_db", "tr_iso_db", "tr_rl_db", "on_series", "on_shunt", "q_change", "c_gate_series", "tail_a"]
    wanted += complex_names("coupling", "coupling_on", "off_minus", "off_middle", "off_plus", "thru")
    wanted += complex_names(*(f"y_{port}_{driven}" for port in PORTS[:3] for driven in ("ant", "rf1", "rf2")))
    return body, wanted


# ----------------------------------------------------------------------------
# Stack deck
# ----------------------------------------------------------------------------

# Off arms read, with the top of each stack first
SERIES_STACK = ["ant"] + [f"xcore.xs2.n{k}" for k in range(1, SERIES_BODIES)] + ["rf2"]
SERIES_GATES = [f"xcore.xs2.g{k}" for k in range(1, SERIES_BODIES + 1)]
SHUNT_STACK  = ["rf1"] + [f"xcore.xh1.n{k}" for k in range(1, SHUNT_BODIES)]
SHUNT_GATES  = [f"xcore.xh1.g{k}" for k in range(1, SHUNT_BODIES + 1)]


def stack_deck(supply, level, on_level):
    """The core with throw 1 on, ANT driven at 1.9 GHz through its 50 ohm.

    The off series arm of throw 2 carries ANT into its throw, which its on
    shunt arm holds, and the off shunt arm of throw 1 carries the on throw.
    The share lies inside the arms, so the deck reads their inner nets n1..
    and gates g1.. in the core, the nets that the compression bench reads.
    The bottom of the shunt arm is VSS.
    """
    readings = [("series_n", SERIES_STACK), ("series_g", SERIES_GATES), ("shunt_n", SHUNT_STACK), ("shunt_g", SHUNT_GATES)]
    control = ["set num_threads=1", "op", "alter vpant acmag = 1", f"ac lin 1 {F_TONE:g} {F_TONE:g}"]
    names = []
    for prefix, nets in readings:
        for k, net in enumerate(nets, 0 if prefix.endswith("_n") else 1):
            names.append(f"{prefix}{k}")
            control.append(complex_lines(names[-1], f"v({net})"))
    body = "\n".join(core_circuit(supply, level, on_level)) + "\n\n.control\n" + "\n".join(control) + "\n.endc\n"
    return body, complex_names(*names)


def stack_from(values, arm, fets, grounded):
    """(nodes, gates) of one stack from the top down, per volt of source EMF.

    A series stack ends on its throw, and a grounded stack on VSS.
    """
    ends = fets if grounded else fets + 1
    nodes = [complex_of(values, f"{arm}_n{k}") for k in range(ends)]
    if grounded:
        nodes.append(0.0)
    return nodes, [complex_of(values, f"{arm}_g{k}") for k in range(1, fets + 1)]


def off_stacks(switch, values):
    """The off series stack's shares, and for each off stack its gate swings
    and its top's voltage per volt of EMF, ANT for the series stack and the
    on throw for the shunt one."""
    series_nodes, series_gates = stack_from(values, "series", SERIES_BODIES, grounded=False)
    shunt_nodes, shunt_gates = stack_from(values, "shunt", SHUNT_BODIES, grounded=True)
    s21, _, s11 = switch_ports(switch, F_TONE)
    stacks = [(gate_swings(series_nodes, series_gates), (1 + s11) / 2),
              (gate_swings(shunt_nodes, shunt_gates), s21 / 2)]
    return stack_shares(series_nodes), stacks


def switch_from(values):
    """The model's arm figures from the core deck's admittances at F_FIT."""
    omega = 2 * math.pi * F_FIT
    off_series = complex_of(values, "off_middle")
    through = complex_of(values, "thru")
    y11, y21 = complex_of(values, "y_ant_ant"), complex_of(values, "y_rf1_ant")
    y22 = complex_of(values, "y_rf1_rf1")
    y_off = complex_of(values, "y_rf2_rf2")
    on_ant = y11 + y21 - OFF_ARMS * off_series
    return Switch(
        on_series=values["on_series"],
        on_shunt=values["on_shunt"],
        off_series=Shunt.from_admittance(off_series, F_FIT, "off_series"),
        through=through.imag / omega,
        on_ant=Shunt.from_admittance(on_ant, F_FIT, "on_ant"),
        throw=Shunt.from_admittance(y22 + y21, F_FIT, "throw"),
        off_throw=(y_off - through).imag / omega,
    )


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_bench(folder, supply, top, core):
    figures = {}

    body, wanted = sense_deck(supply)
    sense = run_deck(folder, "sense", "vneg_sense on its clock", body, wanted, core)
    level, coarse, divider = clocked_trip(sense, "fine"), clocked_trip(sense, "coarse"), sense["divider_ohm"]

    body, wanted, clock = pump_deck(supply, level, c_out_plates(top))
    slice_run = run_deck(folder, "pump", "one slice into a held rail", body, wanted, core)

    # The on gates sit at VGON, and its spur falls at the doubler's event rate.
    body, wanted = gon_deck(supply)
    run_deck(folder, "gate_supply", "gate_supply alone on its clock", body, wanted, core)
    gon = gon_from(folder)

    # The spur falls at the event rate, which the pump sets before the core runs.
    rough = Pump(0.0, -slice_run["low_a"], level, -slice_run["high_a"], clock, slice_run["c_out"],
                 0.0, divider, supply, level, coarse)
    step = 0.2
    body, wanted = core_deck(supply, level, gon.level_v, rough.event_hz, gon.line_hz, step)
    ports = run_deck(folder, "core", "sw_core with throw 1 on", body, wanted, core)
    if ports["tail_a"] * CHANGE_WINDOW > 0.02 * abs(ports["q_change"]):
        raise ModelError(f"the gate current is still {ports['tail_a']:.3g} A at the end of the throw change")

    switch = switch_from(ports)
    pump = Pump(0.0, -slice_run["low_a"], level, -slice_run["high_a"], clock, slice_run["c_out"],
                SLICES * ports["c_gate_series"], divider, supply, level, coarse)

    # RF path
    model = switch_figures(switch)
    figures["il_error_db"] = abs(model["il_db"] - ports["tr_il_db"])
    figures["il_2g0_db"] = model["il_db"]
    figures["il_2g0_transistor_db"] = ports["tr_il_db"]
    figures["iso_2g0_db"] = model["iso_db"]
    figures["iso_2g0_transistor_db"] = ports["tr_iso_db"]
    figures["rl_ant_db"] = model["rl_db"]
    figures["rl_ant_transistor_db"] = ports["tr_rl_db"]
    figures["ron_series_ohm"] = switch.on_series
    figures["ron_shunt_ohm"] = switch.on_shunt
    figures["c_off_series_ff"] = switch.off_series.farads * 1e15
    figures["c_through_ff"] = switch.through * 1e15
    figures["c_on_ant_ff"] = switch.on_ant.farads * 1e15
    figures["c_throw_ff"] = switch.throw.farads * 1e15

    # Off stacks at 20 dBm: the off series arms carry ANT, and the off shunt
    # arm carries the on throw.
    body, wanted = stack_deck(supply, level, gon.level_v)
    arms = run_deck(folder, "stack", "off arms of sw_core at 1.9 GHz", body, wanted, core)
    shares, stacks = off_stacks(switch, arms)
    emf_peak = 2 * math.sqrt(2 * Z0 * 0.1)
    margins = [margin for swings, top in stacks for margin in off_margins(swings, emf_peak * abs(top), level)]
    for k, share in enumerate(shares, 1):
        figures[f"share_fet{k}_pct"] = share * 100
    figures["margin_20dbm_v"] = min(margins)
    figures["p01db_dbm"] = onset_power_dbm(stacks, level)
    figures["onset_series_dbm"], figures["onset_shunt_dbm"] = (onset_power_dbm([pair], level) for pair in stacks)
    curve = capacitance_curve(*(Shunt.from_admittance(complex_of(ports, f"off_{name}"), F_FIT, name).farads
                                for name in ("minus", "middle", "plus")), step)
    ant_peak = emf_peak * abs(ant_gain(switch))
    figures["h2_20dbm_dbc"], figures["h3_20dbm_dbc"] = harmonics_dbc(switch, curve, ant_peak)

    # Rail
    figures["slice_r_out_kohm"] = pump.r_out / 1e3
    figures["slice_open_v"] = pump.open_v
    figures["c_out_pf"] = pump.c_out * 1e12
    figures["c_load_pf"] = pump.c_load * 1e12
    figures["vneg_level_v"] = pump.level_v
    figures["vneg_coarse_v"] = pump.coarse_v
    figures["coarse_short_pct"] = (1 - pump.coarse_v / pump.level_v) * 100
    figures["fast_final_v"] = pump.final_v(SLICES)
    figures["slow_final_v"] = pump.final_v(1)
    figures["throw_charge_pc"] = ports["q_change"] * 1e12
    notes = []
    for name, settle in (("wake_fast_us", pump.wakeup), ("recovery_us", lambda: pump.recovery(ports["q_change"]))):
        try:
            figures[name] = settle() * 1e6
        except ModelError as problem:
            notes.append(f"{name} is not given: {problem}")
    figures["ripple_mv"] = pump.ripple_v * 1e3
    figures["event_khz"] = pump.event_hz / 1e3
    figures["spur_vneg_dbm"] = spur_dbm(sawtooth_line(pump.ripple_v), complex_of(ports, "coupling"))

    # On-gate supply
    figures["vgon_level_v"] = gon.level_v
    figures["vgon_ripple_mv"] = gon.ripple_v * 1e3
    figures["vgon_line_mv"] = gon.line_v * 1e3
    figures["vgon_line_khz"] = gon.line_hz / 1e3
    figures["spur_vgon_dbm"] = spur_dbm(gon.line_v, complex_of(ports, "coupling_on"))
    figures["spur_dbm"] = max(figures["spur_vneg_dbm"], figures["spur_vgon_dbm"])
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR")
    top = argv[0] if argv else "spice/gemthrow.spice"
    core = argv[1] if len(argv) > 1 else "spice/sw_core.spice"
    try:
        if not folder:
            raise ModelError("SIGNOFF_DIR is not set")
        supply = need(os.environ.get("SIGNOFF_VDD"), "SIGNOFF_VDD", positive=True)
        figures, notes = run_bench(Path(folder), supply, top, core)
    except ModelError as problem:
        print(f"error: {problem}")
        return 2
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
