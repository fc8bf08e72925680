# Gemthrow

Gemthrow is an SP4T antenna switch for sub-3 GHz transceivers on SKY130, with its own negative-rail controller. The antenna pin ANT connects to one of four throws (RF1 to RF4) through a series arm of four nfet_01v8 devices, and each off throw is grounded by its shunt arm of six. Every FET sits in its own isolated p-well inside a deep n-well that is tied to VDD through a res_high_po. A kit device from each body to its gate replaces the usual body resistor, so the body follows the gate and one level shifter drives a whole arm. FET 1 of every arm carries a small MIM from drain to gate, which keeps the off stacks within the 1.95 V range of nfet_01v8 at 20 dBm. Off gates sit at VNEG, regulated to 0.545 VDD below ground by a four-slice cross-coupled charge pump that two clocked comparators gate, and on gates sit at a clamped supply that stays near 1.84 V at 1.98 V. A break-before-make sequencer, clocked by the 10 MHz bench clock, chooses the arms and asserts BOOST for 16 cycles after each throw change. The block works from one supply of 1.62 to 1.98 V, from -40 to 85 C.

```
 CLK ──┬───────────────────► throw_sequencer (SystemVerilog, d_cosim) ──CTL[7:0], BOOST──┐
       │                                                                                 ▼
       └─► cp_clock ──PA/PB x4──► cp_slice x4 ──► VNEG (C_OUT) ──► neg_level_shifter x8 ──► GS1..4, GH1..4
 EN, FAST, BOOST ─► ▲                              │                     ▲                   │
                    └─ PUMP, COARSE ◄─ vneg_sense ◄┘        gate_supply ─┘ (VGON)            ▼
           ANT ──┬── sw_series_arm ── RF1 ── sw_shunt_arm ── VSS                    sw_core (8 arms, drawn)
                 └── ... RF2, RF3, RF4                                               sw_wells, wires
```

## 1. Results

The table below holds every row of the specification. Unless a row says otherwise, its figures come from `signoff run signoff/gemthrow.toml` in the clean-clone CI run of commit cc913c2 (`.ci/run`), on the schematic, with the whole circuit as transistors and the sequencer co-simulated in Icarus. The switch core is drawn and passes DRC and LVS, but the whole-circuit benches still simulate its schematic (section 2). Figures at tt and the worst of tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) are given.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| insertion loss at 2.0 GHz, worst throw | at most 1.2 dB | 0.85 dB | 1.10 dB (ss_hot) | schematic, sparams | met on the schematic; the drawn core adds about 0.35 dB (section 2) |
| isolation ANT to an off throw at 2.0 GHz | at least 25 dB | 39.1 dB | 37.1 dB (ss_hot) | schematic, sparams | met on the schematic |
| return loss at ANT, 0.5 to 3 GHz | at least 10 dB | 12.07 dB | 10.83 dB (ss_hot) | schematic, sparams | met on the schematic |
| gain change at 20 dBm, 1.9 GHz, slow mode | -0.1 to 0.1 dB | -0.018 dB | -0.035 dB (ss_hot) | schematic, compression | met on the schematic |
| fast-mode wake-up | at most 5 us | 2.46 us | 2.86 us (ss_cold) | schematic, wakeup | met on the schematic |
| slow-mode start-up from supply ramp | at most 25 us | 11.5 us | 13.7 us (ss_cold) | schematic, startup | met on the schematic |
| VNEG ripple in slow mode, settled | at most 50 mV | 7.9 mV | 9.3 mV (ff_hot) | schematic, startup | met on the schematic |
| slow-mode supply current, 1.8 V, 27 C | at most 60 uA | 5.7 uA | tt only | schematic, idle | met on the schematic |
| function at typical | 4 throws | 4 | tt only | schematic, throws | met on the schematic |
| function at every corner | 4 throws | 4 | 4 (all corners) | schematic, throws | met on the schematic |
| function over 8 mismatch samples, ss_cold | 4 throws | | 4 (every sample) | schematic, throws | met on the schematic |
| model loss against transistors | at most 0.2 dB | | | model | not built |
| input P0.1dB (stretch) | at least 24 dBm | | | model | not built |
| ripple spur at ANT (stretch) | at most -90 dBm | | | model | not built |
| sequencer self-checking bench | 0 errors | | | Icarus | not built |
| sequencer reset test | 0 unknown bits | | | Icarus | not built |
| sequencer flow, violations and slack | 0, no negative slack | | | OpenROAD | not built |

