* ----------------------------------------------------------------------------
* vneg_sense.spice    VNEG divider and clocked comparator
* ----------------------------------------------------------------------------

.subckt vneg_sense_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp}
.ends vneg_sense_inv

.subckt vneg_sense_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302
.ends vneg_sense_nor2

* ------------------------------------------------------------------------------
* Clocked comparator
* ------------------------------------------------------------------------------

* PMOS-input StrongARM latch, since its input sits at VSS. It resets while
* ck is high and decides on the falling edge. OUT is high while IN is above
* VSS and holds until the next decision.
.subckt vneg_sense_comparator ck IN OUT VDD VSS
* The tail is as wide as the pair, so a decision at ss_cold still resolves
* within about 10 ns of the edge against the larger latch nodes.
xtail tail ck VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

* input pair of 8 um2 each for offset
xinm xdn IN  tail VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xinp xup VSS tail VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625

* Regeneration at 0.5 um length. The pair has little gain before the latch
* fires, so these devices' own offset reaches the input almost unreduced.
* The PMOS set most of the offset that is left. At 8 um width they halve it,
* but their larger kick puts the ff_hot trip 0.6% deeper.
xlpdn dn up xdn VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlpup up dn xup VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xlndn dn up VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xlnup up dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* Reset at 0.5 um length. The two sides are released at slightly different
* times when these devices' thresholds differ, which acts as an input offset.
xrsxdn xdn ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrsxup xup ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrsdn dn ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xrsup up ck VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* output latch; both outputs rest low during reset, so the NOR latch holds
xset dn qb q VDD VSS vneg_sense_nor2
xclr up q qb VDD VSS vneg_sense_nor2
xout q qn VDD VSS vneg_sense_inv
xdrv qn OUT VDD VSS vneg_sense_inv wn=0.84 wp=1.68
.ends vneg_sense_comparator

.subckt vneg_sense CLK EN VNEG PUMP COARSE VDD VSS

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

* The divider is fed from EN, so that a disabled rail is pulled to VSS and
* not towards VDD, where it would turn every off arm on.
xenin EN enb VDD VSS vneg_sense_inv
xentop enb top VDD VSS vneg_sense_inv wn=0.42 wp=1

* Five 300 kohm units above the midpoint and 855 um of the same strip below
* it set the fine trip at VNEG = -0.545 to -0.549 VDD (-0.88 V at 1.62 V,
* -1.09 V at 1.98 V). The strip alone would put the midpoint at VSS at
* -0.53 VDD, and the comparators' kickback moves the trip 1.2% of VDD at the
* midpoint deeper. The ratio sits under 0.6 so that an off FET stays within
* 1.95 V at 20 dBm and 1.98 V, and the 1.62 V corners keep about 0.4 V below
* threshold. The coarse tap sits 26 um below the midpoint, where the coarse
* decision stops 6.3% (ss_cold) to 7.5% (ff_hot) short of the fine one, so
* that the two comparators' offsets over mismatch still leave it 2% short.
xrtop1 top top1 VSS sky130_fd_pr__res_high_po w=0.35 l=323
xrtop2 top1 top2 VSS sky130_fd_pr__res_high_po w=0.35 l=323
xrtop3 top2 top3 VSS sky130_fd_pr__res_high_po w=0.35 l=323
xrtop4 top3 top4 VSS sky130_fd_pr__res_high_po w=0.35 l=323
xrtop5 top4 mid VSS sky130_fd_pr__res_high_po w=0.35 l=323
xrtap  mid tap VSS sky130_fd_pr__res_high_po w=0.35 l=26
xrbot1 tap bot1 VSS sky130_fd_pr__res_high_po w=0.35 l=243
xrbot2 bot1 bot2 VSS sky130_fd_pr__res_high_po w=0.35 l=293
xrbot3 bot2 VNEG VSS sky130_fd_pr__res_high_po w=0.35 l=293

* Speed-up capacitors in the inverse ratio of the resistors. The 1.1 pF on the
* two taps absorbs most of the comparators' kickback, which would otherwise
* move a 560 kohm node by a few hundred mV. The tap resistor
* is short, so the two taps move together on the pump's time scale.
xctop1 mid top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xctop2 mid top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xctop3 mid top sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcbot1 mid VNEG sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcbot2 mid VNEG sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcbot3 tap VNEG sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcbot4 tap VNEG sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcbot5 tap VNEG sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

xckin CLK clkn VDD VSS vneg_sense_inv
xck clkn ck VDD VSS vneg_sense_inv wn=0.84 wp=1.68

* ------------------------------------------------------------------------------
* Decisions
* ------------------------------------------------------------------------------

* Fine decision runs slice 0, coarse decision slices 1 to 3
xfine   ck mid PUMP   VDD VSS vneg_sense_comparator
xcoarse ck tap COARSE VDD VSS vneg_sense_comparator

.ends vneg_sense
