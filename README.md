# Gemthrow

Gemthrow is an SP4T antenna switch for sub-3 GHz transceivers on SKY130, with its own negative-rail controller. The antenna pin ANT connects to one of four throws (RF1 to RF4) through a series arm of four nfet_01v8 devices, and each off throw is grounded by its shunt arm of six. Every FET sits in its own isolated p-well inside a deep n-well that is tied to VDD through a res_high_po and clamped from VDD by a 5 V NMOS, which keeps the well reverse biased to the substrate at 20 dBm. A kit device from each body to its gate replaces the usual body resistor, so the body follows the gate and one level shifter drives a whole arm. FET 1 of every arm carries a small MIM from drain to gate, which keeps the off stacks within the 1.95 V range of nfet_01v8 at 20 dBm. Off gates sit at VNEG, regulated to 0.545 VDD below ground by a four-slice cross-coupled charge pump that two clocked comparators gate, and on gates sit at VGON, which a clocked doubler regulates near 1.80 V at every supply. A bandgap cell hung from VGON, a preamplifier and a clocked comparator let one small doubler event through each CLK cycle while VGON is low, BOOST enlarges the events after a throw change, and a shunt clamp limits VGON above its level. A break-before-make sequencer, clocked by the 10 MHz bench clock, chooses the arms and asserts BOOST for 16 cycles after each throw change. The block works from one supply of 1.62 to 1.98 V, from -40 to 85 C. The switch core is drawn in Magic, and every whole-circuit bench simulates it from its extracted layout.

```
 CLK ──┬───────────────────► throw_sequencer (SystemVerilog, d_cosim) ──CTL[7:0], BOOST──┐
       │                                                                                 ▼
       └─► cp_clock ──PA/PB x4──► cp_slice x4 ──► VNEG (C_OUT) ──► neg_level_shifter x8 ──► GS1..4, GH1..4
 EN, FAST, BOOST ─► ▲                              │                     ▲                   │
                    └─ PUMP, COARSE ◄─ vneg_sense ◄┘        gate_supply ─┘ (VGON)            ▼
           ANT ──┬── sw_series_arm ── RF1 ── sw_shunt_arm ── VSS                    sw_core (8 arms, drawn)
                 └── ... RF2, RF3, RF4                                               sw_wells, wires
```

The datasheet is doc/datasheet.rst.

## 1. Results

The table below holds every row of the specification. Its figures come from `signoff run signoff/gemthrow.toml` in the clean-clone CI run of commit 008b28f (`.ci/run`, section 6), with the whole circuit as transistors and the sequencer co-simulated in Icarus. sw_core is simulated from the project's merged-finger extraction of its layout (section 2), and every other analog block from its schematic. signoff's own table calls such a run "on the schematic", because the blocks around the core have no layout. Figures at tt and the worst of tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C) are given.

