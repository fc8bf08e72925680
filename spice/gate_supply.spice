* ------------------------------------------------------------------------------
* gate_supply.spice    On-gate supply: clocked doubler and bandgap clamp
* ------------------------------------------------------------------------------

* A Kuijk bandgap cell hung from VGON is both reference and divider. A
* static preamplifier on its sense nodes feeds a clocked comparator, which
* lets one small doubler event through each CLK cycle while VGON is low. The
* cell's error amplifier drives only the shunt clamp, whose level lies a
* little above the doubler's, so the shunt rests just below conduction
* while the doubler regulates.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt gate_supply_inv in out vdd vss wn=0.42 wp=0.84 len=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={len} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={len} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends gate_supply_inv

.subckt gate_supply_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends gate_supply_nand2

.subckt gate_supply_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
.ends gate_supply_nor2

* Transmission gate, on while ng is high and pg is low
.subckt gate_supply_pass a b ng pg vdd vss
xn a ng b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xp a pg b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends gate_supply_pass

* ------------------------------------------------------------------------------
* Sense: bandgap cell, preamplifier and error amplifier
* ------------------------------------------------------------------------------

.subckt gate_supply_sense VDD VGON GATE OUTA OUTB VSS wff=22 lpre=2150 wm4=36.5 wout=5 lfol=6000

* Bandgap cell
* VGON balances at VEB (1 + R_A/R_D) + (R_A/R_1) VT ln 24. The branches take
* 1.1 uA from VGON, which the doubler supplies. R_D sets the 1.5 times scale
* and R_1 the temperature slope.
xra  VGON     sense_a  VSS sky130_fd_pr__res_high_po w=0.35 l=2138
xrb  VGON     sense_b  VSS sky130_fd_pr__res_high_po w=0.35 l=2138
xrda sense_a  VSS      VSS sky130_fd_pr__res_high_po w=0.35 l=4690
xrdb sense_b  VSS      VSS sky130_fd_pr__res_high_po w=0.35 l=4690
xr1  sense_b  emitter  VSS sky130_fd_pr__res_high_po w=0.35 l=208.7

* One unit against 24, a 5 x 5 common-centroid array. An offset at the
* amplifier reaches VGON multiplied by about R_A/R_1, which ln 24 brings
* to 10 from the 16 of one against eight.
xq1  VSS VSS sense_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_01 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* The long cell resistors delay sense_b by their own capacitance above
* 100 kHz, which left 37 degrees of margin at 1.98 V. 130 fF across R_B
* restores sense_b's share of VGON at high frequency.
xcb  VGON sense_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Preamplifier
* A resistor-loaded copy of the error amplifier's pair, so the comparator's
* offset reaches the cell divided by the pair's gain. The tail is fed from
* VGON, because from VDD the outputs followed VDD and the pair went into
* triode at 1.98 V. The 1% longer OUTB load centres the doubler's level.
xrpt VGON ptail VSS sky130_fd_pr__res_high_po w=0.35 l=1670
xp1  preoutb sense_b ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xp2  preouta sense_a ptail ptail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xrla preouta VSS VSS sky130_fd_pr__res_high_po w=0.35 l={lpre}
xrlb preoutb VSS VSS sky130_fd_pr__res_high_po w=0.35 l={1.01*lpre}

* Followers
* The comparator's kickback left a residue on the megohm loads that acted
* as hysteresis at VGON. The followers' sources take the kick at a much
* lower impedance.
xrfa VDD  OUTA VSS sky130_fd_pr__res_high_po w=0.35 l={lfol}
xrfb VDD  OUTB VSS sky130_fd_pr__res_high_po w=0.35 l={lfol}
xfa  VSS  preouta OUTA OUTA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xfb  VSS  preoutb OUTB OUTB sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcoa OUTA VSS sky130_fd_pr__cap_mim_m3_1 w={wout} l={wout}
xcob OUTB VSS sky130_fd_pr__cap_mim_m3_1 w={wout} l={wout}

* Error amplifier
* The mirror sits on a diode of 72 times the shunt's W/L that carries the
* tail. While VGON is below the clamp's level GATE rests just above that
* node, so the shunt leaks a small part of the tail. The wider output device
* lifts the clamp's level above the doubler's. The mirror and foot are
* low-threshold to leave the pair headroom.
xrt  VDD  tail VSS sky130_fd_pr__res_high_po w=0.35 l=2400
xm1  mirror sense_b tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm2  GATE   sense_a tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm3  mirror mirror  foot VSS  sky130_fd_pr__nfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm4  GATE   mirror  foot VSS  sky130_fd_pr__nfet_01v8_lvt w={wm4} l=4 ad={0.29*wm4} as={0.29*wm4} pd={2*(wm4+0.29)} ps={2*(wm4+0.29)} nrd={0.29/wm4} nrs={0.29/wm4}
xfoot foot  foot    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=90 l=0.25 ad=26.1 as=26.1 pd=180.58 ps=180.58 nrd=0.0032 nrs=0.0032

