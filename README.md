# Gemthrow

Gemthrow is an SP4T antenna switch for sub-3 GHz transceivers on SKY130, with its own negative-rail controller. The antenna pin ANT connects to one of four throws (RF1 to RF4) through a series arm, and each off throw is grounded by its shunt arm. Every arm is a stack of four nfet_01v8 devices, each in its own isolated p-well inside a deep n-well tied to VDD. A kit diode from each body to its gate replaces the usual body resistor, so the body follows the gate and one level shifter drives a whole arm. Off gates sit at VNEG, about -0.6 VDD, from a four-slice cross-coupled charge pump that a clocked comparator gates. A break-before-make sequencer, clocked by the 10 MHz bench clock, chooses the arms. The block works from one supply of 1.62 to 1.98 V, from -40 to 85 C.

```
 CLK ──┬──────────────────────────► throw_sequencer (SystemVerilog, d_cosim) ──CTL[7:0]──┐
       │                                                                                 ▼
       └─► cp_clock ──PA/PB x4──► cp_slice x4 ──► VNEG (C_OUT) ──► neg_level_shifter x8 ──► GS1..4, GH1..4
 EN, FAST ──►  ▲                                   │                                        │
               └────── PUMP ◄── vneg_sense ◄───────┘                                        ▼
           ANT ──┬── sw_series_arm ── RF1 ── sw_shunt_arm ── VSS                    sw_core (8 arms)
                 └── ... RF2, RF3, RF4                                               sw_wells, wires
```

## 1. Results

The table below holds every row of the specification. Figures come from `make signoff` (`signoff run signoff/gemthrow.toml`) on the schematic, with the whole circuit as transistors and the sequencer co-simulated in Icarus. Figures at tt and the worst corner over tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) are given. No row has been judged on an extracted layout yet, because the switch core is not drawn.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| insertion loss at 2.0 GHz, worst throw | at most 1.2 dB | 0.82 dB | 1.07 dB (ss_hot) | schematic, sparams | met on the schematic |
| isolation ANT to an off throw at 2.0 GHz | at least 25 dB | 40.9 dB | 38.8 dB (ss_hot) | schematic, sparams | met on the schematic |
| return loss at ANT, 0.5 to 3 GHz | at least 10 dB | 12.1 dB | 10.98 dB (ss_hot) | schematic, sparams | met on the schematic |
| gain change at 20 dBm, 1.9 GHz, slow mode | -0.1 to 0.1 dB | -0.023 dB | -0.038 dB (ss_hot) | schematic, compression | met on the schematic |
| fast-mode wake-up | at most 5 us | 2.76 us | 4.05 us (ff_hot) | schematic, wakeup | met on the schematic |
| slow-mode start-up from supply ramp | at most 25 us | 13.1 us | 15.2 us (ss_cold) | schematic, startup | met on the schematic |
| VNEG ripple in slow mode, settled | at most 50 mV | 7.8 mV | 17.1 mV (ff_hot) | schematic, startup | met on the schematic |
| slow-mode supply current, 1.8 V, 27 C | at most 60 uA | 4.4 uA | tt only | schematic, idle | met on the schematic |
| function at typical | 4 throws | 4 | tt only | schematic, throws | met on the schematic |
| function at every corner | 4 throws | 4 | 4 (all corners) | schematic, throws | met on the schematic |
| function over 8 mismatch samples, ss_cold | 4 throws | | 4 (every sample) | schematic, throws | met on the schematic |
| model loss against transistors | at most 0.2 dB | | | model | not built |
| input P0.1dB (stretch) | at least 24 dBm | | | model | not built |
| ripple spur at ANT (stretch) | at most -90 dBm | | | model | not built |
| sequencer self-checking bench | 0 errors | | | Icarus | not built |
| sequencer reset test | 0 unknown bits | | | Icarus | not built |
| sequencer flow, violations and slack | 0, no negative slack | | | OpenROAD | not built |

Block figures that the first cut rests on are listed below. Each comes from `signoff sim signoff/gemthrow.toml BENCH --corner CORNER` on the schematic.

| figure | tt | ss_hot | bench |
|---|---|---|---|
| series FET R x W, body at 0 V | 923 ohm um | 1243 ohm um | fet_ron |
| series FET R x W, body at -0.5 V | 980 ohm um | 1342 ohm um | fet_ron |
| series arm Ron, 4 x 520 um | 7.1 ohm | 9.6 ohm | fet_ron (R x W x 4 / 520) |
| off stack inner nodes n1 to n3, operating point | under 1 uV | under 14 uV | arm_nodes |
| off series arm body level, operating point | -0.99 V | -0.82 V | arm_nodes |
| input capacitance of one off series arm from ANT | 87 fF | 100 fF | sparams |
| shunt capacitance on the path at ANT | 500 fF | 561 fF | sparams |
| settled VNEG, slow mode | -1.08 V | | idle |
| VNEG when the tone is applied after a throw change | -1.02 V | | throws |
| VNEG at the end of the sparams transient | -1.03 V | -0.94 V | sparams |
| on-arm body after a throw change (whole circuit) | -0.09 V | -0.15 V | sparams |
| off-arm body after a throw change (whole circuit) | -0.59 V | -0.56 V | sparams |
| level shifter flip, rise and fall | 2.1 ns, 0.7 ns | | level_shifter |

The path's shunt capacitance at ss_hot is 11 fF over the plan's budget of 0.55 pF, and return loss still holds there with 0.98 dB of margin.

