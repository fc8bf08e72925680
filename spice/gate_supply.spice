* ------------------------------------------------------------------------------
* gate_supply.spice    On-gate supply: clocked doubler and bandgap clamp
* ------------------------------------------------------------------------------

* A Kuijk bandgap cell hung from VGON is both reference and divider. Its
* error amplifier is also the preamplifier of a clocked comparator, which
* compares the amplifier's output with the amplifier's own mirror node once
* each CLK cycle and lets one small doubler event through while VGON is
* low. The megohm cell nodes thus never see a latch's kickback. The shunt
* on the amplifier's output rests just below conduction while the doubler
* regulates, and takes the excess when VGON rises above the cell's balance.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt gate_supply_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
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
* Sense: bandgap cell and error amplifier
* ------------------------------------------------------------------------------

.subckt gate_supply_sense VDD VGON GATE REF VSS wff=22 lload=2045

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

* Error amplifier
* A resistor tail needs no bias branch and no start-up. It gives 0.9 uA at
* 1.8 V and falls to 0.2 uA at 1.62 V, sf and -40 C.
xrt  VDD  tail VSS sky130_fd_pr__res_high_po w=0.35 l=561

* Low-threshold pair in an n-well at the tail, because the inputs sit at VEB
* (0.54 to 0.78 V). The pair and mirror set most of the spread of VGON, and
* their area is sized for 10.6 mV of sigma (gate-supply-cold.rst).
xm1  mirror sense_b tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm2  GATE   sense_a tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm3  mirror mirror  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xm4  GATE   mirror  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* Feedforward
* VGON has no resistive feed, so its own pole lies near DC. The capacitor
* from VGON gives GATE a proportional share of VGON, which is the clamp
* loop's zero, and gives the comparator each doubler event at once. The
* amplifier alone would pass it only after microseconds.
xcff VGON GATE sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}

* Load to the mirror node
* Sets the amplifier's gain at about 0.5 V of GATE per V of VGON and keeps
* it from winding up while VGON is far from its level. It carries no
* current at the amplifier's balance, so it does not move the level.
xrload GATE mirror VSS sky130_fd_pr__res_high_po w=0.35 l={lload}

* Comparator reference
* The mirror node seen through the same resistance and capacitance as GATE,
* so that the comparator's kickback shifts both of its inputs alike.
xrref  REF  mirror VSS sky130_fd_pr__res_high_po w=0.35 l={lload}
xcref  REF  VSS  sky130_fd_pr__cap_mim_m3_1 w={wff} l={wff}

.ends gate_supply_sense

* ------------------------------------------------------------------------------
* Rail: feed, shunt and reservoir
* ------------------------------------------------------------------------------

.subckt gate_supply_rail VDD VGON GATE VSS

* Diode feed
* Starts VGON and the cell up to about VDD less one threshold, and turns
* off once the doubler lifts VGON above that.
xfeed VDD VDD VGON VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* Shunt
* A tenth of the mirror's W/L, so that at the amplifier's balance, where its
* gate sits at the mirror's level, it takes about 50 nA.
xshunt VGON GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* Reservoir
xcgon1 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon2 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon3 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon4 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon5 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon6 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon7 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon8 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon9 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon10 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon11 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon12 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon13 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon14 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon15 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon16 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends gate_supply_rail

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

* PMOS-input StrongARM latch, as in vneg_sense. It resets while ck is high
* and decides on the falling edge. OUT is high while IN is above REF. Its
* inputs follow the amplifier, whose gain of about 0.5 V/V from VGON passes
* the latch's offset on to VGON doubled. The pair is low-threshold because
* its inputs sit at 0.5 to 0.8 V, which a standard pair at ss, -40 C and
* 1.62 V cannot resolve.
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
* stopped doubler keeps its phase.
.subckt gate_supply_toggle ck ckb en enb q qb vdd vss
xnext qb d en enb vdd vss gate_supply_pass
xhold q d enb en vdd vss gate_supply_pass

* master, open while ck is low
xmin d m1 ckb ck vdd vss gate_supply_pass
xminv m1 m2 vdd vss gate_supply_inv
xmfb m2 m3 vdd vss gate_supply_inv wn=0.42 wp=0.42
xmkeep m3 m1 ck ckb vdd vss gate_supply_pass