| row | limit | tt | worst (corner) | source | status |
|---|---|---|---|---|---|
| insertion loss at 2.0 GHz, worst throw | at most 1.2 dB | 1.179 dB | 1.369 dB (ss_hot) | extracted core, sparams | missed at ss_hot and ff_hot, listed open |
| isolation ANT to an off throw at 2.0 GHz | at least 25 dB | 32.3 dB | 31.0 dB (ss_hot) | extracted core, sparams | met |
| return loss at ANT, 0.5 to 3 GHz | at least 10 dB | 9.26 dB | 8.51 dB (ss_hot) | extracted core, sparams | missed at every corner, listed open |
| gain change at 20 dBm, 1.9 GHz, slow mode | -0.1 to 0.1 dB | -0.004 dB | -0.009 dB (ff_hot) | extracted core, compression | met |
| fast-mode wake-up | at most 5 us | 2.46 us | 2.95 us (ss_cold) | extracted core, wakeup | met |
| slow-mode start-up from supply ramp | at most 25 us | 11.7 us | 15.3 us (ss_cold) | extracted core, startup | met |
| VNEG ripple in slow mode, settled | at most 50 mV | 8.7 mV | 8.8 mV (ff_hot) | extracted core, startup | met |
| slow-mode supply current, 1.8 V, 27 C | at most 60 uA | 13.7 uA | tt only | extracted core, idle | met |
| function at typical | 4 throws | 4 | tt only | extracted core, throws | met |
| function at every corner | 4 throws | 4 | 4 (all corners) | extracted core, throws | met |
| function over 8 mismatch samples, ss_cold | 4 throws | | 4 (every sample) | extracted core, throws | met |
| model loss against transistors | at most 0.2 dB | 0.016 dB | 0.023 dB (ss_cold) | model and extracted core, model | met |
| input P0.1dB (stretch) | at least 24 dBm | 24.4 dBm | 23.8 dBm (ss_cold) | model | missed at ss_cold, printed only |
| ripple spur at ANT (stretch), the larger of VNEG's and VGON's | at most -90 dBm | -107.4 dBm | -104.4 dBm (ff_hot) | model | met, printed only |
| sequencer self-checking bench | 0 errors | 0 | | Icarus, sequencer | met, 345,494 checks |
| sequencer reset test | 0 unknown bits | 0 | | Icarus, sequencer | met |
| sequencer flow: violations | 0 | 0 | | OpenROAD, flow | met |
| sequencer flow: setup and hold slack, slow corner | not negative | 77.1 ns, 0.30 ns | | OpenROAD, flow | met |
| sequencer flow: setup and hold slack, fast corner | not negative | 78.7 ns, 0.10 ns | | OpenROAD, flow | met |

With VGON regulated near 1.80 V the on arm's channel no longer follows the supply: in this run loss reads 1.369 dB at ss_hot and 1.168 dB at ss_cold, 0.081 and 0.061 dB below the 1.450 and 1.229 dB of the CI run of 531ed10, where VGON followed the supply to 1.61 V, so ss_cold now meets its row. The loss and return-loss rows met on the schematic core (0.85 and 1.10 dB, 12.07 and 10.83 dB at tt and ss_hot, clean-clone CI run of cc913c2). The drawn core adds about 0.36 dB of loss, mostly licon contact resistance that the FET model does not hold, and about 220 fF at ANT, against a budget of 40 fF. sparams puts 712 fF (tt) and 780 fF (ss_hot) of shunt capacitance on the path, against 500 and 570 fF on the schematic. A width trade on the extraction did not meet both rows (section 2), so both stay listed in signoff/pending with their figures.

The project adds its own rows, which the same run judges at every corner. They are listed below.

