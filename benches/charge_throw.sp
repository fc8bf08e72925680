Gemthrow throw-change charge: VNEG and VGON charge of two throws at 520 and 730 um
* ------------------------------------------------------------------------------
* charge_throw.sp    Rail charge of one throw change
* ------------------------------------------------------------------------------

.include ../spice/sw_wells.spice
.include ../spice/neg_level_shifter.spice

* ------------------------------------------------------------------------------
* Levels and timing
* ------------------------------------------------------------------------------

* The rails are held by ideal sources at the slow-mode level (0.545 VDD, the
* divider ratio) and at the on-gate level that the widened arm is planned
* with. The third copy runs the present arm at the present on-gate level,
* which follows VDD less the feed drop and is clamped near 1.80 V.
.param vneg_level  = {-0.545*vdd}
.param vgon_level  = 1.80
.param vgon_now    = {min(vdd - 0.013, 1.803)}
.param w_base      = 520
.param w_wide      = 730

* Break (series arm 1 off, shunt arm 1 on), then the make three CLK cycles
* later (shunt arm 2 off, series arm 2 on), as the sequencer changes from
* throw 1 to throw 2. Each copy holds two throws with their level shifters.
.param t_break = 200n
.param t_make  = 500n
.param t_end   = 1.4u
.param t_rest  = 100n

.csparam t_break    = {t_break}
.csparam t_make     = {t_make}
.csparam t_end      = {t_end}
.csparam t_rest     = {t_rest}
.csparam vgon_level = {vgon_level}
.csparam vneg_level = {vneg_level}

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vdd    vdd  0  {vdd}
vss    vss  0  0

vs1    s1_src 0 pwl(0 {vdd} {t_break} {vdd} {t_break+1n} 0)
rs1    s1_src ctl_s1 1k
vh1    h1_src 0 pwl(0 0 {t_break} 0 {t_break+1n} {vdd})
rh1    h1_src ctl_h1 1k
vs2    s2_src 0 pwl(0 0 {t_make} 0 {t_make+1n} {vdd})
rs2    s2_src ctl_s2 1k
vh2    h2_src 0 pwl(0 {vdd} {t_make} {vdd} {t_make+1n} 0)
rh2    h2_src ctl_h2 1k

* ------------------------------------------------------------------------------
* Present arm, planned on-gate level
* ------------------------------------------------------------------------------

vneg1  vneg1 0 {vneg_level}
vgon1  vgon1 0 {vgon_level}
xlss1_1 ctl_s1 gs1_1 gsb1_1 vdd vgon1 vneg1 vss neg_level_shifter
xlsh1_1 ctl_h1 gh1_1 ghb1_1 vdd vgon1 vneg1 vss neg_level_shifter
xlss2_1 ctl_s2 gs2_1 gsb2_1 vdd vgon1 vneg1 vss neg_level_shifter
xlsh2_1 ctl_h2 gh2_1 ghb2_1 vdd vgon1 vneg1 vss neg_level_shifter
xs1_1  ant_1 rf1_1 gs1_1 vdd vss ws1_1 bs11_1 bs12_1 bs13_1 bs14_1 sw_series_arm wfet={w_base}
xs2_1  ant_1 rf2_1 gs2_1 vdd vss ws2_1 bs21_1 bs22_1 bs23_1 bs24_1 sw_series_arm wfet={w_base}
xh1_1  rf1_1 vss gh1_1 vdd vss wh1_1 bh11_1 bh12_1 bh13_1 bh14_1 bh15_1 bh16_1 sw_shunt_arm
xh2_1  rf2_1 vss gh2_1 vdd vss wh2_1 bh21_1 bh22_1 bh23_1 bh24_1 bh25_1 bh26_1 sw_shunt_arm
xw1    vss ws1_1 bs11_1 bs12_1 bs13_1 bs14_1 ws2_1 bs21_1 bs22_1 bs23_1 bs24_1
+       vdd 0 0 0 0  vdd 0 0 0 0
+       wh1_1 bh11_1 bh12_1 bh13_1 bh14_1 bh15_1 bh16_1
+       wh2_1 bh21_1 bh22_1 bh23_1 bh24_1 bh25_1 bh26_1
+       vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells wseries={w_base}
rant1  ant_1 vss 50
rrf1_1  rf1_1 vss 50
rrf2_1  rf2_1 vss 50

