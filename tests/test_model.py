# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the switch and rail model
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from gemthrow import model
from gemthrow.model import ModelError, Pump, Shunt, Switch

CASES = Path(__file__).parent / "cases" / "model"


def resistor_switch(ohms, shunt_farads=0.0):
    """An on arm that is a resistor, with an optional capacitor at ANT and
    off arms too small to matter."""
    return Switch(on_series=ohms, on_shunt=1e6, off_series=Shunt(0.0, 0.0), through=1e-21,
                  on_ant=Shunt(0.0, shunt_farads), throw=Shunt(0.0, 0.0), off_throw=0.0)


def pump(r_out=100e3, open_v=-2.0, level=-1.0, coarse=-0.955, divider=1e15, c_out=100e-12):
    low, high = -open_v / r_out, (level - open_v) / r_out
    return Pump(low_v=0.0, low_a=low, high_v=level, high_a=high, clock_hz=10e6, c_out=c_out,
                c_gates=0.0, divider_ohm=divider, supply_v=1.8, level_v=level, coarse_v=coarse)


# ----------------------------------------------------------------------------
# Switch
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ohms", [10.0, 20.0])
def test_resistor_arm_has_its_pad_loss(ohms):
    figures = model.switch_figures(resistor_switch(ohms))
    assert figures["il_db"] == pytest.approx(20 * math.log10(1 + ohms / 100), abs=1e-4)
    assert figures["rl_db"] == pytest.approx(-20 * math.log10(ohms / (ohms + 100)), abs=1e-3)
    assert figures["iso_db"] > 100


def test_capacitor_at_ant_loses_as_a_shunt():
    farads, hertz = 1e-12, 2e9
    s21, _, s11 = model.switch_ports(resistor_switch(1e-9, farads), hertz)
    shunt = 1j * 2 * math.pi * hertz * farads * 50
    assert abs(s21) == pytest.approx(abs(2 / (2 + shunt)), rel=1e-6)
    assert s11 == pytest.approx(-shunt / (2 + shunt), rel=1e-6)


def test_shunt_from_admittance():
    element = Shunt.from_admittance(2e-5 + 1j * 2 * math.pi * 1e9 * 80e-15, 1e9, "arm")
    assert element.siemens == pytest.approx(2e-5)
    assert element.farads == pytest.approx(80e-15)
    assert element.admittance(2e9).imag == pytest.approx(2 * math.pi * 2e9 * 80e-15)
    with pytest.raises(ModelError):
        Shunt.from_admittance(1e-5 - 1e-4j, 1e9, "inductive")
    with pytest.raises(ModelError):
        Shunt.from_admittance(-1e-5 + 1e-4j, 1e9, "active")


def test_switch_refuses_missing_inputs():
    with pytest.raises(ModelError):
        Switch(on_series=float("nan"), on_shunt=60.0, off_series=Shunt(0, 1e-13), through=3e-14,
               on_ant=Shunt(0, 1e-13), throw=Shunt(0, 1e-13), off_throw=0.0)
    with pytest.raises(ModelError):
        Switch(on_series=-7.0, on_shunt=60.0, off_series=Shunt(0, 1e-13), through=3e-14,
               on_ant=Shunt(0, 1e-13), throw=Shunt(0, 1e-13), off_throw=0.0)
    with pytest.raises(ModelError):
        Switch(on_series=7.0, on_shunt=60.0, off_series=1e-13, through=3e-14,
               on_ant=Shunt(0, 1e-13), throw=Shunt(0, 1e-13), off_throw=0.0)


# ----------------------------------------------------------------------------
# Off stack
# ----------------------------------------------------------------------------

def divider_nodes(farads):
    """Node voltages of a series capacitor stack, 1 V at the top, 0 V at the bottom."""
    inverse = [1 / c for c in farads]
    nodes, volts = [1.0], 1.0
    for part in inverse:
        volts -= part / sum(inverse)
        nodes.append(volts)
    return nodes


@pytest.mark.parametrize("farads, shares", [
    ((1.0, 2.0, 3.0, 6.0), (0.5, 0.25, 1 / 6, 1 / 12)),
    ((6.0, 3.0, 2.0, 1.0), (1 / 12, 1 / 6, 0.25, 0.5)),
])
def test_capacitive_divider_share(farads, shares):
    assert model.stack_shares(divider_nodes(farads)) == pytest.approx(shares, abs=1e-9)


