* ----------------------------------------------------------------------------
* cp_clock.spice    Pump clock buffer and slice phase generators
* ----------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt cp_clock_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends cp_clock_inv

.subckt cp_clock_nand2 a b out vdd vss wn=0.84 wp=0.84
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends cp_clock_nand2

.subckt cp_clock_nand3 a b c out vdd vss
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
.ends cp_clock_nand3

* Transmission gate, on while ng is high and pg is low
.subckt cp_clock_pass a b ng pg vdd vss
xn a ng b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xp a pg b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
.ends cp_clock_pass

* ------------------------------------------------------------------------------
* Toggle flip-flop with enable
* ------------------------------------------------------------------------------

* Rising-edge master-slave latch pair. With en low the flip-flop reloads
* its own state, so a stopped slice keeps its phase.
.subckt cp_clock_toggle ck ckb en enb q qb vdd vss
xnext qb d en enb vdd vss cp_clock_pass
xhold q d enb en vdd vss cp_clock_pass

* master, open while ck is low
xmin d m1 ckb ck vdd vss cp_clock_pass
xminv m1 m2 vdd vss cp_clock_inv
xmfb m2 m3 vdd vss cp_clock_inv wn=0.42 wp=0.42
xmkeep m3 m1 ck ckb vdd vss cp_clock_pass

* slave, open while ck is high
xsin m2 s1 ck ckb vdd vss cp_clock_pass
xsinv s1 q vdd vss cp_clock_inv
xsfb q s3 vdd vss cp_clock_inv wn=0.42 wp=0.42
xskeep s3 s1 ckb ck vdd vss cp_clock_pass

xqb q qb vdd vss cp_clock_inv
.ends cp_clock_toggle

* ------------------------------------------------------------------------------
* Non-overlapping phases
* ------------------------------------------------------------------------------

* Both bottom plates are low during the gap. The falling plate always moves
* first, so neither NMOS switch is on while its own top plate is pushed up,
* and no charge flows back out of VNEG. In the gap the PMOS switch recharges
* the other top plate from VSS instead, which costs supply current, so the
* gap is kept short: gap_side = 1 gives 0.56 ns at tt.
.subckt cp_clock_phase q qb pa pb vdd vss gap_side=1
* long-channel inverter into the delay capacitor, side gap_side in um
xdlyn dly q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xdlyp dly q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xdlyc dly vss sky130_fd_pr__cap_mim_m3_1 w={gap_side} l={gap_side}
xqd dly qd vdd vss cp_clock_inv
xqbd qd qbd vdd vss cp_clock_inv

* PA and PB each drive one bottom-plate inverter of 12 um gate width
xpa q qd pa vdd vss cp_clock_nand2 wn=2 wp=2
xpb qb qbd pb vdd vss cp_clock_nand2 wn=2 wp=2
.ends cp_clock_phase

* ------------------------------------------------------------------------------
* Pump clock
* ------------------------------------------------------------------------------

* Slices toggle on the rising CLK edge. vneg_sense decides on the falling
* edge, so PUMP and COARSE are 50 ns old at every toggle.
.subckt cp_clock CLK EN FAST BOOST PUMP COARSE VDD VSS PA0 PB0 PA1 PB1 PA2 PB2 PA3 PB3 gap_side=1

* clock buffer
xckin CLK clkn VDD VSS cp_clock_inv wn=0.84 wp=1.68
xck clkn ck VDD VSS cp_clock_inv wn=1 wp=2
xckb ck ckb VDD VSS cp_clock_inv wn=1 wp=2

* slice 0 on the fine decision
xen0n EN PUMP en0b VDD VSS cp_clock_nand2
xen0 en0b en0 VDD VSS cp_clock_inv

* slices 1 to 3 on the coarse decision, while FAST or BOOST is high
xfastn FAST fastb VDD VSS cp_clock_inv
xboostn BOOST boostb VDD VSS cp_clock_inv
xfastboost fastb boostb fast_or_boost VDD VSS cp_clock_nand2 wn=0.42 wp=0.84
xen1n EN fast_or_boost COARSE en1b VDD VSS cp_clock_nand3
xen1 en1b en1 VDD VSS cp_clock_inv wn=0.84 wp=1.68

* slice 0
xtog0 ck ckb en0 en0b q0 qb0 VDD VSS cp_clock_toggle
xph0 q0 qb0 PA0 PB0 VDD VSS cp_clock_phase gap_side={gap_side}

* slices 1 to 3
xtog1 ck ckb en1 en1b q1 qb1 VDD VSS cp_clock_toggle
xph1 q1 qb1 PA1 PB1 VDD VSS cp_clock_phase gap_side={gap_side}
xtog2 ck ckb en1 en1b q2 qb2 VDD VSS cp_clock_toggle
xph2 q2 qb2 PA2 PB2 VDD VSS cp_clock_phase gap_side={gap_side}
xtog3 ck ckb en1 en1b q3 qb3 VDD VSS cp_clock_toggle
xph3 q3 qb3 PA3 PB3 VDD VSS cp_clock_phase gap_side={gap_side}

.ends cp_clock
