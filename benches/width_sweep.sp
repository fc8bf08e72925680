Gemthrow width_sweep: path loss and return loss against series width
* ----------------------------------------------------------------------------
* width_sweep.sp    Path loss and return loss against series width
* ----------------------------------------------------------------------------

.include ../spice/sw_wells.spice
.include ../spice/wires.spice

.param vneg = {-0.6*vdd}

* One copy of the ANT to RF1 path per width, each with its own ports. Throw 1
* is on, the other series arms are off and their shunt arms on. Bodies settle
* at their own operating point.

* ----------------------------------------------------------------------------
* Series width 300 um
* ----------------------------------------------------------------------------

xwire1 ant1 antc1 rf1_1 rf1c1 rf2_1 rf2c1 rf3_1 rf3c1 rf4_1 rf4c1 0 wires
xs1_1 antc1 rf1c1 gon  vdd 0 ws1_1 bs11_1 bs12_1 bs13_1 bs14_1 sw_series_arm wfet=300
xs2_1 antc1 rf2c1 goff vdd 0 ws2_1 bs21_1 bs22_1 bs23_1 bs24_1 sw_series_arm wfet=300
xs3_1 antc1 rf3c1 goff vdd 0 ws3_1 bs31_1 bs32_1 bs33_1 bs34_1 sw_series_arm wfet=300
xs4_1 antc1 rf4c1 goff vdd 0 ws4_1 bs41_1 bs42_1 bs43_1 bs44_1 sw_series_arm wfet=300
xh1_1 rf1c1 0 goff vdd 0 wh1_1 bh11_1 bh12_1 bh13_1 bh14_1 bh15_1 bh16_1 sw_shunt_arm
xh2_1 rf2c1 0 gon  vdd 0 wh2_1 bh21_1 bh22_1 bh23_1 bh24_1 bh25_1 bh26_1 sw_shunt_arm
xh3_1 rf3c1 0 gon  vdd 0 wh3_1 bh31_1 bh32_1 bh33_1 bh34_1 bh35_1 bh36_1 sw_shunt_arm
xh4_1 rf4c1 0 gon  vdd 0 wh4_1 bh41_1 bh42_1 bh43_1 bh44_1 bh45_1 bh46_1 sw_shunt_arm
xwells1 0 ws1_1 bs11_1 bs12_1 bs13_1 bs14_1 ws2_1 bs21_1 bs22_1 bs23_1 bs24_1 ws3_1 bs31_1 bs32_1
+ bs33_1 bs34_1 ws4_1 bs41_1 bs42_1 bs43_1 bs44_1 wh1_1 bh11_1 bh12_1 bh13_1 bh14_1 bh15_1 bh16_1
+ wh2_1 bh21_1 bh22_1 bh23_1 bh24_1 bh25_1 bh26_1 wh3_1 bh31_1 bh32_1 bh33_1 bh34_1 bh35_1 bh36_1
+ wh4_1 bh41_1 bh42_1 bh43_1 bh44_1 bh45_1 bh46_1 sw_wells wseries=300
vsrc1 e1 0 dc 0 ac 1
rant1 e1 ant1 50
rrf1_1 rf1_1 0 50
rrf2_1 rf2_1 0 50
rrf3_1 rf3_1 0 50
rrf4_1 rf4_1 0 50

* ----------------------------------------------------------------------------
* Series width 360 um
* ----------------------------------------------------------------------------