def test_midpoint_gates_swing_by_half_their_share():
    nodes = divider_nodes((1.0, 2.0, 3.0, 6.0))
    gates = [(nodes[k] + nodes[k + 1]) / 2 for k in range(4)]
    assert model.gate_swings(nodes, gates) == pytest.approx((0.25, 0.125, 1 / 12, 1 / 24), abs=1e-9)


def test_margin_and_onset_power():
    swings, top = (0.25, 0.125), 0.5
    # 1 V at rest, 0.25 V of gate swing per volt at the top
    assert model.off_margins(swings, 2.0, -0.6) == pytest.approx((0.5, 0.75))
    # The first FET reaches threshold at an EMF of 1 / (0.25 x 0.5) = 8 V
    assert model.onset_power_dbm([(swings, top)], -0.6) == pytest.approx(10 * math.log10(4 ** 2 / 100 / 1e-3), abs=1e-6)
    # The worse of two stacks sets it
    assert model.onset_power_dbm([(swings, top), ((0.5,), top)], -0.6) == pytest.approx(10 * math.log10(2 ** 2 / 100 / 1e-3), abs=1e-6)


def test_gate_above_threshold_has_no_onset():
    with pytest.raises(ModelError):
        model.onset_power_dbm([((0.25,), 0.5)], 0.6)


def test_stack_refuses_garbled_nodes():
    with pytest.raises(ModelError):
        model.stack_shares([1.0, 1.0])
    with pytest.raises(ModelError):
        model.stack_shares([0.5, 0.2, 0.5])
    with pytest.raises(ModelError):
        model.gate_swings([1.0, 0.5, 0.0], [0.7])


def stack_values(series_nodes, series_gates, shunt_nodes, shunt_gates):
    """The stack deck's figures for these nodes and gates, VSS left out."""
    values = {}
    for prefix, points, first in (("series_n", series_nodes, 0), ("series_g", series_gates, 1),
                                  ("shunt_n", shunt_nodes[:-1], 0), ("shunt_g", shunt_gates, 1)):
        for k, point in enumerate(points, first):
            values[f"{prefix}{k}_re"], values[f"{prefix}{k}_im"] = complex(point).real, complex(point).imag
    return values


def core_stacks():
    """A series stack from ANT at 0.5 V into a throw at a tenth of it, and a
    shunt stack from 0.2 V to VSS, both capacitive dividers with their gates
    at the midpoints, with a phase on every node."""
    ant, throw = 0.5 * complex(math.cos(0.2), -math.sin(0.2)), 0.05 * complex(math.cos(0.2), -math.sin(0.2))
    series = [throw + (ant - throw) * node for node in divider_nodes((1.0, 2.0, 3.0, 6.0))]
    shunt = [0.2j * node for node in divider_nodes((1.0, 1.0, 2.0, 2.0, 6.0, 6.0))]
    middles = [[(nodes[k] + nodes[k + 1]) / 2 for k in range(len(nodes) - 1)] for nodes in (series, shunt)]
    return series, middles[0], shunt, middles[1]


def test_stacks_from_the_core_deck():
    values = stack_values(*core_stacks())
    assert set(values) == set(model.stack_deck(1.8, -0.9, 1.8)[1])

    nodes, gates = model.stack_from(values, "series", 4, grounded=False)
    assert model.stack_shares(nodes) == pytest.approx((0.5, 0.25, 1 / 6, 1 / 12), abs=1e-9)
    # Each midpoint gate swings by half its FET's share of the 0.9 of the top across the arm
    assert model.gate_swings(nodes, gates) == pytest.approx((0.225, 0.1125, 0.075, 0.0375), abs=1e-9)

    nodes, gates = model.stack_from(values, "shunt", 6, grounded=True)
    assert nodes[-1] == 0
    assert model.stack_shares(nodes) == pytest.approx((0.3, 0.3, 0.15, 0.15, 0.05, 0.05), abs=1e-9)
    assert model.gate_swings(nodes, gates) == pytest.approx((0.15, 0.15, 0.075, 0.075, 0.025, 0.025), abs=1e-9)