| project row | limit | tt | worst (corner) | bench |
|---|---|---|---|---|
| largest gate-source voltage of a core FET at 20 dBm | at most 1.95 V | 1.86 V | 1.87 V (ff_hot) | compression |
| largest gate-drain voltage of a core FET at 20 dBm | at most 1.95 V | 1.90 V | 1.91 V (ff_hot) | compression |
| largest drain-source voltage of a core FET at 20 dBm | at most 1.95 V | 1.44 V | 1.47 V (ss_cold) | compression |
| least off-FET margin below a 0.4 V threshold | at least 0.2 V | 0.57 V | 0.48 V (ss_cold) | compression |
| lowest on-arm deep n-well at 20 dBm | at least 0.1 V | 0.40 V | 0.18 V (ss_cold) | compression |
| VNEG under the 20 dBm tone against the slow-mode level | at most 2% | 0.95% | 1.66% (ff_hot) | compression |
| VNEG when the AC levels are taken against the slow-mode level | at most 2% | 0.19% | 0.49% (ss_hot) | sparams |
| on-arm body drift per 100 ns at the end of the 20 dBm tone | at most 50 mV | 6.6 mV | 13.0 mV (ss_hot) | compression |
| off-arm gate drift per 100 ns | at most 20 mV | 4.7 mV | 18.6 mV (ff_hot) | compression |
| off-arm body drift per 100 ns | at most 150 mV | 1.9 mV | 8.7 mV (ff_hot) | compression |
| VNEG overshoot beyond the slow-mode level after a throw change | at most 5% | 0.81% | 1.08% (ss_hot) | throws |
| recovery within 2% after a throw change | at most 2 us | 1.25 us | 1.45 us (ff_hot) | throws |
| VGON back within 2% after a throw change | at most 2 us | 0.75 us | 0.85 us (ff_hot) | throws |
| coarse trip short of the fine trip, 8 mismatch samples, ss_cold and ff_hot | at least 2% | | 3.21% (ss_cold, sample 8) | vneg_sense |
| VGON of the on-gate supply alone, VDD held at 1.98 V | at most 1.84 V | 1.810 V | 1.815 V (ss_hot) | gate_supply |
| the same, 8 mismatch samples at tt and ff_hot | at most 1.84 V | | 1.848 V (ff_hot, sample 8) | gate_supply, missed, listed open |
| lowest VGON over VDD of 1.62, 1.80 and 1.98 V | at least 1.78 V | 1.798 V | 1.779 V (ss_cold) | gate_supply, missed, listed open |
| highest VGON over the same supplies | at most 1.83 V | 1.819 V | 1.819 V (tt) | gate_supply |
| lowest and highest VGON, 8 mismatch samples at tt and ff_hot | 1.78 to 1.83 V | | 1.757 to 1.848 V | gate_supply, missed, listed open |
| highest VGON after supply steps from 1.62 to 1.98 V, 10 ns and 1 us edges | at most 1.84 V | 1.815 V | 1.824 V (ff_hot) | gate_supply_events |
| highest VGON after a 12 pC draw with BOOST | at most 1.84 V | 1.826 V | 1.826 V (tt) | gate_supply_events |
| VGON back within 2% after the 12 pC draw | at most 2 us | 0.66 us | 0.96 us (ss_hot) | gate_supply_events |
| VGON ripple, settled, worst of 1.62, 1.80 and 1.98 V over 30 us | at most 7 mV | 25.2 mV | 54.7 mV (ss_hot) | gate_supply_events, missed, listed open |
| largest line of V(ANT) from 1 to 100 MHz, slow mode, throw 1 connected | at most -90 dBm | -105.12 dBm | -105.12 dBm (tt; -105.43 dBm at ff_hot) | idle, tt and ff_hot |
| supply current of the on-gate supply at 1.80 V | at most 5 uA | 5.72 uA | tt only | gate_supply, missed, listed open |
| on-gate supply start-up from a 1 us supply ramp, to within 1% | at most 5 us | 11.6 us | 20.7 us (ss_hot) | gate_supply_startup, missed, listed open |
| VGON after a 20 us supply dropout with VGON emptied, last 8 us of 37 us | at least 1.78 V | 1.820 V | 1.800 V (ss_hot) | gate_supply_restart |
| on-gate supply restart after that dropout, to within 1% | at most 5 us | 11.9 us | 28.9 us (ss_hot) | gate_supply_restart, missed, listed open |
| phase margin of the clamp loop, VDD held at 1.62, 1.80 and 1.98 V | at least 45 deg | 75.4 deg | 70.6 deg (ff_hot) | gate_supply_loop |
| unity-gain frequency of the clamp loop, the same | at least 0.1 MHz | 0.127 MHz | 0.104 MHz (ss_hot) | gate_supply_loop |

The on-gate supply is regulated by a clocked doubler (doc/notes/gate-supply-doubler.rst). Its mean level over 8 us lies at 1.779 to 1.819 V at every corner and supply, 1 mV under the range row at ss_cold, but over 30 us windows its limit cycle wanders by 25.2 to 54.7 mV peak to peak, and at ss_hot and ff_hot the small doubler cannot carry the load at 1.62 V, so its run timer fires boost events. Its level spreads by about 20 mV of sigma over mismatch, and it draws 5.72 uA at tt and starts in 8.2 to 20.7 us. These rows are listed in signoff/pending after three recorded attempts, and a review of the doubler by hand calculation is recorded in doc/design_review.rst, section 6. The whole-circuit rows hold with it, because the whole-circuit benches start VGON settled (the on-gate supply runs from CLK whatever EN) and the startup bench meets its 25 us with VGON's own start-up inside it. The throws bench starts VGON at 1.84 V, 40 mV high, because the reset state turns the shunt arms on about 5 ns into the run and their gates take about 6 pC from the reservoir (doc/notes/throws-vgon-start.rst); VGON is back within 2% 0.66 to 0.85 us after each throw change. The ripple spur at ANT, read from the FFT of V(ANT) in the idle bench, is -105.12 dBm at tt and -105.43 dBm at ff_hot, within 2.3 dB of the model's VNEG spur at tt (doc/notes/ant-spur-fft.rst).