xwire2 ant2 antc2 rf1_2 rf1c2 rf2_2 rf2c2 rf3_2 rf3c2 rf4_2 rf4c2 0 wires
xs1_2 antc2 rf1c2 gon  vdd 0 ws1_2 bs11_2 bs12_2 bs13_2 bs14_2 sw_series_arm wfet=360
xs2_2 antc2 rf2c2 goff vdd 0 ws2_2 bs21_2 bs22_2 bs23_2 bs24_2 sw_series_arm wfet=360
xs3_2 antc2 rf3c2 goff vdd 0 ws3_2 bs31_2 bs32_2 bs33_2 bs34_2 sw_series_arm wfet=360
xs4_2 antc2 rf4c2 goff vdd 0 ws4_2 bs41_2 bs42_2 bs43_2 bs44_2 sw_series_arm wfet=360
xh1_2 rf1c2 0 goff vdd 0 wh1_2 bh11_2 bh12_2 bh13_2 bh14_2 bh15_2 bh16_2 sw_shunt_arm
xh2_2 rf2c2 0 gon  vdd 0 wh2_2 bh21_2 bh22_2 bh23_2 bh24_2 bh25_2 bh26_2 sw_shunt_arm
xh3_2 rf3c2 0 gon  vdd 0 wh3_2 bh31_2 bh32_2 bh33_2 bh34_2 bh35_2 bh36_2 sw_shunt_arm
xh4_2 rf4c2 0 gon  vdd 0 wh4_2 bh41_2 bh42_2 bh43_2 bh44_2 bh45_2 bh46_2 sw_shunt_arm
xwells2 0 ws1_2 bs11_2 bs12_2 bs13_2 bs14_2 ws2_2 bs21_2 bs22_2 bs23_2 bs24_2 ws3_2 bs31_2 bs32_2
+ bs33_2 bs34_2 ws4_2 bs41_2 bs42_2 bs43_2 bs44_2 wh1_2 bh11_2 bh12_2 bh13_2 bh14_2 bh15_2 bh16_2
+ wh2_2 bh21_2 bh22_2 bh23_2 bh24_2 bh25_2 bh26_2 wh3_2 bh31_2 bh32_2 bh33_2 bh34_2 bh35_2 bh36_2
+ wh4_2 bh41_2 bh42_2 bh43_2 bh44_2 bh45_2 bh46_2 sw_wells wseries=360
vsrc2 e2 0 dc 0 ac 1
rant2 e2 ant2 50
rrf1_2 rf1_2 0 50
rrf2_2 rf2_2 0 50
rrf3_2 rf3_2 0 50
rrf4_2 rf4_2 0 50

* ----------------------------------------------------------------------------
* Series width 420 um
* ----------------------------------------------------------------------------

xwire3 ant3 antc3 rf1_3 rf1c3 rf2_3 rf2c3 rf3_3 rf3c3 rf4_3 rf4c3 0 wires
xs1_3 antc3 rf1c3 gon  vdd 0 ws1_3 bs11_3 bs12_3 bs13_3 bs14_3 sw_series_arm wfet=420
xs2_3 antc3 rf2c3 goff vdd 0 ws2_3 bs21_3 bs22_3 bs23_3 bs24_3 sw_series_arm wfet=420
xs3_3 antc3 rf3c3 goff vdd 0 ws3_3 bs31_3 bs32_3 bs33_3 bs34_3 sw_series_arm wfet=420
xs4_3 antc3 rf4c3 goff vdd 0 ws4_3 bs41_3 bs42_3 bs43_3 bs44_3 sw_series_arm wfet=420
xh1_3 rf1c3 0 goff vdd 0 wh1_3 bh11_3 bh12_3 bh13_3 bh14_3 bh15_3 bh16_3 sw_shunt_arm
xh2_3 rf2c3 0 gon  vdd 0 wh2_3 bh21_3 bh22_3 bh23_3 bh24_3 bh25_3 bh26_3 sw_shunt_arm
xh3_3 rf3c3 0 gon  vdd 0 wh3_3 bh31_3 bh32_3 bh33_3 bh34_3 bh35_3 bh36_3 sw_shunt_arm
xh4_3 rf4c3 0 gon  vdd 0 wh4_3 bh41_3 bh42_3 bh43_3 bh44_3 bh45_3 bh46_3 sw_shunt_arm
xwells3 0 ws1_3 bs11_3 bs12_3 bs13_3 bs14_3 ws2_3 bs21_3 bs22_3 bs23_3 bs24_3 ws3_3 bs31_3 bs32_3
+ bs33_3 bs34_3 ws4_3 bs41_3 bs42_3 bs43_3 bs44_3 wh1_3 bh11_3 bh12_3 bh13_3 bh14_3 bh15_3 bh16_3
+ wh2_3 bh21_3 bh22_3 bh23_3 bh24_3 bh25_3 bh26_3 wh3_3 bh31_3 bh32_3 bh33_3 bh34_3 bh35_3 bh36_3
+ wh4_3 bh41_3 bh42_3 bh43_3 bh44_3 bh45_3 bh46_3 sw_wells wseries=420
vsrc3 e3 0 dc 0 ac 1
rant3 e3 ant3 50
rrf1_3 rf1_3 0 50
rrf2_3 rf2_3 0 50
rrf3_3 rf3_3 0 50
rrf4_3 rf4_3 0 50

