Gemthrow whole circuit: throws 1 to 4 routed in turn, break before make

.include ../spice/gemthrow.spice
.include ../spice/throw_control.spice

* ------------------------------------------------------------------------------
* Timing and tone
* ------------------------------------------------------------------------------

* The supply is up and the pump enabled from the operating point, in slow
* mode, with the rail preset at -0.53 VDD. Slice 0 brings it to the fine
* trip as the comparators' kickback builds up on the divider taps, which
* takes about 1.5 us, and the last 0.5 us before reset give the regulated
* level. Fast mode is left to the wakeup bench, because from the preset it
* would only overshoot the trip by one four-slice event. Reset is released
* with throw 1 requested, and each later throw change happens in slow mode.
* BOOST ends about 2.35 us after a change of SEL, so changes 2.6 us apart
* leave slow-mode regulation between them. Each throw gets a short tone
* once its gates and the rail have settled, never while the arms move.
.param t_reset = 2.5u
.param t_step  = 2.6u
.param t_tone  = 2.4u
.param t_edge  = 2n
.param t_hold  = 11n
.param t_settle = 8n
.param t_end   = {t_reset + 4*t_step}

* 0 dBm available from 50 ohm, so 0.632 V peak open circuit
.param f_rf    = 1.9e9
.param a_rf    = 0.632

.csparam t_reset = {t_reset}
.csparam t_step  = {t_step}
.csparam t_tone  = {t_tone}
.csparam t_edge  = {t_edge}
.csparam t_settle = {t_settle}
.csparam t_end   = {t_end}
.csparam f_rf    = {f_rf}
.csparam a_rf    = {a_rf}
.csparam v_supply = {vdd}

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

ven    en_src  0  {vdd}
ren    en_src  en 1k

vfast  fast_src 0 0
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

* Each throw is read over four periods on a fixed grid of period/30, because
* at the default reltol the step left under the tone moved the reading by
* 0.05 dB. The grid comes from silent sources whose corners are breakpoints,
* and it starts one grid unit ahead of each reading.
.param grid_unit = {1/(30*f_rf)}
.param grid_from = {t_tone + t_edge + t_settle - grid_unit}
vgrid1 grid1 0 pulse(0 0 {t_reset+0*t_step+grid_from} {grid_unit} {grid_unit} {grid_unit} {4*grid_unit} 32)
vgrid2 grid2 0 pulse(0 0 {t_reset+1*t_step+grid_from} {grid_unit} {grid_unit} {grid_unit} {4*grid_unit} 32)
vgrid3 grid3 0 pulse(0 0 {t_reset+2*t_step+grid_from} {grid_unit} {grid_unit} {grid_unit} {4*grid_unit} 32)
vgrid4 grid4 0 pulse(0 0 {t_reset+3*t_step+grid_from} {grid_unit} {grid_unit} {grid_unit} {4*grid_unit} 32)
rgrid1 grid1 0 1meg
rgrid2 grid2 0 1meg
rgrid3 grid3 0 1meg
rgrid4 grid4 0 1meg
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

* The comparators resolve a few mV at the divider within a nanosecond. At
* the default tolerances the time step alone moved the regulated level by up
* to 10%, and either reltol=1e-4 or trtol=1 cures it. ngspice sets trtol to 1
* by itself when the deck holds XSPICE devices, as this one does, so reltol
* stays at its default. KLU takes the same steps as Sparse in two thirds of
* the time.
.option klu

.ic v(xdut.vneg)={-0.53*vdd}