In the first run of this configuration (commit 56ec00d) the on FETs of the drawn core reached 1.956 V gate to drain at ff_hot, so the clamp of gate_supply was widened to hold the on gates at 1.76 V there (doc/notes/gate-supply.rst). That diode clamp followed process and temperature, up to 1.98 V at -40 C, and it has since been replaced by a bandgap-referenced clamp that holds VGON at 1.80 to 1.81 V at 1.98 V at every process and temperature (doc/notes/gate-supply-cold.rst). The off-arm gate drift at ff_hot sits close to its bound, and that bound only catches a gate that runs away.

The compression bench also reports the share of the ANT swing and the harmonics at 20 dBm, over the last 10 periods of the tone, in the same run. The share is that of each FET of the off series arm of throw 2, FET 1 nearest ANT.

| figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| share of FETs 1 to 4 | 38.6, 23.1, 17.6, 20.6% | 40.0, 22.7, 16.8, 20.4% | 39.7, 22.8, 17.0, 20.5% | 37.1, 23.5, 18.5, 21.0% |
| second harmonic | -47.0 dBc | -43.9 dBc | -44.6 dBc | -50.0 dBc |
| third harmonic | -57.7 dBc | -54.0 dBc | -56.7 dBc | -58.4 dBc |
| slow-mode VNEG | -0.97 V | -0.88 V | -0.88 V | -1.05 V |
| on-gate level (VGON) | 1.804 V | 1.802 V | 1.804 V | 1.809 V |
| net core current into VNEG under RF, one slice's capacity | 0.01, 16.7 uA | 0.03, 16.7 uA | 0.04, 16.6 uA | -0.10, 16.4 uA |

## 2. Drawn core

layout/sw_core.tcl draws sw_core in Magic with the kit's device generators: the four series arms around one ANT star with the same 12 um metal 5 strap, each shunt arm beside its throw's strap, every FET in its own p-well with its tap ring, and each arm's deep n-well with its tie and clamp. The core measures 98,245 um2. The drawn core is shown below.

![sw_core](doc/plots/sw_core.png)

signoff/sw_core.toml (kind analog) judges it alone. In the clean-clone CI run above it passed DRC in KLayout and Magic and LVS, and its loss row (core_loss, ANT to RF1 at 2 GHz with throw 1 on, 50 ohm ports, on Magic's RC extraction) read 0.985 dB at tt and 1.182 dB at ss_hot, against 1.2 dB and against 0.63 and 0.82 dB on the schematic (doc/notes/core-layout.rst).

The whole-circuit benches simulate the drawn core from the project's own extraction (`make extracted`, signoff's `extracted` key). layout/extract_core.tcl extracts the core in Magic once with capacitance alone and once with resistance, and layout/merge_fingers.py writes one device for each FET with its summed fingers, reduces the resistor network of every net that carries RF current exactly onto the FET terminals and ports, and takes the capacitors from the capacitance-only pass. The result holds 40 FETs, 8 well clamps, 432 resistors and 942 capacitors, where the flat extraction holds 2088 MOSFETs. Run by hand on the core_loss deck, it reads 0.003 dB (tt) and 0.008 dB (ss_hot) above signoff's RC extraction. Magic's well overlap capacitance is dropped from it, because sw_wells holds the same junctions as diodes. With both, sparams at ss_hot read 7.07 dB of return loss, against 8.28 dB as built then and 10.83 dB for the schematic with the diodes alone (doc/notes/extracted-core.rst). sw_wells has since taken the drawn well sizes, and the core as built now reads 8.47 dB there (doc/notes/well-swing.rst).

The series width was traded on the extraction at ss_hot: 440, 520 and 600 um per FET gave 1.574, 1.458 and 1.387 dB of loss and 8.60, 8.28 and 7.98 dB of return loss. Most of the added capacitance does not scale with the series width (coupling of the RF nets to the substrate, between drain and source fingers, and to the gates), so no width meets both rows, and 520 um is kept.

