Gemthrow whole circuit: throws routed in turn, series gate charge of the widened arm
* ------------------------------------------------------------------------------
* charge_throws.sp    Throw changes with the widened arm's gate charge
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice
.include ../spice/throw_control.spice

* ------------------------------------------------------------------------------
* Timing and tone
* ------------------------------------------------------------------------------

* The supply is up from the operating point, with the rail about 9% short of its
* level, and EN starts the pump in fast mode. Slow mode then holds the rail
* alone for 2.3 us, and its last 0.5 us give the regulated level. Reset is
* released with throw 1 requested, and each later throw change happens in
* slow mode. BOOST ends about 2.2 us after a change of SEL, so changes 3 us
* apart leave slow-mode regulation between them. Each throw gets a short
* tone once its gates and the rail have settled, never while the arms move.
* Over mismatch the coarse trip can stop fast mode up to 11% short of the
* fine trip, and slice 0 alone then takes up to about 2 us to reach it, so
* a shorter slow-mode hold reads a level that is still settling.
.param t_en    = 100n
.param t_fast  = 1.5u
.param t_reset = 3.8u
.param t_step  = 3u
.param t_tone  = 2.4u
.param t_edge  = 5n
.param t_hold  = 25n
.param t_end   = {t_reset + 4*t_step}

* 0 dBm available from 50 ohm, so 0.632 V peak open circuit
.param f_rf    = 1.9e9
.param a_rf    = 0.632

.csparam t_fast  = {t_fast}
.csparam t_reset = {t_reset}
.csparam t_step  = {t_step}
.csparam t_tone  = {t_tone}
.csparam t_edge  = {t_edge}
.csparam t_end   = {t_end}
.csparam a_rf    = {a_rf}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vss    vss     0  0

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vclk   clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src clk 100

ven    en_src  0  pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren    en_src  en 1k

vfast  fast_src 0 pwl(0 {vdd} {t_fast} {vdd} {t_fast+1n} 0)
rfast  fast_src fast 1k

vrst   rst_src 0  pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst   rst_src rst_n 1k

vten   ten_src 0  {vdd}
rten   ten_src throw_en 1k

* SEL = 00, 01, 10, 11 selects throws 1, 2, 3, 4
vsel0  sel0_src 0 pwl(0 0 {t_reset+t_step} 0 {t_reset+t_step+1n} {vdd}
+                     {t_reset+2*t_step} {vdd} {t_reset+2*t_step+1n} 0
+                     {t_reset+3*t_step} 0 {t_reset+3*t_step+1n} {vdd})
rsel0  sel0_src sel0 1k
vsel1  sel1_src 0 pwl(0 0 {t_reset+2*t_step} 0 {t_reset+2*t_step+1n} {vdd})
rsel1  sel1_src sel1 1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

* The tone is gated by a trapezoid per throw, so that the run steps at
* 1.9 GHz only inside the four windows.
venv   env 0 pwl(0 0
+  {t_reset+0*t_step+t_tone} 0 {t_reset+0*t_step+t_tone+t_edge} 1
+  {t_reset+0*t_step+t_tone+t_edge+t_hold} 1 {t_reset+0*t_step+t_tone+2*t_edge+t_hold} 0
+  {t_reset+1*t_step+t_tone} 0 {t_reset+1*t_step+t_tone+t_edge} 1
+  {t_reset+1*t_step+t_tone+t_edge+t_hold} 1 {t_reset+1*t_step+t_tone+2*t_edge+t_hold} 0
+  {t_reset+2*t_step+t_tone} 0 {t_reset+2*t_step+t_tone+t_edge} 1
+  {t_reset+2*t_step+t_tone+t_edge+t_hold} 1 {t_reset+2*t_step+t_tone+2*t_edge+t_hold} 0
+  {t_reset+3*t_step+t_tone} 0 {t_reset+3*t_step+t_tone+t_edge} 1
+  {t_reset+3*t_step+t_tone+t_edge+t_hold} 1 {t_reset+3*t_step+t_tone+2*t_edge+t_hold} 0)
brf    rf_src 0 v = {a_rf}*v(env)*sin(2*pi*{f_rf}*time)
rant   rf_src ant 50

rrf1   rf1 vss 50
rrf2   rf2 vss 50
rrf3   rf3 vss 50
rrf4   rf4 vss 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut ant rf1 rf2 rf3 rf4 vdd vss clk en fast ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4
+ boost gemthrow
xcontrol clk rst_n throw_en sel1 sel0 ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4 boost
+ vdd vss throw_control