* slave, open while ck is high
xsin m2 s1 ck ckb vdd vss gate_supply_pass
xsinv s1 q vdd vss gate_supply_inv
xsfb q s3 vdd vss gate_supply_inv wn=0.42 wp=0.42
xskeep s3 s1 ckb ck vdd vss gate_supply_pass

xqb q qb vdd vss gate_supply_inv
.ends gate_supply_toggle

* Rising-edge D flip-flop
.subckt gate_supply_dff ck ckb d q vdd vss
xmin d m1 ckb ck vdd vss gate_supply_pass
xminv m1 m2 vdd vss gate_supply_inv
xmfb m2 m3 vdd vss gate_supply_inv wn=0.42 wp=0.42
xmkeep m3 m1 ck ckb vdd vss gate_supply_pass
xsin m2 s1 ck ckb vdd vss gate_supply_pass
xsinv s1 q vdd vss gate_supply_inv
xsfb q s3 vdd vss gate_supply_inv wn=0.42 wp=0.42
xskeep s3 s1 ckb ck vdd vss gate_supply_pass
.ends gate_supply_dff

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
* On-gate supply
* ------------------------------------------------------------------------------

.subckt gate_supply CLK BOOST VDD VGON VSS
xsense VDD VGON gate ref VSS gate_supply_sense
xrail  VDD VGON gate VSS gate_supply_rail

* clock buffer
xckin CLK clkn VDD VSS gate_supply_inv
xck   clkn ck VDD VSS gate_supply_inv
xckb  ck ckb VDD VSS gate_supply_inv

* Decision
* PUMP is high while the amplifier's output sits below its mirror node,
* that is while VGON is below the cell's balance.
xcmp ck ref gate pump VDD VSS gate_supply_comparator
xpumpb pump pumpb VDD VSS gate_supply_inv

* Coarse
* Eight decisions to pump in a row mean that VGON is well below its level,
* at start-up or after a throw change, and run the boost doubler too.
xhist1 ck ckb pump  past1 VDD VSS gate_supply_dff
xhist2 ck ckb past1 past2 VDD VSS gate_supply_dff
xhist3 ck ckb past2 past3 VDD VSS gate_supply_dff
xhist4 ck ckb past3 past4 VDD VSS gate_supply_dff
xhist5 ck ckb past4 past5 VDD VSS gate_supply_dff
xhist6 ck ckb past5 past6 VDD VSS gate_supply_dff
xhist7 ck ckb past6 past7 VDD VSS gate_supply_dff
xrun12 past1 past2 run12b VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xrun34 past3 past4 run34b VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xrun56 past5 past6 run56b VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xrun14 run12b run34b run14 VDD VSS gate_supply_nor2
xrun7  past7 past7b VDD VSS gate_supply_inv
xrun57 run56b past7b run57 VDD VSS gate_supply_nor2
xrun   run14 run57 coarseb VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xrunb  coarseb coarse VDD VSS gate_supply_inv

xboostor BOOST coarse boostorb VDD VSS gate_supply_nor2
xboostin boostorb boostor VDD VSS gate_supply_inv
xboostn pump boostor boostenb VDD VSS gate_supply_nand2 wn=0.42 wp=0.42
xboosten boostenb boosten VDD VSS gate_supply_inv

* Small doubler, one event a decision
xtog ck ckb pump pumpb q qb VDD VSS gate_supply_toggle
xph  q qb bota botb pa pb VDD VSS gate_supply_phase
xdbl bota botb pa pb VDD VGON VSS gate_supply_doubler cside=9 wsw=0.5

* Boost doubler, five times the charge, while BOOST or COARSE is high
xtogbst ck ckb boosten boostenb qbst qbbst VDD VSS gate_supply_toggle
xphbst  qbst qbbst botabst botbbst pabst pbbst VDD VSS gate_supply_phase
xdblbst botabst botbbst pabst pbbst VDD VGON VSS gate_supply_doubler cside=20 wsw=2

.ends gate_supply