def test_off_stacks_at_their_tops():
    """A 50 ohm on arm into 50 ohm puts 2/3 of the EMF at ANT and 1/3 on the
    throw, so series FET 1 swings 0.225 x 2/3 = 0.15 V and shunt FET 1
    0.15 x 1/3 = 0.05 V per volt of EMF."""
    shares, stacks = model.off_stacks(resistor_switch(50.0), stack_values(*core_stacks()))
    assert shares == pytest.approx((0.5, 0.25, 1 / 6, 1 / 12), abs=1e-9)
    (series, series_top), (shunt, shunt_top) = stacks
    assert series_top == pytest.approx(2 / 3, abs=1e-6)
    assert shunt_top == pytest.approx(1 / 3, abs=1e-6)
    assert series[0] * abs(series_top) == pytest.approx(0.15, abs=1e-6)
    assert shunt[0] * abs(shunt_top) == pytest.approx(0.05, abs=1e-6)
    # 1 V at rest reaches threshold on series FET 1 at an EMF of 1 / 0.15
    assert model.onset_power_dbm(stacks, -0.6) == pytest.approx(10 * math.log10((1 / 0.3) ** 2 / 100 / 1e-3), abs=1e-5)
    assert model.onset_power_dbm(stacks[1:], -0.6) == pytest.approx(10 * math.log10(10 ** 2 / 100 / 1e-3), abs=1e-5)


def test_stack_deck_reads_the_core_arms():
    body, wanted = model.stack_deck(1.62, -0.9, 1.8)
    assert "vsup vdd 0 1.62" in body
    assert " sw_core" in body and "sw_series_arm" not in body and "sw_shunt_arm" not in body
    for net in ("ant", "xcore.xs2.n3", "rf2", "xcore.xs2.g4", "rf1", "xcore.xh1.n5", "xcore.xh1.g6"):
        assert f"v({net})" in body
    assert "vgs1 gs1 0 dc 1.80000" in body and "vgs2 gs2 0 dc -0.90000" in body
    assert "vgh1 gh1 0 dc -0.90000" in body and "vgh2 gh2 0 dc 1.80000" in body
    assert "alter vpant acmag = 1\nac lin 1 1.9e+09 1.9e+09" in body and "alter vprf" not in body


@pytest.mark.parametrize("change", [None, float("nan"), "garbled"])
def test_stack_refuses_missing_or_garbled_figures(change):
    values = stack_values(*core_stacks())
    if change is None:
        del values["shunt_g6_im"]
    else:
        values["shunt_g6_im"] = change
    with pytest.raises(ModelError):
        model.stack_from(values, "shunt", 6, grounded=True)


def test_stack_log_of_the_drawn_core():
    """ss_hot, run m3_ss_hot. FET 1 takes |0.20843 - 0.05255j| / |0.51246 - 0.13394j|
    of the arm, and its gate swings |-0.12284 + 0.03239j| against ANT's 0.53080."""
    values = model.read_log((CASES / "stack.log").read_text(), model.stack_deck(1.62, -0.88291, 1.62)[1])
    nodes, gates = model.stack_from(values, "series", 4, grounded=False)
    assert model.stack_shares(nodes)[0] == pytest.approx(0.40582, abs=1e-4)
    assert model.gate_swings(nodes, gates)[0] == pytest.approx(0.23933, abs=1e-4)
    with pytest.raises(ModelError):
        model.read_log((CASES / "stack.log").read_text().replace("shunt_g6_im", "shunt_g6"), model.stack_deck(1.62, -0.88291, 1.62)[1])


def test_capacitance_curve_and_harmonic_slopes():
    c0, c1, c2 = 90e-15, -7e-15, 2e-15
    curve = model.capacitance_curve(*(c0 + c1 * v + c2 * v * v for v in (-0.2, 0.0, 0.2)), 0.2)
    assert curve == pytest.approx((c0, c1, c2), rel=1e-9)

    # H2 grows by 6 dB and H3 by 12 dB against the tone for twice the swing
    switch = resistor_switch(7.0, 300e-15)
    h2, h3 = model.harmonics_dbc(switch, curve, 1.5)
    h2_double, h3_double = model.harmonics_dbc(switch, curve, 3.0)
    assert h2_double - h2 == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert h3_double - h3 == pytest.approx(20 * math.log10(4), abs=1e-6)
    with pytest.raises(ModelError):
        model.capacitance_curve(90e-15, float("nan"), 88e-15, 0.2)