* ------------------------------------------------------------------------------
* Widened series arm's gate charge
* ------------------------------------------------------------------------------

* One capacitor to VSS on every series gate node of the drawn core, after its
* gate resistor, so that a throw change draws what the core with 730 um series
* FETs and VGON at 1.80 V would draw (charge_core and charge_throw benches).
* Give c_extra per corner with --at: 0.362p at ss_cold, 0.24p at ff_hot.
.param c_extra = 0
cx1_1 xdut.xcore.xs1.g1 vss {c_extra}
cx1_2 xdut.xcore.xs1.g2 vss {c_extra}
cx1_3 xdut.xcore.xs1.g3 vss {c_extra}
cx1_4 xdut.xcore.xs1.g4 vss {c_extra}
cx2_1 xdut.xcore.xs2.g1 vss {c_extra}
cx2_2 xdut.xcore.xs2.g2 vss {c_extra}
cx2_3 xdut.xcore.xs2.g3 vss {c_extra}
cx2_4 xdut.xcore.xs2.g4 vss {c_extra}
cx3_1 xdut.xcore.xs3.g1 vss {c_extra}
cx3_2 xdut.xcore.xs3.g2 vss {c_extra}
cx3_3 xdut.xcore.xs3.g3 vss {c_extra}
cx3_4 xdut.xcore.xs3.g4 vss {c_extra}
cx4_1 xdut.xcore.xs4.g1 vss {c_extra}
cx4_2 xdut.xcore.xs4.g2 vss {c_extra}
cx4_3 xdut.xcore.xs4.g3 vss {c_extra}
cx4_4 xdut.xcore.xs4.g4 vss {c_extra}

* Stand-in for fewer C_OUT plates, 0 by default: a negative capacitor on
* VNEG. One plate is 5.59 pF at ff_hot, on the kit's low capacitor corner.
.param c_out_trim = 0
ctrim xdut.vneg vss {c_out_trim}

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moved the regulated level
* by up to 10%.
.option reltol=1e-4

.ic v(xdut.vneg)={-0.5*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rf1) v(rf2) v(rf3) v(rf4) v(xdut.vneg) v(xdut.vgon) v(boost)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g2) v(xdut.xcore.xs1.g3) v(xdut.xcore.xs1.g4)
+ v(xdut.xcore.xs2.g1) v(xdut.xcore.xs2.g2) v(xdut.xcore.xs2.g3) v(xdut.xcore.xs2.g4)
+ v(xdut.xcore.xs3.g1) v(xdut.xcore.xs3.g2) v(xdut.xcore.xs3.g3) v(xdut.xcore.xs3.g4)
+ v(xdut.xcore.xs4.g1) v(xdut.xcore.xs4.g2) v(xdut.xcore.xs4.g3) v(xdut.xcore.xs4.g4)
+ v(xdut.xcore.xs1.n1) v(xdut.xcore.xs1.n2) v(xdut.xcore.xs1.n3) v(xdut.rf1_core)
+ v(xdut.xcore.xs2.n1) v(xdut.xcore.xs2.n2) v(xdut.xcore.xs2.n3) v(xdut.rf2_core)
+ v(xdut.xcore.xs3.n1) v(xdut.xcore.xs3.n2) v(xdut.xcore.xs3.n3) v(xdut.rf3_core)
+ v(xdut.xcore.xs4.n1) v(xdut.xcore.xs4.n2) v(xdut.xcore.xs4.n3) v(xdut.rf4_core)
tran 0.5n $&t_end 0 5n

* ------------------------------------------------------------------------------
* Series arms above threshold
* ------------------------------------------------------------------------------