* ----------------------------------------------------------------------------
* Series width 480 um
* ----------------------------------------------------------------------------

xwire4 ant4 antc4 rf1_4 rf1c4 rf2_4 rf2c4 rf3_4 rf3c4 rf4_4 rf4c4 0 wires
xs1_4 antc4 rf1c4 gon  vdd 0 ws1_4 bs11_4 bs12_4 bs13_4 bs14_4 sw_series_arm wfet=480
xs2_4 antc4 rf2c4 goff vdd 0 ws2_4 bs21_4 bs22_4 bs23_4 bs24_4 sw_series_arm wfet=480
xs3_4 antc4 rf3c4 goff vdd 0 ws3_4 bs31_4 bs32_4 bs33_4 bs34_4 sw_series_arm wfet=480
xs4_4 antc4 rf4c4 goff vdd 0 ws4_4 bs41_4 bs42_4 bs43_4 bs44_4 sw_series_arm wfet=480
xh1_4 rf1c4 0 goff vdd 0 wh1_4 bh11_4 bh12_4 bh13_4 bh14_4 bh15_4 bh16_4 sw_shunt_arm
xh2_4 rf2c4 0 gon  vdd 0 wh2_4 bh21_4 bh22_4 bh23_4 bh24_4 bh25_4 bh26_4 sw_shunt_arm
xh3_4 rf3c4 0 gon  vdd 0 wh3_4 bh31_4 bh32_4 bh33_4 bh34_4 bh35_4 bh36_4 sw_shunt_arm
xh4_4 rf4c4 0 gon  vdd 0 wh4_4 bh41_4 bh42_4 bh43_4 bh44_4 bh45_4 bh46_4 sw_shunt_arm
xwells4 0 ws1_4 bs11_4 bs12_4 bs13_4 bs14_4 ws2_4 bs21_4 bs22_4 bs23_4 bs24_4 ws3_4 bs31_4 bs32_4
+ bs33_4 bs34_4 ws4_4 bs41_4 bs42_4 bs43_4 bs44_4 wh1_4 bh11_4 bh12_4 bh13_4 bh14_4 bh15_4 bh16_4
+ wh2_4 bh21_4 bh22_4 bh23_4 bh24_4 bh25_4 bh26_4 wh3_4 bh31_4 bh32_4 bh33_4 bh34_4 bh35_4 bh36_4
+ wh4_4 bh41_4 bh42_4 bh43_4 bh44_4 bh45_4 bh46_4 sw_wells wseries=480
vsrc4 e4 0 dc 0 ac 1
rant4 e4 ant4 50
rrf1_4 rf1_4 0 50
rrf2_4 rf2_4 0 50
rrf3_4 rf3_4 0 50
rrf4_4 rf4_4 0 50

* ----------------------------------------------------------------------------
* Series width 540 um
* ----------------------------------------------------------------------------