* Feedforward
* VGON has no resistive feed, so its own pole lies near DC. The capacitor
* from VGON gives the shunt gate a proportional share of VGON, which is the
* clamp loop's zero.
xcff VGON GATE sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}

.ends gate_supply_sense

* ------------------------------------------------------------------------------
* Rail: feed, shunt and reservoir
* ------------------------------------------------------------------------------

.subckt gate_supply_rail VDD VGON GATE VSS wres=71

* Diode feed
* Starts VGON and the cell up to about VDD less one threshold, and turns
* off once the doubler lifts VGON above that.
xfeed VDD VDD VGON VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Shunt
* Strong enough to sink the whole boost doubler with its gate near 1 V. Its
* leak in regulation follows GATE's rest above the foot exponentially, so
* its W/L is a small fraction of the foot diode's.
xshunt VGON GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116

* Reservoir
* About 160 pF, twice the first cut's, to halve the step of each event
* and the droop between them
xcgon1 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon2 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon3 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon4 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon5 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon6 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon7 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon8 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon9 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon10 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon11 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon12 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon13 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon14 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon15 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}
xcgon16 VGON VSS sky130_fd_pr__cap_mim_m3_1 w={wres} l={wres}

.ends gate_supply_rail

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* PMOS-input StrongARM latch, as in vneg_sense. It resets while ck is high
* and decides on the falling edge. OUT is high while IN is above REF. Its
* inputs sit near 0.9 V, the followers' level, which leaves a standard pair
* little overdrive at 1.62 V and -40 C, so the pair is low-threshold.
.subckt gate_supply_comparator ck IN REF OUT VDD VSS win=2 lin=1
xtail tail ck VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xinm xdn IN  tail tail sky130_fd_pr__pfet_01v8_lvt w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} nrd={0.29/win} nrs={0.29/win}
xinp xup REF tail tail sky130_fd_pr__pfet_01v8_lvt w={win} l={lin} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)} nrd={0.29/win} nrs={0.29/win}

* regeneration
xlpdn dn up xdn VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xlpup up dn xup VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xlndn dn up VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xlnup up dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* reset
xrsxdn xdn ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrsxup xup ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrsdn dn ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrsup up ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* output latch, holds while both outputs rest low in reset
xset dn qb q VDD VSS gate_supply_nor2
xclr up q qb VDD VSS gate_supply_nor2
xout q qn VDD VSS gate_supply_inv
xdrv qn OUT VDD VSS gate_supply_inv
.ends gate_supply_comparator

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

* Rising-edge toggle flip-flop. With en low it reloads its own state, so a
* stopped doubler keeps its phase. The keepers are long, because with
* minimum keepers the slave's old state wrote back into the master through
* the clock skew and the toggle missed edges at 1.98 V.
.subckt gate_supply_toggle ck ckb en enb q qb vdd vss
xnext qb d en enb vdd vss gate_supply_pass
xhold q d enb en vdd vss gate_supply_pass

* master, open while ck is low
xmin d m1 ckb ck vdd vss gate_supply_pass
xminv m1 m2 vdd vss gate_supply_inv
xmfb m2 m3 vdd vss gate_supply_inv wn=0.42 wp=0.42 len=1
xmkeep m3 m1 ck ckb vdd vss gate_supply_pass

* slave, open while ck is high
xsin m2 s1 ck ckb vdd vss gate_supply_pass
xsinv s1 q vdd vss gate_supply_inv
xsfb q s3 vdd vss gate_supply_inv wn=0.42 wp=0.42 len=1
xskeep s3 s1 ckb ck vdd vss gate_supply_pass

xqb q qb vdd vss gate_supply_inv
.ends gate_supply_toggle

* Both bottom plates are low during the gap, so the falling plate moves
* first and neither output switch is on while its top plate falls below
* VGON.
.subckt gate_supply_phase q qb bota botb pa pb vdd vss
xdlyn dly q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xdlyp dly q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdlyc dly vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xqd dly qd vdd vss gate_supply_inv
xqbd qd qbd vdd vss gate_supply_inv
xpa q qd pa vdd vss gate_supply_nand2 wn=0.42 wp=0.42
xpb qb qbd pb vdd vss gate_supply_nand2 wn=0.42 wp=0.42
xbota pa bota vdd vss gate_supply_inv
xbotb pb botb vdd vss gate_supply_inv
.ends gate_supply_phase

* ------------------------------------------------------------------------------
* Doubler
* ------------------------------------------------------------------------------

* Two flying capacitors in antiphase. The top plates swing between VDD and
* 2 VDD, so the switches and well selectors are 5 V devices. VGON sits well
* below 2 VDD, so a top plate that has dumped into VGON is too low to drive
* the other side's charging switch, as it would in a plain cross-coupled
* doubler. An unloaded pair of small capacitors therefore makes the charging
* switches' gates, and the output switches take their gates from the phase
* logic. Each output PMOS sits in its own n-well, held at the higher of its
* top plate and VGON.
.subckt gate_supply_doubler BOTA BOTB GATEA GATEB VDD VGON VSS cside=7 wsw=0.5
xcfa topa BOTA sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
xcfb topb BOTB sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* gate boost, cross-coupled and unloaded, so it reaches 2 VDD
xcba boosta BOTA sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbb boostb BOTB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xnba VDD boostb boosta VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xnbb VDD boosta boostb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* charging switches from VDD
xna VDD boostb topa VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw}
xnb VDD boosta topb VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw}