sparams in the same run puts 500 fF (tt) and 570 fF (ss_hot) of shunt capacitance on the path at ANT, 20 fF over the plan's 0.55 pF at ss_hot, and return loss still holds there with 0.83 dB of margin.

The project adds its own rows, which the same run judges at every corner. They are listed below.

| project row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| largest gate-source voltage of a core FET at 20 dBm | at most 1.95 V | 1.83 V | 1.89 V (ff_hot) | compression |
| largest gate-drain voltage of a core FET at 20 dBm | at most 1.95 V | 1.86 V | 1.92 V (ff_hot) | compression |
| largest drain-source voltage of a core FET at 20 dBm | at most 1.95 V | 1.55 V | 1.60 V (ss_cold) | compression |
| least off-FET margin below a 0.4 V threshold | at least 0.2 V | 0.57 V | 0.41 V (ss_hot) | compression |
| VNEG under the 20 dBm tone against the slow-mode level | at most 2% | 0.16% | 1.55% (ff_hot) | compression |
| VNEG when the AC levels are taken against the slow-mode level | at most 2% | 0.01% | 0.17% (ss_cold) | sparams |
| on-arm body drift per 100 ns at the end of the 20 dBm tone | at most 50 mV | 21.7 mV | 22.9 mV (ff_hot) | compression |
| off-arm gate drift per 100 ns | at most 20 mV | 13.9 mV | 13.9 mV (tt) | compression |
| off-arm body drift per 100 ns | at most 150 mV | 81.7 mV | 98.1 mV (ff_hot) | compression |
| VNEG overshoot beyond the slow-mode level after a throw change | at most 5% | 0.61% | 0.78% (ss_hot) | throws |
| recovery within 2% after a throw change | at most 2 us | 0.75 us | 1.05 us (ff_hot) | throws |

The off-arm bodies are still rising at the end of the 290-period tone, so their bound only catches a body that runs away (doc/notes/compression-timestep.rst). Over fixed-seed mismatch the throw-change rows are not judged, and one ff_hot sample run at an earlier rail ratio overshot by 5.22% (signoff/pending, rail_mismatch).

The compression bench also reports the share of the ANT swing and the harmonics at 20 dBm, over the last 10 periods of the tone, in the same run. The share is that of each FET of the off series arm of throw 2, FET 1 nearest ANT.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| share of FETs 1 to 4 | 43.5, 23.2, 15.3, 18.0% | 45.2, 22.7, 14.4, 17.7% | 44.6, 22.9, 14.7, 17.8% | 41.4, 23.6, 16.3, 18.6% |
| second harmonic | -47.2 dBc | -43.6 dBc | -44.8 dBc | -50.5 dBc |
| third harmonic | -57.1 dBc | -52.4 dBc | -56.0 dBc | -58.2 dBc |
| slow-mode VNEG | -0.98 V | -0.89 V | -0.89 V | -1.07 V |
| on-gate level (VGON) | 1.79 V | 1.61 V | 1.62 V | 1.84 V |
| net core current into VNEG under RF, one slice's capacity | 1.0, 16.3 uA | 0.4, 16.5 uA | 0.6, 16.5 uA | 0.7, 16.1 uA |

Before the stacks were rebalanced (four-FET shunt arms, no MIM, a 0.6 VDD rail and on gates at VDD), the same bench read 2.17 V gate to drain at tt and 2.19 V at ff_hot, with H2 at -45.6 dBc and H3 at -56.4 dBc at tt (doc/notes/stack-rebalance.rst).

## 2. Drawn core

layout/sw_core.tcl draws sw_core in Magic with the kit's device generators: the four series arms around one ANT star with the same 12 um metal 5 strap, each shunt arm beside its throw's strap, every FET in its own p-well with its tap ring, and each arm's deep n-well with its tie. The core measures 98,245 um2. The drawn core is shown below.

![sw_core](doc/plots/sw_core.png)

