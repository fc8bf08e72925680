Gemthrow core_loss: insertion loss of the switch core alone
* ----------------------------------------------------------------------------
* core_loss.sp    Insertion loss of the switch core, throw 1 on
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

* sw_wells is left out. Magic's extraction already holds the p-well to deep
* n-well and deep n-well to substrate junctions as linear overlap capacitance,
* and the diodes would count them twice.

xcore ant rf1 rf2 rf3 rf4 gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd 0 ws1 bs1_1 bs1_2 bs1_3 bs1_4 ws2
+ bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3 bs4_4 wh1 bh1_1 bh1_2
+ bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1 bh3_2 bh3_3 bh3_4
+ bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_core

* 50 ohm ports, ANT driven with a 1 V EMF
vpant  eant  0 dc 0 ac 1
rpant  eant  ant  50
rprf1  rf1   0    50
rprf2  rf2   0    50
rprf3  rf3   0    50
rprf4  rf4   0    50

* ----------------------------------------------------------------------------
* Bias, throw 1 on
* ----------------------------------------------------------------------------

* Off gates at the regulated rail. Bodies sit where the whole-circuit
* transient of the sparams bench leaves them, held through 1 Gohm.
.param vneg     = {-0.545*vdd}
.param body_on  = -0.1
.param body_off = {vneg + 0.5}

vvdd  vdd  0 {vdd}
vvneg vneg 0 {vneg}
rgs1 gs1 vdd  10meg
rgs2 gs2 vneg 10meg
rgs3 gs3 vneg 10meg
rgs4 gs4 vneg 10meg
rgh1 gh1 vneg 10meg
rgh2 gh2 vdd  10meg
rgh3 gh3 vdd  10meg
rgh4 gh4 vdd  10meg

vbon  bon  0 {body_on}
vboff boff 0 {body_off}
rbs1_1 bs1_1 bon  1g
rbs1_2 bs1_2 bon  1g
rbs1_3 bs1_3 bon  1g
rbs1_4 bs1_4 bon  1g
rbs2_1 bs2_1 boff 1g
rbs2_2 bs2_2 boff 1g
rbs2_3 bs2_3 boff 1g
rbs2_4 bs2_4 boff 1g
rbs3_1 bs3_1 boff 1g
rbs3_2 bs3_2 boff 1g
rbs3_3 bs3_3 boff 1g
rbs3_4 bs3_4 boff 1g
rbs4_1 bs4_1 boff 1g
rbs4_2 bs4_2 boff 1g
rbs4_3 bs4_3 boff 1g
rbs4_4 bs4_4 boff 1g
rbh1_1 bh1_1 boff 1g
rbh1_2 bh1_2 boff 1g
rbh1_3 bh1_3 boff 1g
rbh1_4 bh1_4 boff 1g
rbh1_5 bh1_5 boff 1g
rbh1_6 bh1_6 boff 1g
rbh2_1 bh2_1 bon  1g
rbh2_2 bh2_2 bon  1g
rbh2_3 bh2_3 bon  1g
rbh2_4 bh2_4 bon  1g
rbh2_5 bh2_5 bon  1g
rbh2_6 bh2_6 bon  1g
rbh3_1 bh3_1 bon  1g
rbh3_2 bh3_2 bon  1g
rbh3_3 bh3_3 bon  1g
rbh3_4 bh3_4 bon  1g
rbh3_5 bh3_5 bon  1g
rbh3_6 bh3_6 bon  1g
rbh4_1 bh4_1 bon  1g
rbh4_2 bh4_2 bon  1g
rbh4_3 bh4_3 bon  1g
rbh4_4 bh4_4 bon  1g
rbh4_5 bh4_5 bon  1g
rbh4_6 bh4_6 bon  1g

.control
set num_threads=1
save v(ant) v(rf1) v(rf2)
op
ac lin 3 1.9e9 2.1e9
* Point 1 is 2.0 GHz; S21 = 2 V(rf1) for a 1 V EMF behind 50 ohm
let il = -db(2*v(rf1))
let iso = -db(2*v(rf2))
let s11 = (2*v(ant) - 1)
let rl = -db(s11)
let il_2g0 = il[1]
let iso_2g0 = iso[1]
let rl_2g0 = rl[1]
let yin = (1 - s11)/(50*(1 + s11))
let cin = imag(yin)[1]/(2*pi*2e9)*1e15
echo "il_2g0_db = $&il_2g0"
echo "iso_2g0_db = $&iso_2g0"
echo "rl_ant_2g0_db = $&rl_2g0"
echo "cin_ant_ff = $&cin"
.endc

.end