* ------------------------------------------------------------------------------
* Widened arm, planned on-gate level
* ------------------------------------------------------------------------------

vneg2  vneg2 0 {vneg_level}
vgon2  vgon2 0 {vgon_level}
xlss1_2 ctl_s1 gs1_2 gsb1_2 vdd vgon2 vneg2 vss neg_level_shifter
xlsh1_2 ctl_h1 gh1_2 ghb1_2 vdd vgon2 vneg2 vss neg_level_shifter
xlss2_2 ctl_s2 gs2_2 gsb2_2 vdd vgon2 vneg2 vss neg_level_shifter
xlsh2_2 ctl_h2 gh2_2 ghb2_2 vdd vgon2 vneg2 vss neg_level_shifter
xs1_2  ant_2 rf1_2 gs1_2 vdd vss ws1_2 bs11_2 bs12_2 bs13_2 bs14_2 sw_series_arm wfet={w_wide}
xs2_2  ant_2 rf2_2 gs2_2 vdd vss ws2_2 bs21_2 bs22_2 bs23_2 bs24_2 sw_series_arm wfet={w_wide}
xh1_2  rf1_2 vss gh1_2 vdd vss wh1_2 bh11_2 bh12_2 bh13_2 bh14_2 bh15_2 bh16_2 sw_shunt_arm
xh2_2  rf2_2 vss gh2_2 vdd vss wh2_2 bh21_2 bh22_2 bh23_2 bh24_2 bh25_2 bh26_2 sw_shunt_arm
xw2    vss ws1_2 bs11_2 bs12_2 bs13_2 bs14_2 ws2_2 bs21_2 bs22_2 bs23_2 bs24_2
+       vdd 0 0 0 0  vdd 0 0 0 0
+       wh1_2 bh11_2 bh12_2 bh13_2 bh14_2 bh15_2 bh16_2
+       wh2_2 bh21_2 bh22_2 bh23_2 bh24_2 bh25_2 bh26_2
+       vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells wseries={w_wide}
rant2  ant_2 vss 50
rrf1_2  rf1_2 vss 50
rrf2_2  rf2_2 vss 50

* ------------------------------------------------------------------------------
* Present arm, present on-gate level
* ------------------------------------------------------------------------------

vneg3  vneg3 0 {vneg_level}
vgon3  vgon3 0 {vgon_now}
xlss1_3 ctl_s1 gs1_3 gsb1_3 vdd vgon3 vneg3 vss neg_level_shifter
xlsh1_3 ctl_h1 gh1_3 ghb1_3 vdd vgon3 vneg3 vss neg_level_shifter
xlss2_3 ctl_s2 gs2_3 gsb2_3 vdd vgon3 vneg3 vss neg_level_shifter
xlsh2_3 ctl_h2 gh2_3 ghb2_3 vdd vgon3 vneg3 vss neg_level_shifter
xs1_3  ant_3 rf1_3 gs1_3 vdd vss ws1_3 bs11_3 bs12_3 bs13_3 bs14_3 sw_series_arm wfet={w_base}
xs2_3  ant_3 rf2_3 gs2_3 vdd vss ws2_3 bs21_3 bs22_3 bs23_3 bs24_3 sw_series_arm wfet={w_base}
xh1_3  rf1_3 vss gh1_3 vdd vss wh1_3 bh11_3 bh12_3 bh13_3 bh14_3 bh15_3 bh16_3 sw_shunt_arm
xh2_3  rf2_3 vss gh2_3 vdd vss wh2_3 bh21_3 bh22_3 bh23_3 bh24_3 bh25_3 bh26_3 sw_shunt_arm
xw3    vss ws1_3 bs11_3 bs12_3 bs13_3 bs14_3 ws2_3 bs21_3 bs22_3 bs23_3 bs24_3
+       vdd 0 0 0 0  vdd 0 0 0 0
+       wh1_3 bh11_3 bh12_3 bh13_3 bh14_3 bh15_3 bh16_3
+       wh2_3 bh21_3 bh22_3 bh23_3 bh24_3 bh25_3 bh26_3
+       vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells wseries={w_base}
rant3  ant_3 vss 50
rrf1_3  rf1_3 vss 50
rrf2_3  rf2_3 vss 50