signoff/sw_core.toml (kind analog) judges it alone. In the clean-clone CI run above it passed DRC in KLayout and Magic and LVS, and its loss row (core_loss, ANT to RF1 at 2 GHz with throw 1 on, 50 ohm ports, on Magic's RC extraction) read the figures below. The schematic column comes from runs of the same bench on the schematic, made while the layout was drawn and recorded in doc/notes/core-layout.rst.

| corner | schematic | RC extraction | limit |
|---|---|---|---|
| tt | 0.63 dB | 0.99 dB | at most 1.2 dB |
| ss_hot | 0.82 dB | 1.18 dB | at most 1.2 dB |
| ss_cold | 0.63 dB | 1.00 dB | at most 1.2 dB |
| ff_hot | 0.72 dB | 1.07 dB | at most 1.2 dB |

The drawn core adds 0.35 to 0.37 dB, against the plan's budget of 0.1 dB, and its capacitance at ANT (566 fF at tt with Magic's well overlap, 133 fF on the schematic) is far over the 40 fF budget. Most of the loss is licon contact resistance, about 0.7 ohm per FET, which the FET model does not hold (doc/notes/core-layout.rst). core_loss leaves sw_wells out, because Magic's extraction already holds the well junctions as linear overlap capacitance. The whole-circuit benches still simulate the schematic core, because the flat extraction holds 2088 MOSFETs and took 905 CPU-s for sparams at tt against 36 s. A merged-finger extraction, the straps along the RF path and a new width trade are open (signoff/pending).

## 3. Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project. Both were caught in the CI run above.

| fault | configuration | caught by |
|---|---|---|
| well_tie_shorted: every series arm's deep n-well tied to VDD by metal in place of its res_high_po | signoff/gemthrow.toml | return_loss_ant, 7.91 dB at ss_hot (3 of 4 corners under 10 dB) |
| single_via_band: the A band of every arm reaches metal 2 through one via1 | signoff/sw_core.toml | core_loss_2g0, 1.34 to 1.53 dB on the RC extraction at every corner |

## 4. Benches

Every bench is a plain ngspice deck in benches/, run by `signoff`. The clean-clone run of `.ci/run` on commit cc913c2 took 1333 s (22 minutes) of wall time on 8 cores, with eight runs sharing the machine. The table below gives the wall time of each bench's runs in that CI run, taken from the times of its run files, so each figure is close to its CPU time under CI's load. compression also prints ngspice's own analysis time, 265 to 284 s a corner in that run.

| bench | rows | runs | wall time of all runs | longest run |
|---|---|---|---|---|
| sparams | loss, isolation, return loss, settled rail | 4 | 308 s | 83 s |
| compression | compression, stress, margin, drift, rail under RF | 4 | 1101 s | 287 s |
| wakeup | fast wake-up from three starting levels, against a slow-mode run | 4 | 835 s | 219 s |
| startup | slow start-up, ripple | 4 | 956 s | 246 s |
| idle | slow-mode current | 1 | 77 s | 77 s |
| throws | function at tt, every corner, 8 mismatch samples at ss_cold; throw-change overshoot and recovery | 12 | 2803 s | 250 s |
| core_loss | loss of the drawn core alone (signoff/sw_core.toml) | 4 | 200 s for the spec check | |

The fault checks took 97 s (gemthrow) and 194 s (sw_core) in the same run. The row rail_coarse_margin_mismatch, added after that run, adds 16 runs of vneg_sense (8 samples at ss_cold and at ff_hot) of about 10 CPU-s each when run alone, so about 3 CPU-minutes, not yet measured under CI's load. The block benches fet_ron, arm_nodes, width_sweep, cp_slice, level_shifter, vneg_sense, gate_supply and mode_changes are run by hand with `make bench BENCH=name CORNER=corner`.

## 5. Blocks

Each block is one file. The arms are xschem leaf cells, netlisted at build time, and everything above them is hand-written SPICE. The switch core is also drawn in Magic Tcl.