# ----------------------------------------------------------------------------
# Negative rail
# ----------------------------------------------------------------------------

def cycles_to(rail, start, target, slices):
    """Cycle by cycle, each running slice taking its charge at the level reached."""
    volts, time = start, 0.0
    while volts > target:
        volts -= slices * rail.sink(volts) / rail.clock_hz / rail.c_load
        time += 1 / rail.clock_hz
    return time


def test_pump_of_known_charge_per_cycle():
    rail = pump()
    assert rail.r_out == pytest.approx(100e3)
    assert rail.open_v == pytest.approx(-2.0)
    assert rail.event_charge == pytest.approx(1e-12)
    assert rail.ripple_v == pytest.approx(10e-3)


def test_wakeup_has_its_settling_time():
    rail = pump()
    # tau = C R / 4 = 2.5 us, from 0 V to 0.95 V of the 2 V open level
    expected = 2.5e-6 * math.log(2.0 / 1.05)
    assert rail.wakeup() == pytest.approx(expected, rel=1e-9)
    assert rail.wakeup() == pytest.approx(cycles_to(rail, 0.0, -0.95, 4), abs=1.5e-7)
    assert pump(r_out=200e3).wakeup() == pytest.approx(2 * expected, rel=1e-9)


def test_recovery_runs_four_slices_to_the_coarse_level_then_one():
    rail = pump()
    expected = 2.5e-6 * math.log(1.12 / 1.045) + 10e-6 * math.log(1.045 / 1.02)
    assert rail.recovery(12e-12) == pytest.approx(expected, rel=1e-9)
    by_cycles = cycles_to(rail, -0.88, -0.955, 4) + cycles_to(rail, -0.955, -0.98, 1)
    assert rail.recovery(12e-12) == pytest.approx(by_cycles, abs=2e-7)
    assert rail.recovery(1e-12) == 0.0


def test_spur_from_event_rate_and_coupling():
    rail = pump(divider=2.8e6)
    assert rail.load_a == pytest.approx(1e-6)
    assert rail.event_hz == pytest.approx(1e6)
    amplitude = rail.ripple_v / math.pi * 1e-3
    assert model.spur_dbm(model.sawtooth_line(rail.ripple_v), 1e-3j) == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=1e-9)


def sawtooth(events_hz, ripple, level=1.8, span=4e-6, step=1e-9, rise=2e-9):
    """VGON stepping up by the ripple at each event, drooping linearly between."""
    time = np.arange(0, span, step)
    phase = (time * events_hz) % 1
    jump = np.clip(phase * (1 / events_hz) / rise, 0, 1)
    return time, level + ripple * (jump - phase)


@pytest.mark.parametrize("events_hz", [2.5e6, 3.3e6, 5e6])
def test_gate_supply_sawtooth_has_its_line(events_hz):
    time, volts = sawtooth(events_hz, 4e-3)
    supply = model.GateSupply.from_waveform(time, volts)
    assert supply.line_hz == pytest.approx(events_hz, rel=0.07)
    assert supply.line_v == pytest.approx(model.sawtooth_line(4e-3), rel=0.03)
    assert supply.ripple_v == pytest.approx(4e-3, rel=0.02)
    assert supply.level_v == pytest.approx(1.8, abs=3e-3)


def test_gate_supply_line_beside_slow_settling():
    time, volts = sawtooth(5e6, 2e-3)
    volts = volts + 2e-3 * time / time[-1] + 3e-3 * np.sin(2 * np.pi * 1.25e6 * time)
    supply = model.GateSupply.from_waveform(time, volts)
    assert supply.line_hz == pytest.approx(1.25e6, rel=0.1)
    assert supply.line_v == pytest.approx(3e-3, rel=0.03)


def test_vgon_spur_from_its_line_and_coupling():
    coupling = 10 ** (-52 / 20)
    amplitude = 7e-3 / math.pi * coupling
    assert model.spur_dbm(model.sawtooth_line(7e-3), coupling) == pytest.approx(10 * math.log10(amplitude ** 2 / 100 / 1e-3), abs=1e-9)
    assert model.spur_dbm(model.sawtooth_line(14e-3), coupling) == pytest.approx(model.spur_dbm(model.sawtooth_line(7e-3), coupling) + 6.0206, abs=1e-3)