* An arm conducts only when every FET in its stack does, so it counts as on
* while all four gate-to-source voltages (source toward the throw) are above
* 0.4 V.
let on1 = ((v(xdut.xcore.xs1.g1) - v(xdut.xcore.xs1.n1)) gt 0.4) * ((v(xdut.xcore.xs1.g2) - v(xdut.xcore.xs1.n2)) gt 0.4) * ((v(xdut.xcore.xs1.g3) - v(xdut.xcore.xs1.n3)) gt 0.4) * ((v(xdut.xcore.xs1.g4) - v(xdut.rf1_core)) gt 0.4)
let on2 = ((v(xdut.xcore.xs2.g1) - v(xdut.xcore.xs2.n1)) gt 0.4) * ((v(xdut.xcore.xs2.g2) - v(xdut.xcore.xs2.n2)) gt 0.4) * ((v(xdut.xcore.xs2.g3) - v(xdut.xcore.xs2.n3)) gt 0.4) * ((v(xdut.xcore.xs2.g4) - v(xdut.rf2_core)) gt 0.4)
let on3 = ((v(xdut.xcore.xs3.g1) - v(xdut.xcore.xs3.n1)) gt 0.4) * ((v(xdut.xcore.xs3.g2) - v(xdut.xcore.xs3.n2)) gt 0.4) * ((v(xdut.xcore.xs3.g3) - v(xdut.xcore.xs3.n3)) gt 0.4) * ((v(xdut.xcore.xs3.g4) - v(xdut.rf3_core)) gt 0.4)
let on4 = ((v(xdut.xcore.xs4.g1) - v(xdut.xcore.xs4.n1)) gt 0.4) * ((v(xdut.xcore.xs4.g2) - v(xdut.xcore.xs4.n2)) gt 0.4) * ((v(xdut.xcore.xs4.g3) - v(xdut.xcore.xs4.n3)) gt 0.4) * ((v(xdut.xcore.xs4.g4) - v(xdut.rf4_core)) gt 0.4)
let overlap = (on1 + on2 + on3 + on4) gt 1.5
let arms_on = on1 + on2 + on3 + on4

* ------------------------------------------------------------------------------
* Slow-mode level
* ------------------------------------------------------------------------------

* Whole CLK periods of slow mode before the reset is released
let slow_from = t_reset - 0.6u
let slow_to = t_reset - 0.1u
meas tran vneg_slow avg v(xdut.vneg) from=$&slow_from to=$&slow_to
let vneg_slow_v = vneg_slow

* Settling left in the window, second half against first half
let slow_mid = t_reset - 0.35u
meas tran vneg_slow_early avg v(xdut.vneg) from=$&slow_from to=$&slow_mid
meas tran vneg_slow_late avg v(xdut.vneg) from=$&slow_mid to=$&slow_to
let slow_settling_pct = (vneg_slow_late/vneg_slow_early - 1)*100

* ------------------------------------------------------------------------------
* Per throw: overlap during the change, tone at every throw
* ------------------------------------------------------------------------------