* The frozen doubler of the operating point would leave VGON at VDD less a
* threshold, so it starts near its regulated level. The sequencer's outputs
* are low in the operating point, and the reset state that follows at once
* charges the four shunt arms' gates from VNEG to VGON, about 6 pC from the
* reservoir. VGON therefore starts 40 mV high and lands near its level.
.ic v(xdut.vgon)=1.84

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf1) v(rf2) v(rf3) v(rf4) v(xdut.vneg) v(xdut.vgon) v(boost)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g2) v(xdut.xcore.xs1.g3) v(xdut.xcore.xs1.g4)
+ v(xdut.xcore.xs2.g1) v(xdut.xcore.xs2.g2) v(xdut.xcore.xs2.g3) v(xdut.xcore.xs2.g4)
+ v(xdut.xcore.xs3.g1) v(xdut.xcore.xs3.g2) v(xdut.xcore.xs3.g3) v(xdut.xcore.xs3.g4)
+ v(xdut.xcore.xs4.g1) v(xdut.xcore.xs4.g2) v(xdut.xcore.xs4.g3) v(xdut.xcore.xs4.g4)
+ v(xdut.xcore.xs1.n1) v(xdut.xcore.xs1.n2) v(xdut.xcore.xs1.n3) v(xdut.rf1_core)
+ v(xdut.xcore.xs2.n1) v(xdut.xcore.xs2.n2) v(xdut.xcore.xs2.n3) v(xdut.rf2_core)
+ v(xdut.xcore.xs3.n1) v(xdut.xcore.xs3.n2) v(xdut.xcore.xs3.n3) v(xdut.rf3_core)
+ v(xdut.xcore.xs4.n1) v(xdut.xcore.xs4.n2) v(xdut.xcore.xs4.n3) v(xdut.rf4_core)
tran 0.5n $&t_end 0 20n
rusage trantime traniter tranpoints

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
meas tran vgon_slow_early avg v(xdut.vgon) from=$&slow_from to=$&slow_mid
meas tran vgon_slow_late avg v(xdut.vgon) from=$&slow_mid to=$&slow_to
let vgon_settling_pct = (vgon_slow_late/vgon_slow_early - 1)*100

* ------------------------------------------------------------------------------
* Per throw: overlap during the change, tone at every throw
* ------------------------------------------------------------------------------

let v_avail = a_rf/2/sqrt(2)
let quad_sin = sin(2*pi*f_rf*time)
let quad_cos = cos(2*pi*f_rf*time)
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
let losses = vector(4)
let throw = 1
while throw le 4
  let t_change = t_reset + (throw - 1)*t_step
  let t_tone_on = t_change + t_tone
  let t_read = t_tone_on + t_edge + t_settle
  let t_read_end = t_read + 4/f_rf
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

  * On-gate supply: its mean over the two CLK periods before the change,
  * the droop below that level, and the last instant more than 2% from it.
  * The mean spans whole periods so that a clocked supply's ripple drops out.
  let gon_from = t_change - 200n
  meas tran vgon_before avg v(xdut.vgon) from=$&gon_from to=$&t_change
  meas tran vgon_lowest min v(xdut.vgon) from=$&t_change to=$&t_next
  let gon_droop = vgon_before - vgon_lowest
  let gon_outside = (abs(v(xdut.vgon) - vgon_before) gt 0.02*vgon_before) * (time ge t_change) * (time le t_next)
  let gon_recovery = vecmax(gon_outside*time) - t_change
  if gon_recovery lt 0
    let gon_recovery = 0
  end
  let worst_gon_droop = max(worst_gon_droop, gon_droop)
  let worst_gon_recovery = max(worst_gon_recovery, gon_recovery)

  meas tran boost_end when v(boost)=$&v_half fall=1 td=$&t_change
  let boost_len = boost_end - t_change
  let worst_overshoot = max(worst_overshoot, overshoot)
  let worst_recovery = max(worst_recovery, recovery)
  let worst_boost = max(worst_boost, boost_len)
  meas tran armcount find arms_on at=$&t_check
  meas tran vneg_now find v(xdut.vneg) at=$&t_check

  * Each throw's 1.9 GHz component over the four periods, as an rms value.
  * The rms of the whole waveform read throws 3 and 4 0.03 dB worse than
  * throws 1 and 2, and the fundamental alone does not.
  let levels = vector(4)
  let port = 1
  while port le 4
    let product = v(rf$&port)*quad_sin
    meas tran in_phase integ product from=$&t_read to=$&t_read_end
    let product = v(rf$&port)*quad_cos
    meas tran quadrature integ product from=$&t_read to=$&t_read_end
    let levels[port - 1] = sqrt(2)*sqrt(in_phase^2 + quadrature^2)/(t_read_end - t_read)
    let port = port + 1
  end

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
  let gon_recovery_ns = gon_recovery*1e9
  echo "throw $&throw: loss $&loss dB, rejection $&rejection dB, overlap $&overlap_ns ns, arms on $&armcount, vneg $&vneg_now V, overshoot $&overshoot %, recovery $&recovery_ns ns, vgon droop $&gon_droop V, vgon recovery $&gon_recovery_ns ns"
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
echo "vgon_settling_pct = $&vgon_settling_pct"
echo "vgon_droop_v = $&vgon_droop_v"
echo "vgon_recovery_us = $&vgon_recovery_us"

* VNEG and BOOST for the datasheet plot, on the 0.5 ns grid
linearize v(xdut.vneg) v(boost)
wrdata throws_vneg.txt v(xdut.vneg) v(boost)
.endc

.end