* output switches to VGON, on while their bottom plate is high
xpa VGON GATEA topa wella sky130_fd_pr__pfet_g5v0d10v5 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw}
xpb VGON GATEB topb wellb sky130_fd_pr__pfet_g5v0d10v5 w={wsw} l=0.5 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} nrd={0.29/wsw} nrs={0.29/wsw}

* well selectors
xwat wella VGON topa wella sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xwao wella topa VGON wella sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xwbt wellb VGON topb wellb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xwbo wellb topb VGON wellb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends gate_supply_doubler

* ------------------------------------------------------------------------------
* Start-up and run detectors
* ------------------------------------------------------------------------------

* START is high while VGON is below about two thresholds, where the cell's
* answer is not yet defined. The diode's sink is on only while START is
* high, so once released sdx rises to near VGON, which gives hysteresis and
* no static current. The sink is long so that the diode can carry it from
* about 1.3 V. A short sink held START high at 1.70 V.
.subckt gate_supply_start VGON START STARTB VDD VSS
xsda VGON VGON sdx VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsdk1 sdx  START sink VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsdk2 sink START VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Holds sdx against the inverter's coupling as VDD ramps, which otherwise
* lifted sdx above VGON and released START at once
xsdc sdx VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Drains sdx into VDD during a supply dropout, where the cap would hold it
* near 1 V and keep START low on re-power. Low threshold to leave sdx under
* the inverter's nfet threshold, minimum width for the cap's 80 fC or so, and
* 1 um long to keep its leak from VDD small in regulation. It is reverse
* biased as VDD ramps, so it cannot lift sdx.
xsdr sdx sdx VDD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsdn START sdx VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xsdp START sdx VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xstb START STARTB VDD VSS gate_supply_inv
.ends gate_supply_start

* RUN rises after a long run of pump decisions (an RC of about 5 us to half
* VDD) and falls at the first skip. Sixteen decisions fired it in
* regulation at ff_hot.
.subckt gate_supply_run PUMP PUMPB RUN VDD VSS wtimer=16
xrr  PUMP timer VSS sky130_fd_pr__res_high_po w=0.35 l=9000
xrc  timer VSS sky130_fd_pr__cap_mim_m3_1 w={wtimer} l={wtimer}
xrst timer PUMPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrn  runb timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrp  runb timer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xrb  runb RUN VDD VSS gate_supply_inv
.ends gate_supply_run

* ------------------------------------------------------------------------------
* On-gate supply
* ------------------------------------------------------------------------------

.subckt gate_supply CLK BOOST VDD VGON VSS win=1 lin=1 wout=5 wtimer=16 wres=71
xsense VDD VGON gate outa outb VSS gate_supply_sense wout={wout}
xrail  VDD VGON gate VSS gate_supply_rail wres={wres}

* clock buffer
xckin CLK clkn VDD VSS gate_supply_inv
xck   clkn ck VDD VSS gate_supply_inv
xckb  ck ckb VDD VSS gate_supply_inv

* Decision
* PUMP is high while the preamplifier's OUTB is above OUTA, that is while
* VGON is below the cell's balance. START forces it.
xcmp   ck outb outa pump VDD VSS gate_supply_comparator win={win} lin={lin}
xpumpb pump pumpb VDD VSS gate_supply_inv
xstart VGON start startb VDD VSS gate_supply_start
xforce pumpb startb moreup VDD VSS gate_supply_nand2 wn=0.42 wp=0.42

* Below the cell's defined region the amplifier may read VGON as high, so
* START holds the shunt off.
xclampoff gate start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xmoreb moreup moreupb VDD VSS gate_supply_inv

* Boost
* With BOOST, after a long run of pump decisions, or at start-up
xrun     pump pumpb run VDD VSS gate_supply_run wtimer={wtimer}
xboostor BOOST run boostorb VDD VSS gate_supply_nor2
xbooststart boostorb startb boostor VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xboostn  moreup boostor boostenb VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xboosten boostenb boosten VDD VSS gate_supply_inv

* Small doubler, one event a decision
xtog ck ckb moreup moreupb q qb VDD VSS gate_supply_toggle
xph  q qb bota botb pa pb VDD VSS gate_supply_phase
xdbl bota botb pa pb VDD VGON VSS gate_supply_doubler cside=8.2 wsw=0.5

* Boost doubler, about 0.5 pF a side
xtogbst ck ckb boosten boostenb qbst qbbst VDD VSS gate_supply_toggle
xphbst  qbst qbbst botabst botbbst pabst pbbst VDD VSS gate_supply_phase
xdblbst botabst botbbst pabst pbbst VDD VGON VSS gate_supply_doubler cside=16 wsw=2

.ends gate_supply