## 3. Model

gemthrow/model.py computes loss, isolation and return loss from arm on-resistance, off capacitance and the shunt capacitance on the path, the off stack's voltage share and P0.1dB from each off FET's margin below threshold, the pump's settling and ripple from C_OUT, the flying capacitors, the slice count and a slice's output impedance, and the ripple spur and harmonics at ANT. The command bench `model` measures its parameters at each corner through small decks on the same netlists (the drawn core's extraction, in which it also reads the off arms' inner nets at 1.9 GHz, a pump slice and the divider on its clock) and compares the model's loss with the transistors' in the same run. The model figures of the CI run are listed below.

| model figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| loss at 2 GHz, model and transistors (core) | 1.023, 1.040 dB | 1.204, 1.226 dB | 1.002, 1.025 dB | 1.117, 1.129 dB |
| isolation, model | 32.2 dB | 30.9 dB | 31.9 dB | 32.0 dB |
| return loss, model | 10.05 dB | 9.13 dB | 9.30 dB | 10.79 dB |
| input P0.1dB | 24.4 dBm | 24.0 dBm | 23.8 dBm | 25.0 dBm |
| least off-FET margin at 20 dBm | 0.549 V | 0.478 V | 0.451 V | 0.649 V |
| H2 and H3 at 20 dBm | -40.1, -45.6 dBc | -36.8, -41.6 dBc | -36.8, -41.3 dBc | -42.5, -48.1 dBc |
| ripple spur at ANT from VNEG | -107.4 dBm | -110.1 dBm | -109.6 dBm | -104.4 dBm |
| ripple spur at ANT from VGON | -117.9 dBm | -112.6 dBm | -111.9 dBm | -120.7 dBm |
| VGON level, peak-to-peak ripple and largest line (gate_supply deck) | 1.812 V, 6.5 mV, 1.53 mV at 0.50 MHz | 1.813 V, 4.2 mV, 1.47 mV at 1.0 MHz | 1.807 V, 4.2 mV, 1.27 mV at 1.25 MHz | 1.807 V, 5.6 mV, 1.10 mV at 0.50 MHz |
| coarse level short of the rail level | 7.0% | 6.6% | 6.0% | 7.4% |
| fast wake-up | 2.80 us | 2.68 us | 2.89 us | 1.37 us |
| throw-change recovery | 0.84 us | 0.73 us | 0.71 us | 0.44 us |
| slow-mode ripple | 7.1 mV | 6.6 mV | 6.4 mV | 14.6 mV |

The model now holds the on gates at VGON as its own gate_supply deck reads it, where it held them at VDD before. It takes VGON's spur from the largest line of VGON's spectrum over 4 us of that deck (flat-top window), times the coupling of the four on gates to ANT at that line's frequency, and `spur_dbm` is the larger of the two spurs. The ripple in this deck (4.2 to 6.5 mV over 4 us at the corner's supply) is smaller than the events bench's worst of three supplies over its own window, which sets the ripple row. The model's harmonics read 9 to 12 dB above the compression bench's, so they are an upper bound. The model takes the rail and coarse levels from the comparators' clocked trips, on a short VNEG ramp of vneg_sense alone (doc/notes/model-rail-level.rst). At tt its level of -0.984 V lies within the startup bench's slow-mode ripple of -0.983 to -0.991 V (run startup_tt, schematic rail blocks, with the earlier 15 um coarse tap). Its stack deck reads the off arms inside the drawn core, and its voltage shares agree with the compression bench's within 0.1 point (doc/notes/model-p01db.rst).

## 4. Sequencer

rtl/throw_sequencer.sv is checked by rtl/tb/throw_sequencer_tb.sv against an independent reference model (rtl/tb/throw_sequencer_ref.sv), over directed sequences and 4000 fixed-seed random steps with reset pulses shorter than a clock period while SEL moves and THROW_EN is high. It checks that no two series arms are on together, that every make follows its break by at least DEAD cycles with every series arm off, that shunt is the complement of series, the reset state, the BOOST window, and every output against the model. rtl/tb/throw_sequencer_reset_tb.sv fails on any unknown output bit after reset. flow/run.sh takes the sequencer through the kit's stock OpenROAD flow on sky130hd with CORNERS slow and fast and a 5% derate, and times the routed result at each library corner in its own session (doc/notes/sequencer-flow.rst). The CI figures are in section 1.