.option reltol=1e-4

.control
set num_threads=1
save v(gs2_2) v(gh2_2)
+ i(vneg1) i(vgon1) i(vneg2) i(vgon2) i(vneg3) i(vgon3)
tran 0.2n $&t_end

* ------------------------------------------------------------------------------
* Charge of each copy
* ------------------------------------------------------------------------------

* The static current before the break is subtracted over the whole change,
* so the figures hold only the change's own charge. The body of the arm that
* turns off follows its gate through the body diode for microseconds, and
* the tail current left at the end is printed. Charge into VNEG enters the
* source's positive node, and charge out of VGON leaves it.
let rest_from = t_break - t_rest
let rest_end = t_end - t_rest
let tail_worst_na = 0
foreach copy 1 2 3
  meas tran neg_rest avg i(vneg{$copy}) from=$&rest_from to=$&t_break
  meas tran gon_rest avg i(vgon{$copy}) from=$&rest_from to=$&t_break
  meas tran neg_late avg i(vneg{$copy}) from=$&rest_end to=$&t_end
  meas tran neg_break integ i(vneg{$copy}) from=$&t_break to=$&t_make
  meas tran neg_make integ i(vneg{$copy}) from=$&t_make to=$&t_end
  meas tran gon_break integ i(vgon{$copy}) from=$&t_break to=$&t_make
  meas tran gon_make integ i(vgon{$copy}) from=$&t_make to=$&t_end
  let neg_break_pc = (neg_break - neg_rest*(t_make - t_break))*1e12
  let neg_make_pc = (neg_make - neg_rest*(t_end - t_make))*1e12
  let gon_break_pc = -(gon_break - gon_rest*(t_make - t_break))*1e12
  let gon_make_pc = -(gon_make - gon_rest*(t_end - t_make))*1e12
  let neg_total_pc = neg_break_pc + neg_make_pc
  let gon_total_pc = gon_break_pc + gon_make_pc
  let neg_rest_na = neg_rest*1e9
  let neg_late_na = neg_late*1e9
  let tail_worst_na = max(tail_worst_na, neg_late_na - neg_rest_na)
  echo "copy $copy: VNEG break $&neg_break_pc pC, make $&neg_make_pc pC; VGON break $&gon_break_pc pC, make $&gon_make_pc pC; VNEG $&neg_rest_na nA before, $&neg_late_na nA at the end"
  let vneg_charge_{$copy}_pc = neg_total_pc
  let vgon_charge_{$copy}_pc = gon_total_pc
  let series_fall_{$copy}_pc = neg_break_pc
end

* ------------------------------------------------------------------------------
* Gates settled at the end
* ------------------------------------------------------------------------------

meas tran gs_wide_end find v(gs2_2) at=$&t_end
meas tran gh_wide_end find v(gh2_2) at=$&t_end
let settle_error_mv = max(abs(gs_wide_end - vgon_level), abs(gh_wide_end - vneg_level))*1e3

echo "vneg_charge_base_pc = $&vneg_charge_1_pc"
echo "vgon_charge_base_pc = $&vgon_charge_1_pc"
echo "vneg_charge_wide_pc = $&vneg_charge_2_pc"
echo "vgon_charge_wide_pc = $&vgon_charge_2_pc"
echo "vneg_charge_now_pc = $&vneg_charge_3_pc"
echo "vgon_charge_now_pc = $&vgon_charge_3_pc"
echo "series_fall_base_pc = $&series_fall_1_pc"
echo "series_fall_wide_pc = $&series_fall_2_pc"
echo "series_fall_now_pc = $&series_fall_3_pc"
echo "vneg_tail_na = $&tail_worst_na"
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
