Gemthrow throw-change charge of the drawn core: throw 1 to throw 2 with held rails
* ------------------------------------------------------------------------------
* charge_core.sp    Rail charge of one throw change, drawn core
* ------------------------------------------------------------------------------

.include ../spice/sw_wells.spice
.include ../spice/wires.spice
.include ../spice/neg_level_shifter.spice

* ------------------------------------------------------------------------------
* Levels and timing
* ------------------------------------------------------------------------------

* Rails held by ideal sources at the slow-mode level (0.545 VDD, the divider
* ratio) and at the on-gate level. The default on-gate level is the present
* one, VDD less the feed drop and clamped near 1.80 V, and
* --at vgon_level=1.80 gives the planned one.
.param vneg_level = {-0.545*vdd}
.param vgon_level = {min(vdd - 0.013, 1.803)}

* Break (series arm 1 off, shunt arm 1 on), then the make three CLK cycles
* later (shunt arm 2 off, series arm 2 on), as the sequencer changes from
* throw 1 to throw 2.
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
vneg   vneg 0  {vneg_level}
vgon   vgon 0  {vgon_level}

vs1    s1_src 0 pwl(0 {vdd} {t_break} {vdd} {t_break+1n} 0)
rs1    s1_src ctl_s1 1k
vh1    h1_src 0 pwl(0 0 {t_break} 0 {t_break+1n} {vdd})
rh1    h1_src ctl_h1 1k
vs2    s2_src 0 pwl(0 0 {t_make} 0 {t_make+1n} {vdd})
rs2    s2_src ctl_s2 1k
vh2    h2_src 0 pwl(0 {vdd} {t_make} {vdd} {t_make+1n} 0)
rh2    h2_src ctl_h2 1k
rs34   vss ctl_off 1k
rh34   vdd ctl_on 1k

* ------------------------------------------------------------------------------
* Switch core, wells and drivers as in the gemthrow top
* ------------------------------------------------------------------------------

xwire ant ant_core rf1 rf1_core rf2 rf2_core rf3 rf3_core rf4 rf4_core vss wires
* The core sits in a wrapper so that the extra capacitors below can reach its
* gate nodes by their flattened names, which signoff leaves as they are.
.subckt core_wrap ant_core rf1_core rf2_core rf3_core rf4_core gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd vss ws1 bs1_1
+ bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3
+ bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1
+ bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6
xcore ant_core rf1_core rf2_core rf3_core rf4_core gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd vss ws1 bs1_1
+ bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3
+ bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1
+ bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_core
.ends core_wrap

xw ant_core rf1_core rf2_core rf3_core rf4_core gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd vss ws1 bs1_1
+ bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3
+ bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1
+ bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 core_wrap
xwells vss ws1 bs1_1 bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4
+ bs4_1 bs4_2 bs4_3 bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5
+ bh2_6 wh3 bh3_1 bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_wells

xlss1 ctl_s1  gs1 gsb1 vdd vgon vneg vss neg_level_shifter
xlss2 ctl_s2  gs2 gsb2 vdd vgon vneg vss neg_level_shifter
xlss3 ctl_off gs3 gsb3 vdd vgon vneg vss neg_level_shifter
xlss4 ctl_off gs4 gsb4 vdd vgon vneg vss neg_level_shifter
xlsh1 ctl_h1  gh1 ghb1 vdd vgon vneg vss neg_level_shifter
xlsh2 ctl_h2  gh2 ghb2 vdd vgon vneg vss neg_level_shifter
xlsh3 ctl_on  gh3 ghb3 vdd vgon vneg vss neg_level_shifter
xlsh4 ctl_on  gh4 ghb4 vdd vgon vneg vss neg_level_shifter

* Extra gate charge that stands in for the widened series FETs, on the
* drawn core's own gate nodes (0 by default)
.param c_extra = 0
cx1_1  xw.xcore.xs1.g1 vss {c_extra}
cx1_2  xw.xcore.xs1.g2 vss {c_extra}
cx1_3  xw.xcore.xs1.g3 vss {c_extra}
cx1_4  xw.xcore.xs1.g4 vss {c_extra}
cx2_1  xw.xcore.xs2.g1 vss {c_extra}
cx2_2  xw.xcore.xs2.g2 vss {c_extra}
cx2_3  xw.xcore.xs2.g3 vss {c_extra}
cx2_4  xw.xcore.xs2.g4 vss {c_extra}
cx3_1  xw.xcore.xs3.g1 vss {c_extra}
cx3_2  xw.xcore.xs3.g2 vss {c_extra}
cx3_3  xw.xcore.xs3.g3 vss {c_extra}
cx3_4  xw.xcore.xs3.g4 vss {c_extra}
cx4_1  xw.xcore.xs4.g1 vss {c_extra}
cx4_2  xw.xcore.xs4.g2 vss {c_extra}
cx4_3  xw.xcore.xs4.g3 vss {c_extra}
cx4_4  xw.xcore.xs4.g4 vss {c_extra}

rant   ant vss 50
rrf1   rf1 vss 50
rrf2   rf2 vss 50
rrf3   rf3 vss 50
rrf4   rf4 vss 50

.option reltol=1e-4

.control
set num_threads=1
save v(gs2) v(gh2) i(vneg) i(vgon)
tran 0.2n $&t_end

* ------------------------------------------------------------------------------
* Charge of the change
* ------------------------------------------------------------------------------

* The static current before the break is subtracted over the whole change.
* The body of the arm that turns off follows its gate through the body diode
* for microseconds, and the tail current left at the end is printed.
let rest_from = t_break - t_rest
let rest_end = t_end - t_rest
meas tran neg_rest avg i(vneg) from=$&rest_from to=$&t_break
meas tran gon_rest avg i(vgon) from=$&rest_from to=$&t_break
meas tran neg_late avg i(vneg) from=$&rest_end to=$&t_end
meas tran neg_break integ i(vneg) from=$&t_break to=$&t_make
meas tran neg_make integ i(vneg) from=$&t_make to=$&t_end
meas tran gon_break integ i(vgon) from=$&t_break to=$&t_make
meas tran gon_make integ i(vgon) from=$&t_make to=$&t_end
let vneg_break_pc = (neg_break - neg_rest*(t_make - t_break))*1e12
let vneg_make_pc = (neg_make - neg_rest*(t_end - t_make))*1e12
let vgon_break_pc = -(gon_break - gon_rest*(t_make - t_break))*1e12
let vgon_make_pc = -(gon_make - gon_rest*(t_end - t_make))*1e12
let vneg_charge_pc = vneg_break_pc + vneg_make_pc
let vgon_charge_pc = vgon_break_pc + vgon_make_pc
let vneg_static_na = neg_rest*1e9
let vneg_tail_na = (neg_late - neg_rest)*1e9

meas tran gs_end find v(gs2) at=$&t_end
meas tran gh_end find v(gh2) at=$&t_end
let settle_error_mv = max(abs(gs_end - vgon_level), abs(gh_end - vneg_level))*1e3

echo "vgon_level_v = $&vgon_level"
echo "vneg_break_pc = $&vneg_break_pc"
echo "vneg_make_pc = $&vneg_make_pc"
echo "vgon_break_pc = $&vgon_break_pc"
echo "vgon_make_pc = $&vgon_make_pc"
echo "vneg_charge_pc = $&vneg_charge_pc"
echo "vgon_charge_pc = $&vgon_charge_pc"
echo "vneg_static_na = $&vneg_static_na"
echo "vneg_tail_na = $&vneg_tail_na"
echo "settle_error_mv = $&settle_error_mv"
.endc

.end