xwire5 ant5 antc5 rf1_5 rf1c5 rf2_5 rf2c5 rf3_5 rf3c5 rf4_5 rf4c5 0 wires
xs1_5 antc5 rf1c5 gon  vdd 0 ws1_5 bs11_5 bs12_5 bs13_5 bs14_5 sw_series_arm wfet=540
xs2_5 antc5 rf2c5 goff vdd 0 ws2_5 bs21_5 bs22_5 bs23_5 bs24_5 sw_series_arm wfet=540
xs3_5 antc5 rf3c5 goff vdd 0 ws3_5 bs31_5 bs32_5 bs33_5 bs34_5 sw_series_arm wfet=540
xs4_5 antc5 rf4c5 goff vdd 0 ws4_5 bs41_5 bs42_5 bs43_5 bs44_5 sw_series_arm wfet=540
xh1_5 rf1c5 0 goff vdd 0 wh1_5 bh11_5 bh12_5 bh13_5 bh14_5 bh15_5 bh16_5 sw_shunt_arm
xh2_5 rf2c5 0 gon  vdd 0 wh2_5 bh21_5 bh22_5 bh23_5 bh24_5 bh25_5 bh26_5 sw_shunt_arm
xh3_5 rf3c5 0 gon  vdd 0 wh3_5 bh31_5 bh32_5 bh33_5 bh34_5 bh35_5 bh36_5 sw_shunt_arm
xh4_5 rf4c5 0 gon  vdd 0 wh4_5 bh41_5 bh42_5 bh43_5 bh44_5 bh45_5 bh46_5 sw_shunt_arm
xwells5 0 ws1_5 bs11_5 bs12_5 bs13_5 bs14_5 ws2_5 bs21_5 bs22_5 bs23_5 bs24_5 ws3_5 bs31_5 bs32_5
+ bs33_5 bs34_5 ws4_5 bs41_5 bs42_5 bs43_5 bs44_5 wh1_5 bh11_5 bh12_5 bh13_5 bh14_5 bh15_5 bh16_5
+ wh2_5 bh21_5 bh22_5 bh23_5 bh24_5 bh25_5 bh26_5 wh3_5 bh31_5 bh32_5 bh33_5 bh34_5 bh35_5 bh36_5
+ wh4_5 bh41_5 bh42_5 bh43_5 bh44_5 bh45_5 bh46_5 sw_wells wseries=540
vsrc5 e5 0 dc 0 ac 1
rant5 e5 ant5 50
rrf1_5 rf1_5 0 50
rrf2_5 rf2_5 0 50
rrf3_5 rf3_5 0 50
rrf4_5 rf4_5 0 50

* ----------------------------------------------------------------------------
* Supplies and gate levels
* ----------------------------------------------------------------------------

vsup vdd  0 {vdd}
von  gon  0 {vdd}
voff goff 0 {vneg}

.control
set num_threads=1


ac lin 26 0.5e9 3e9

* S21 = 2 V(rf1)/E and S11 = 2 V(ant)/E - 1 with E = 1; point 15 is 2.0 GHz
let il = -db(2*v(rf1_1))
let rl = -db(2*v(ant1) - 1)
let il_2g0 = il[15]
let rl_worst = vecmin(rl)
echo "il_2g0_w300_db = $&il_2g0"
echo "rl_worst_w300_db = $&rl_worst"
let il = -db(2*v(rf1_2))
let rl = -db(2*v(ant2) - 1)
let il_2g0 = il[15]
let rl_worst = vecmin(rl)
echo "il_2g0_w360_db = $&il_2g0"
echo "rl_worst_w360_db = $&rl_worst"
let il = -db(2*v(rf1_3))
let rl = -db(2*v(ant3) - 1)
let il_2g0 = il[15]
let rl_worst = vecmin(rl)
echo "il_2g0_w420_db = $&il_2g0"
echo "rl_worst_w420_db = $&rl_worst"
let il = -db(2*v(rf1_4))
let rl = -db(2*v(ant4) - 1)
let il_2g0 = il[15]
let rl_worst = vecmin(rl)
echo "il_2g0_w480_db = $&il_2g0"
echo "rl_worst_w480_db = $&rl_worst"
let il = -db(2*v(rf1_5))
let rl = -db(2*v(ant5) - 1)
let il_2g0 = il[15]
let rl_worst = vecmin(rl)
echo "il_2g0_w540_db = $&il_2g0"
echo "rl_worst_w540_db = $&rl_worst"
.endc

.end