| block | source | contents |
|---|---|---|
| sw_series_arm | xschem/sw_series_arm.sch | 4 x nfet_01v8, 520 um in 5 um fingers, L 0.15 um, isolated p-wells, 40.8 kohm res_high_po gate and drain-source resistors, diode-connected body devices, 4 x 4 um drain-gate MIM on FET 1, 50.7 kohm deep n-well tie |
| sw_shunt_arm | xschem/sw_shunt_arm.sch | 6 x nfet_01v8 of 80 um, 60.7 kohm gate resistors, 3.5 x 3.5 um drain-gate MIM on FET 1, otherwise as the series arm |
| sw_core | spice/sw_core.spice, layout/sw_core.tcl | 4 series and 4 shunt arms; the Magic script draws them around one ANT star |
| sw_wells | spice/sw_wells.spice | p-well to deep n-well and deep n-well to substrate junctions of every arm, with area and perimeter |
| wires | spice/wires.spice | estimated pad-to-core wire loads, outside the drawn core |
| cp_slice | spice/cp_slice.spice | cross-coupled negative pump slice, two 1 pF cap_mim_m3_1 flying capacitors and their drivers |
| cp_clock | spice/cp_clock.spice | CLK buffer, per-slice toggle that freezes a stopped slice in its phase, non-overlapping plate drive; slices 1 to 3 run on COARSE while FAST or BOOST is high |
| vneg_sense | spice/vneg_sense.spice | res_high_po divider from an EN-fed VDD to VNEG (fine trip at VNEG = -0.545 to -0.549 VDD), fine and coarse StrongARM comparators with an 8/1 um input pair |
| gate_supply | spice/gate_supply.spice | res_high_po feed from VDD, two-PMOS clamp and 20 pF of decoupling, the high level of the level shifters' outputs |
| neg_level_shifter | spice/neg_level_shifter.spice | input buffer, cross-coupled g5v0d10v5 latch from VDD to VNEG, output inverters from VGON to VNEG |
| gemthrow | spice/gemthrow.spice | top: core, wells, wires, 4 slices, 100 pF C_OUT, clock, sense, gate supply, 8 level shifters |
| throw_sequencer | rtl/throw_sequencer.sv | break-before-make throw control, DEAD = 3 cycles, BOOST for 16 cycles after each make, reset to all-off |
| throw_control | spice/throw_control.spice | XSPICE bridges and the d_cosim instance of the sequencer, used by the benches |

The top-level ports are listed below.

| port | direction | level | function |
|---|---|---|---|
| ANT | RF | 0 V dc | antenna, 50 ohm |
| RF1 to RF4 | RF | 0 V dc | throws, 50 ohm |
| VDD, VSS | supply | 1.62 to 1.98 V | single supply |
| CLK | in | CMOS | 10 MHz clock for the pump, the comparators and the sequencer |
| EN | in | CMOS | enables the pump; low holds VNEG at VSS |
| FAST | in | CMOS | 1 lets slices 1 to 3 run on the coarse decision (wake-up), 0 leaves slice 0 alone |
| CTL_S1 to CTL_S4, CTL_H1 to CTL_H4 | in | CMOS | series and shunt arm controls from the sequencer (RST_N, THROW_EN and SEL[1:0] are its inputs) |
| BOOST | in | CMOS | from the sequencer, lets slices 1 to 3 run on the coarse decision after a throw change |

## 6. Set-up and tests

Two commands build and check everything from a clone:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` netlists the arms, compiles the sequencer, draws the core in Magic, runs `signoff run` on signoff/sw_core.toml and then on signoff/gemthrow.toml, and last the pytest cases: the known-answer cases of the measurement code and the check of the layout script's strap resistances against the RC extraction. The project needs ngspice (with XSPICE and its Icarus co-simulation), xschem, Magic, netgen, KLayout, Icarus Verilog, OpenROAD, and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff` is a sign-off. While rows remain in signoff/pending, the verdict of signoff/gemthrow.toml is SIGNOFF OPEN. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest. The SKY130 kit is found through PDK_ROOT. `make layout-png` redraws doc/plots/sw_core.png from the built layout with layout/plot_core.py.

## 7. Open items

signoff/pending lists every row that is not met and every part of the specification that is not built. The largest open item is the drawn core in the whole-circuit benches: its flat extraction is too slow for them, and it adds about 0.35 dB of loss over the schematic, mostly licon contact resistance, so the series width must be traded again on a merged-finger extraction. The Python model, the sequencer's logic bench, reset test and flow, the planted circuit fault that moves a model figure, the logic fault and the datasheet are not built. Design failures met so far, with their causes and fixes, are in doc/notes/, the crossing runs are in doc/notes/crossings.rst, and doc/design_review.rst records the review findings and which of their tests have run.