## 5. Planted faults

Each planted fault is a patch in tests/faults/ whose first lines say it is a deliberate test bug. signoff applies it to a copy of the project and reruns the row it names. The results below are those of the clean-clone CI run of 008b28f (section 6).

| fault | configuration | result |
|---|---|---|
| single_via_band: the A band of every arm reaches metal 2 through one via1 (layout) | signoff/sw_core.toml | caught by core_loss_2g0, 1.34 to 1.53 dB on the RC extraction at every corner |
| flying_cap_tenth_side: both flying capacitors of cp_slice drawn at a tenth of their side (circuit, moves the model) | signoff/gemthrow.toml | caught by wakeup_fast, 6 us (the bench's ceiling) at every corner; by hand at tt, in an earlier run, the model bench's slice output impedance went from 191 to 8157 kohm (190 kohm without the fault in this run) |
| shifter_body_on_ground: the output pull-downs of every level shifter in the grounded substrate instead of the isolated p-well (circuit) | signoff/gemthrow.toml | caught by wakeup_fast, 5.98 to 6 us at every corner; VNEG holds only -0.58 V in slow mode at tt |
| short_dead_time: the break reloads the dead-time count two cycles short (logic) | signoff/gemthrow.toml | caught by sequencer_bench, 4974 errors |
| well_tie_shorted: every series arm's deep n-well tied to VDD by metal (schematic arm) | signoff/gemthrow.toml | not caught, listed open: return_loss_ant already fails on the drawn core, so signoff judges the fault unable to catch anything; run by hand (sparams at tt, run wts_sp_tt), signoff also finds the drawn core no longer an extraction of the patched arm and simulates no RF row |
| series_half_width: every series FET drawn and netlisted at 260 um instead of 520 um (arm, both views) | signoff/sw_core.toml | caught by core_loss_2g0, 1.53 to 1.87 dB on the RC extraction at every corner |

Three other slips were tried by hand and are not planted faults, because no row caught them: with the earlier diode clamp, a single clamp device in gate_supply raised the slow-mode current at tt to 58.8 uA (limit 60 uA), the level-shifter slip above raised it to 16.3 uA, and series FET 1 without its drain-gate MIM in both views left the largest Vgd at 1.89 V at tt and 1.90 V at ff_hot (compression, extracted core, runs mim_tt and mim_ff_hot).

## 6. Benches

Every bench is a plain ngspice deck or a command in benches/ and flow/, run by `signoff`. The clean-clone run of `.ci/run` on commit c20f22e, with a read-only copy of the shared folder beside the clone so that signoff's lock check ran (and passed), took 2213 s (37 minutes) from the clone to its end on 8 cores, with the machine otherwise idle: the spec check of signoff/gemthrow.toml took 1188 s and its fault checks 694 s. It missed the specification's aim of 30 minutes and kept within its limit of 120. Every figure of section 1's tables reads the same in that run as in the run of 008b28f that section 1 quotes, which took 3776 s without the lock beside it. The earlier whole runs took 3732 s (commit 3a400e9), 2940 s (commit 531ed10) and 2392 s (commit 1151c7d). The table below gives the wall time of each bench's runs in the spec check of the run of c20f22e, from the times of each run's own files, so each figure is close to its CPU time under CI's load. The throws bench takes 17.8% of their sum (1617 of 9067 s; 20.1% in the run of 3a400e9 and 21.1% in the run of 008b28f), against 51% (6899 of about 13,500 s) in the run of 531ed10.

| bench | rows | runs | wall time of all runs | longest run |
|---|---|---|---|---|
| sparams | loss, isolation, return loss, settled rail | 4 | 804 s | 217 s |
| compression | compression, stress, margin, well level, drift, rail under RF | 4 | 2224 s | 576 s |
| wakeup | fast wake-up from three starting levels, against a slow-mode run | 4 | 1416 s | 387 s |
| startup | slow start-up, ripple | 4 | 1436 s | 409 s |
| idle | slow-mode current at tt, FFT of V(ANT) at tt and ff_hot | 2 | 253 s | 133 s |
| throws | function at tt, every corner, 8 mismatch samples at ss_cold; throw-change overshoot and recovery of VNEG and VGON | 12 | 1617 s | 165 s |
| vneg_sense | coarse margin over 8 mismatch samples at ss_cold and ff_hot | 16 | 118 s | 8 s |
| gate_supply | on-gate level over three supplies, over 8 mismatch samples at tt and ff_hot, supply current | 20 | 464 s | 28 s |
| gate_supply_events | ripple over 30 us, supply steps, 12 pC draw | 4 | 338 s | 88 s |
| gate_supply_restart | level and restart time after a 20 us supply dropout | 4 | 127 s | 35 s |
| gate_supply_startup, gate_supply_loop | start-up, loop margin and bandwidth | 8 | 78 s | 20 s |
| model | model agreement, P0.1dB and spur | 4 | 139 s | 38 s |
| sequencer | logic bench and reset test | 1 | 1 s | 1 s |
| flow | sequencer through the stock flow | 1 | 53 s | 53 s |
| all benches | | 88 | 9067 s | |

The throws bench was made shorter without dropping a row: the rail starts at -0.53 VDD with the pump enabled in slow mode, the four throw changes are 2.6 us apart, the tone is read as its 1.9 GHz component over four periods on a fixed grid, and the deck uses KLU at ngspice's default relative tolerance (doc/notes/throws-bench-time.rst). pytest passed 86 tests in that run. The block benches fet_ron, arm_nodes, width_sweep, cp_slice, level_shifter, mode_changes and the throw-charge and VGON-ceiling studies (charge_throw, charge_core, charge_throws, compression_vgon_high) are run by hand with `make bench BENCH=name CORNER=corner`.

## 7. Blocks

Each block is one file. The arms are xschem leaf cells, netlisted at build time, and everything above them is hand-written SPICE. The switch core is also drawn in Magic Tcl.

| block | source | contents |
|---|---|---|
| sw_series_arm | xschem/sw_series_arm.sch | 4 x nfet_01v8, 520 um in 5 um fingers, L 0.15 um, isolated p-wells, 40.8 kohm res_high_po gate and drain-source resistors, diode-connected body devices, 4 x 4 um drain-gate MIM on FET 1, 50.7 kohm deep n-well tie, 5/0.5 um nfet_g5v0d10v5 well clamp from VDD |
| sw_shunt_arm | xschem/sw_shunt_arm.sch | 6 x nfet_01v8 of 80 um, 60.7 kohm gate resistors, 3.5 x 3.5 um drain-gate MIM on FET 1, otherwise as the series arm |
| sw_core | spice/sw_core.spice, layout/sw_core.tcl, layout/extract_core.tcl, layout/merge_fingers.py | 4 series and 4 shunt arms; the Magic script draws them around one ANT star, and the extraction is reduced to one device per FET for the whole-circuit benches |
| sw_wells | spice/sw_wells.spice | p-well to deep n-well and deep n-well to substrate junctions of every arm, with the drawn area and perimeter (tests/test_well_sizes.py holds them to the layout's report) |
| wires | spice/wires.spice | estimated pad-to-core wire loads, outside the drawn core |
| cp_slice | spice/cp_slice.spice | cross-coupled negative pump slice, two 1 pF cap_mim_m3_1 flying capacitors and their drivers |
| cp_clock | spice/cp_clock.spice | CLK buffer, per-slice toggle that freezes a stopped slice in its phase, non-overlapping plate drive; slices 1 to 3 run on COARSE while FAST or BOOST is high |
| vneg_sense | spice/vneg_sense.spice | res_high_po divider from an EN-fed VDD to VNEG (fine trip at VNEG = -0.545 to -0.549 VDD, coarse tap 26 um below the midpoint, 6.3 to 7.5% short), fine and coarse StrongARM comparators with an 8/1 um input pair |
| gate_supply | spice/gate_supply.spice | cross-coupled doubler from CLK (0.13 pF flying plates, 5 V switches, well selectors) gated once each CLK cycle, a 0.5 pF boost doubler run by BOOST, by a start detector and after a long run of pump decisions, 160 pF reservoir in 16 plates of 71 x 71 um, a Kuijk bandgap cell (1 : 24 pnp_05v5) hung from VGON with a 32/8 um preamplifier, followers and a StrongARM comparator, a diode feed from VDD, and a shunt clamp on the error amplifier; the high level of the level shifters' outputs |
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
| EN | in | CMOS | enables the pump; low stops it, and VNEG then returns to VSS through the sense divider's 2.4 Mohm |
| FAST | in | CMOS | 1 lets slices 1 to 3 run on the coarse decision (wake-up), 0 leaves slice 0 alone |
| CTL_S1 to CTL_S4, CTL_H1 to CTL_H4 | in | CMOS | series and shunt arm controls from the sequencer (RST_N, THROW_EN and SEL[1:0] are its inputs) |
| BOOST | in | CMOS | from the sequencer, lets slices 1 to 3 run on the coarse decision after a throw change and runs the on-gate supply's boost doubler |

## 8. Set-up and tests

Two commands build and check everything from a clone:

```
python3 -m pip install -r requirements.txt
make test
```

`make test` netlists the arms, compiles the sequencer, draws the core in Magic and extracts it, runs `signoff run` on signoff/sw_core.toml and then on signoff/gemthrow.toml, and last the pytest cases: the known-answer cases of the S-parameter, spectrum and model code, the plot generator's failure cases, the check of the layout script's strap resistances against the RC extraction, and the check of sw_wells' junction sizes against the layout's report; it ends by printing signoff/pending, whose project rows signoff does not print. The project needs ngspice (with XSPICE and its Icarus co-simulation), xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with the kit's stock OpenROAD-flow-scripts in FLOW_HOME, and `signoff`, the sign-off command installed on the machine. Only a last line of SIGNOFF PASS from `signoff` is a sign-off. signoff/sw_core.toml ends in SIGNOFF PASS, and while rows remain in signoff/pending the verdict of signoff/gemthrow.toml is SIGNOFF OPEN. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest. The SKY130 kit is found through PDK_ROOT. The sparams post also writes one Touchstone file per throw state and corner (build/touchstone/gemthrow_CORNER_throwN.s5p). `make plots RUNS=build/signoff/gemthrow NAME="..."` redraws the datasheet's plots from a finished run with doc/plots/make_plots.py, and `make layout-png` redraws doc/plots/sw_core.png with layout/plot_core.py.

`signoff run signoff/gemthrow.toml --release` was tried in the clone of the CI run of 983b464, after that run, and has not been run again on later commits. With the release bars no pending row may stand, so every open item fails, and its last line was:

```
SIGNOFF FAIL gemthrow (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

## 9. Open items

signoff/pending lists every row that is not met. On the drawn core, loss misses 1.2 dB at ss_hot and ff_hot (1.369 and 1.242 dB) and return loss misses 10 dB at every corner, after three recorded attempts at the series width. The on-gate supply misses its ripple (25.2 to 54.7 mV over 30 us), supply-current, start-up, restart-time and level rows over mismatch, and its lowest level at ss_cold by 1 mV, after three recorded attempts (doc/notes/gate-supply-doubler.rst). The review of the doubler by hand calculation found nine faults: GD-4 (no restart after a supply dropout) is fixed and run, the ripple windows of GD-6 are lengthened, GD-7 (clamp separation at ss_cold) is run and open, and the others are open; each open one is listed in signoff/pending (doc/design_review.rst, section 6). The P0.1dB stretch row reads 23.8 dBm at ss_cold (model). The planted fault well_tie_shorted no longer reaches a simulated circuit. CI's wall time misses the specification's 30-minute aim (section 6). With the widened series arm's charge one of 8 samples at ff_hot recovers in 2.05 us (doc/notes/throw-charge.rst). Design failures met so far, with their causes and fixes, are in doc/notes/, the crossing runs are in doc/notes/crossings.rst, and doc/design_review.rst records the review findings and the runs that cover them.