The compression bench also reports the stress on the core at 20 dBm, over the last 10 periods of the tone. The share is that of FET 1 (nearest ANT) in the off series arm of throw 2, and the stress figures are the worst over every core FET. These come from the same sign-off run.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| share of the ANT swing, FET 1 of an off series arm | 44.6% | 46.5% | 45.7% | 42.9% |
| largest gate-drain voltage | 2.17 V | 2.11 V | 2.10 V | 2.19 V |
| largest gate-source voltage | 1.84 V | 1.68 V | 1.66 V | 2.03 V |
| largest drain-source voltage | 1.70 V | 1.73 V | 1.75 V | 1.61 V |
| least margin of an off FET below 0.4 V threshold | 0.41 V | 0.32 V | 0.29 V | 0.57 V |
| on-arm body drift between the last two windows | 3.8 mV | 3.3 mV | 4.2 mV | 2.4 mV |
| third harmonic at 20 dBm | -56.4 dBc | -52.0 dBc | -55.9 dBc | -57.5 dBc |

The gate-drain voltage exceeds the 1.95 V range of nfet_01v8 at every corner, and the gate-source voltage at ff_hot too. This is open (doc/notes/off-stack-stress.rst). The full stack share at tt is 44.6, 22.6, 15.1 and 17.9% for FETs 1 to 4.

## 2. Blocks

Each block is one file. The arms are xschem leaf cells, netlisted at build time, and everything above them is hand-written SPICE.

| block | source | contents |
|---|---|---|
| sw_series_arm | xschem/sw_series_arm.sch | 4 x nfet_01v8, 520 um in 5 um fingers, L 0.15 um, isolated p-wells, 40.8 kohm res_high_po gate resistors, diode-connected body devices, 40.8 kohm drain-source resistors, 50.7 kohm deep n-well tie |
| sw_shunt_arm | xschem/sw_shunt_arm.sch | the same with 80 um FETs and 60.7 kohm gate resistors |
| sw_core | spice/sw_core.spice | 4 series and 4 shunt arms |
| sw_wells | spice/sw_wells.spice | p-well to deep n-well and deep n-well to substrate junctions of every arm, with drawn area and perimeter |
| wires | spice/wires.spice | estimated pad-to-core wire loads, kept out of the drawn core |
| cp_slice | spice/cp_slice.spice | cross-coupled negative pump slice, two 1 pF cap_mim_m3_1 flying capacitors and their drivers |
| cp_clock | spice/cp_clock.spice | CLK buffer, per-slice toggle that freezes a stopped slice in its phase, non-overlapping plate drive |
| vneg_sense | spice/vneg_sense.spice | res_high_po divider from an EN-fed VDD to VNEG, clocked comparator against VSS |
| neg_level_shifter | spice/neg_level_shifter.spice | input buffer, cross-coupled g5v0d10v5 latch from VDD to VNEG, output inverters |
| gemthrow | spice/gemthrow.spice | top: core, wells, wires, 4 slices, 100 pF C_OUT, clock, sense, 8 level shifters |
| throw_sequencer | rtl/throw_sequencer.sv | break-before-make throw control, DEAD = 3 cycles, reset to all-off |
| throw_control | spice/throw_control.spice | XSPICE bridges and the d_cosim instance of the sequencer, used by the benches |

The top-level ports are listed below.

| port | direction | level | function |
|---|---|---|---|
| ANT | RF | 0 V dc | antenna, 50 ohm |
| RF1 to RF4 | RF | 0 V dc | throws, 50 ohm |
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| CLK | in | CMOS | 10 MHz clock for the pump, the comparator and the sequencer |
| EN | in | CMOS | enables the pump; low holds VNEG at VSS |
| FAST | in | CMOS | 1 runs all four slices (wake-up), 0 runs slice 0 only |
| CTL_S1 to CTL_S4, CTL_H1 to CTL_H4 | in | CMOS | series and shunt arm controls from the sequencer (RST_N, THROW_EN and SEL[1:0] are its inputs) |

## 3. Benches

Every bench is a plain ngspice deck in benches/, run by `signoff`. The CPU times below were measured at tt with `signoff sim` on this machine, and the whole sign-off run took 5.6 minutes on 8 cores (42 CPU-minutes).

| bench | rows | CPU at tt | plan budget |
|---|---|---|---|
| sparams | loss, isolation, return loss | 36 s | 1.5 min |
| compression | compression | 163 s | 5 min |
| wakeup | fast wake-up, from three starting levels of VNEG | 92 s | 1 min |
| startup | slow start-up, ripple | 180 s | 2 min |
| idle | slow-mode current | 43 s | 1.5 min |
| throws | function at tt, every corner, 8 mismatch samples at ss_cold | 93 s | 2 min |

The block benches fet_ron, arm_nodes, width_sweep, cp_slice and level_shifter are run by hand with `make bench BENCH=name CORNER=corner`.

## 4. Set-up and tests

Two commands build and check everything from a clone:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` runs the pytest known-answer cases of the measurement code and then `signoff run` on signoff/gemthrow.toml. The project needs ngspice (with XSPICE and its Icarus co-simulation), xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD, and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff` is a sign-off. While rows remain in signoff/pending, the verdict is SIGNOFF OPEN. The Python packages are numpy, scikit-rf, matplotlib and pytest. The SKY130 kit is found through PDK_ROOT.

## 5. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built: the Python model, the sequencer's logic bench, reset test and flow, the drawn and extracted switch core, the planted faults, the crossing runs and the datasheet. Design failures met so far, with their causes and fixes, are in doc/notes/, and doc/design_review.rst records the review findings and which of their tests have run.