let v_avail = a_rf/2/sqrt(2)
meas tran v_supply find v(vdd) at=1u
let v_half = v_supply/2
let routed = 0
let worst_rejection = 1000
let worst_overlap = 0
let worst_vneg = -10
let worst_gap = 1
let worst_overshoot = -100
let worst_recovery = 0
let worst_boost = 0
let worst_gon_droop = 0
let worst_gon_recovery = 0
let worst_gon_recovery2 = 0
let losses = vector(4)
let throw = 1
while throw le 4
  let t_change = t_reset + (throw - 1)*t_step
  let t_tone_on = t_change + t_tone
  let t_read = t_tone_on + t_edge + 10n
  let t_read_end = t_read + 10n
  let t_check = t_tone_on - 10n

  meas tran overlap_s integ overlap from=$&t_change to=$&t_tone_on

  * Rail from the change to the next one, past the end of BOOST: deepest
  * point beyond the slow level (positive when deeper), and the last
  * instant outside 2% of it
  let t_next = t_change + t_step - 10n
  meas tran vneg_deepest min v(xdut.vneg) from=$&t_change to=$&t_next
  let overshoot = (vneg_deepest/vneg_slow - 1)*100
  let outside = (abs(v(xdut.vneg) - vneg_slow) gt 0.02*abs(vneg_slow)) * (time ge t_change) * (time le t_next)
  let recovery = vecmax(outside*time) - t_change
  if recovery lt 0
    let recovery = 0
  end

  * On-gate supply: droop below its level at the change, and the last
  * instant more than 1% from that level
  meas tran vgon_before find v(xdut.vgon) at=$&t_change
  meas tran vgon_lowest min v(xdut.vgon) from=$&t_change to=$&t_next
  let gon_droop = vgon_before - vgon_lowest
  let gon_outside = (abs(v(xdut.vgon) - vgon_before) gt 0.01*vgon_before) * (time ge t_change) * (time le t_next)
  let gon_recovery = vecmax(gon_outside*time) - t_change
  if gon_recovery lt 0
    let gon_recovery = 0
  end
  let gon_outside2 = (abs(v(xdut.vgon) - vgon_before) gt 0.02*vgon_before) * (time ge t_change) * (time le t_next)
  let gon_recovery2 = vecmax(gon_outside2*time) - t_change
  if gon_recovery2 lt 0
    let gon_recovery2 = 0
  end
  let worst_gon_droop = max(worst_gon_droop, gon_droop)
  let worst_gon_recovery = max(worst_gon_recovery, gon_recovery)
  let worst_gon_recovery2 = max(worst_gon_recovery2, gon_recovery2)

  meas tran boost_end when v(boost)=$&v_half fall=1 td=$&t_change
  let boost_len = boost_end - t_change
  let worst_overshoot = max(worst_overshoot, overshoot)
  let worst_recovery = max(worst_recovery, recovery)
  let worst_boost = max(worst_boost, boost_len)
  meas tran armcount find arms_on at=$&t_check
  meas tran vneg_now find v(xdut.vneg) at=$&t_check
  meas tran rms1 rms v(rf1) from=$&t_read to=$&t_read_end
  meas tran rms2 rms v(rf2) from=$&t_read to=$&t_read_end
  meas tran rms3 rms v(rf3) from=$&t_read to=$&t_read_end
  meas tran rms4 rms v(rf4) from=$&t_read to=$&t_read_end

  let levels = vector(4)
  let levels[0] = rms1
  let levels[1] = rms2
  let levels[2] = rms3
  let levels[3] = rms4
  let wanted = levels[throw - 1]
  let levels[throw - 1] = 0
  let leak = vecmax(levels)
  let loss = 20*log10(v_avail/wanted)
  let rejection = 20*log10(wanted/leak)
  let overlap_ns = overlap_s*1e9
  let losses[throw - 1] = loss

  if rejection lt worst_rejection
    let worst_rejection = rejection
  end
  if overlap_ns gt worst_overlap
    let worst_overlap = overlap_ns
  end
  if vneg_now gt worst_vneg
    let worst_vneg = vneg_now
  end

  * break-to-make gap, from the old arm leaving threshold to the new one reaching it
  if throw gt 1
    let previous = throw - 1
    meas tran t_off when on$&previous=0.5 fall=1 td=$&t_change
    meas tran t_on  when on$&throw=0.5    rise=1 td=$&t_change
    let gap = t_on - t_off
    if gap lt worst_gap
      let worst_gap = gap
    end
  end
  if (loss lt 3) and (rejection ge 20) and (overlap_ns eq 0) and (armcount eq 1)
    let routed = routed + 1
  end
  let recovery_ns = recovery*1e9
  echo "throw $&throw: vgon droop $&gon_droop V; loss $&loss dB, rejection $&rejection dB, overlap $&overlap_ns ns, arms on $&armcount, vneg $&vneg_now V, overshoot $&overshoot %, recovery $&recovery_ns ns"
  let throw = throw + 1
end

let loss_rf1_db = losses[0]
let loss_rf2_db = losses[1]
let loss_rf3_db = losses[2]
let loss_rf4_db = losses[3]
echo "routed_throws = $&routed"
echo "loss_rf1_db = $&loss_rf1_db"
echo "loss_rf2_db = $&loss_rf2_db"
echo "loss_rf3_db = $&loss_rf3_db"
echo "loss_rf4_db = $&loss_rf4_db"
echo "rejection_db = $&worst_rejection"
echo "series_overlap_ns = $&worst_overlap"
let series_gap_ns = worst_gap*1e9
echo "series_gap_ns = $&series_gap_ns"
echo "vneg_at_tone_v = $&worst_vneg"
let vneg_overshoot_pct = worst_overshoot
let recovery_us = worst_recovery*1e6
let boost_us = worst_boost*1e6
echo "vneg_slow_v = $&vneg_slow_v"
echo "slow_settling_pct = $&slow_settling_pct"
echo "vneg_overshoot_pct = $&vneg_overshoot_pct"
echo "recovery_us = $&recovery_us"
echo "boost_us = $&boost_us"
let vgon_droop_v = worst_gon_droop
let vgon_recovery_us = worst_gon_recovery*1e6
echo "vgon_droop_v = $&vgon_droop_v"
echo "vgon_recovery_us = $&vgon_recovery_us"
let vgon_recovery_2pct_us = worst_gon_recovery2*1e6
echo "vgon_recovery_2pct_us = $&vgon_recovery_2pct_us"
meas tran vgon_level_v find v(xdut.vgon) at=$&t_reset
echo "vgon_level_v = $&vgon_level_v"

* VNEG and BOOST for the datasheet plot, on the 0.5 ns grid
linearize v(xdut.vneg) v(boost)
wrdata throws_vneg.txt v(xdut.vneg) v(boost)
.endc

.end