@pytest.mark.parametrize("garble", ["flat", "short", "backwards", "uneven", "nan"])
def test_gate_supply_refuses_garbled_waveforms(garble):
    time, volts = sawtooth(5e6, 4e-3)
    if garble == "flat":
        volts = np.full_like(time, 1.8)
    elif garble == "short":
        time, volts = time[:10], volts[:10]
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "uneven":
        time = time ** 1.01
    else:
        volts[10] = float("nan")
    with pytest.raises(model.ModelError):
        model.GateSupply.from_waveform(time, volts)


def test_gate_supply_table_must_exist(tmp_path):
    with pytest.raises(model.ModelError):
        model.gon_from(tmp_path)


@pytest.mark.parametrize("change", [
    {"low_a": 5e-6, "high_a": 10e-6},
    {"high_a": -1e-6},
    {"level_v": 1.0},
    {"c_out": float("nan")},
    {"divider_ohm": 0.0},
])
def test_pump_refuses_garbled_inputs(change):
    settings = {"low_v": 0.0, "low_a": 20e-6, "high_v": -1.0, "high_a": 10e-6, "clock_hz": 10e6, "c_out": 1e-10,
                "c_gates": 0.0, "divider_ohm": 1e7, "supply_v": 1.8, "level_v": -1.0, "coarse_v": -0.955}
    with pytest.raises(ModelError):
        Pump(**(settings | change))


def test_rail_that_never_gets_there():
    with pytest.raises(ModelError):
        pump(divider=10e3).wakeup()


# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

WANTED = model.sense_deck(1.8)[1]


def test_log_figures():
    values = model.read_log((CASES / "good.log").read_text(), WANTED)
    assert values["fine_down_v"] == pytest.approx(-0.987089)
    assert values["divider_ohm"] == pytest.approx(2.47034e6)


@pytest.mark.parametrize("case", ["failed_measure.log", "garbled.log", "nan.log"])
def test_bad_logs_fail(case):
    with pytest.raises(ModelError):
        model.read_log((CASES / case).read_text(), WANTED)


def test_clocked_trips_from_the_ramp():
    values = model.read_log((CASES / "good.log").read_text(), WANTED)
    assert model.clocked_trip(values, "fine") == pytest.approx(-0.983999, abs=1e-6)
    assert model.clocked_trip(values, "coarse") == pytest.approx(-0.9330005, abs=1e-6)


def test_clocked_trip_within_half_a_step():
    """A comparator that trips at -0.98 V, decided every 3 mV of a ramp down
    and back up."""
    trip, step = -0.98, 3e-3
    down = [-0.8011 - step * k for k in range(100)]
    first_down = next(volts for volts in down if volts < trip)
    first_up = next(volts for volts in reversed(down) if volts > trip)
    values = {"x_down_v": first_down, "x_up_v": first_up, "x_repeat_ns": 0.0}
    assert model.clocked_trip(values, "x") == pytest.approx(trip, abs=step / 2)


@pytest.mark.parametrize("change", [
    {"fine_repeat_ns": 200.0},
    {"fine_up_v": float("nan")},
    {"fine_up_v": None},
    {"fine_down_v": 0.987089},
])
def test_clocked_trip_refuses_garbled_readings(change):
    values = {"fine_down_v": -0.987089, "fine_up_v": -0.980909, "fine_repeat_ns": 0.0} | change
    with pytest.raises(ModelError):
        model.clocked_trip(values, "fine")


def test_repeated_decisions_fail():
    values = model.read_log((CASES / "repeated.log").read_text(), WANTED)
    with pytest.raises(ModelError):
        model.clocked_trip(values, "fine")


def test_missing_figure_fails():
    with pytest.raises(ModelError):
        model.read_log((CASES / "good.log").read_text(), WANTED + ["ripple_v"])


def test_bench_needs_the_corner_netlist(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ModelError):
        model.netlist_files(tmp_path / "sw_core.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model.main(["spice/gemthrow.spice", str(tmp_path / "sw_core.spice")]) == 2
