Gemthrow whole circuit: rail through FAST, EN and throw changes in slow mode

.include ../spice/gemthrow.spice
.include ../spice/throw_control.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------

* Fast wake-up from 0 V, slow mode for the reference level, FAST high again for 1 us,
* EN low for 1 us, then four throw changes (reset release to throw 1, and
* throws 2 to 4) 2.5 us apart, all in slow mode.
.param t_en1    = 100n
.param t_slow1  = 4u
.param t_fast2  = 5.5u
.param t_slow2  = 6.5u
.param t_en0    = 7.5u
.param t_en2    = 8.5u
.param t_reset  = 10u
.param t_step   = 2.5u
.param t_end    = {t_reset + 4*t_step}

.csparam t_slow1 = {t_slow1}
.csparam t_fast2 = {t_fast2}
.csparam t_slow2 = {t_slow2}
.csparam t_en0   = {t_en0}
.csparam t_en2   = {t_en2}
.csparam t_reset = {t_reset}
.csparam t_step  = {t_step}
.csparam t_end   = {t_end}

* ------------------------------------------------------------------------------
* Supplies and ports
* ------------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vss    vss     0  0
rant   ant     vss 50
rrf1   rf1     vss 50
rrf2   rf2     vss 50
rrf3   rf3     vss 50
rrf4   rf4     vss 50

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vclk   clk_src 0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src clk 100

ven    en_src  0  pwl(0 0 {t_en1} 0 {t_en1+1n} {vdd} {t_en0} {vdd} {t_en0+1n} 0 {t_en2} 0 {t_en2+1n} {vdd})
ren    en_src  en 1k

vfast  fast_src 0 pwl(0 {vdd} {t_slow1} {vdd} {t_slow1+1n} 0 {t_fast2} 0 {t_fast2+1n} {vdd}
+                     {t_slow2} {vdd} {t_slow2+1n} 0)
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
* Device under test
* ------------------------------------------------------------------------------

xdut ant rf1 rf2 rf3 rf4 vdd vss clk en fast ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4
+ boost gemthrow
xcontrol clk rst_n throw_en sel1 sel0 ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4 boost
+ vdd vss throw_control

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moved the regulated level
* by up to 10%.
.option reltol=1e-4

.control
set num_threads=1
save v(xdut.vneg) v(boost)
tran 1n $&t_end

* ------------------------------------------------------------------------------
* Slow-mode level
* ------------------------------------------------------------------------------

let ref_from = t_fast2 - 0.6u
let ref_to = t_fast2 - 0.1u
meas tran vneg_slow avg v(xdut.vneg) from=$&ref_from to=$&ref_to

* ------------------------------------------------------------------------------
* Each event up to the next
* ------------------------------------------------------------------------------

* Excursion in percent of the slow-mode level, positive when deeper. The
* recovery is the last instant outside 2% of the slow level in the window,
* except after EN falls, where the rail is meant to decay.
let starts = vector(8)
let starts[0] = t_fast2
let starts[1] = t_slow2
let starts[2] = t_en0
let starts[3] = t_en2
let starts[4] = t_reset
let starts[5] = t_reset + t_step
let starts[6] = t_reset + 2*t_step
let starts[7] = t_reset + 3*t_step
let ends = vector(8)
let ends[0] = t_slow2
let ends[1] = t_en0
let ends[2] = t_en2
let ends[3] = t_reset
let ends[4] = t_reset + t_step
let ends[5] = t_reset + 2*t_step
let ends[6] = t_reset + 3*t_step
let ends[7] = t_end

let worst_deeper = -100
let worst_shallower = -100
let worst_recovery = 0
let event = 0
while event lt 8
  let t_from = starts[event]
  let t_to = ends[event]
  meas tran deepest min v(xdut.vneg) from=$&t_from to=$&t_to
  meas tran shallowest max v(xdut.vneg) from=$&t_from to=$&t_to
  let deeper = (deepest/vneg_slow - 1)*100
  let shallower = (1 - shallowest/vneg_slow)*100
  let outside = (abs(v(xdut.vneg) - vneg_slow) gt 0.02*abs(vneg_slow)) * (time ge t_from) * (time le t_to)
  let recovery = vecmax(outside*time) - t_from
  if recovery lt 0
    let recovery = 0
  end
  let recovery_ns = recovery*1e9
  echo "event $&event: deeper $&deeper %, shallower $&shallower %, back within 2% after $&recovery_ns ns"
  let worst_deeper = max(worst_deeper, deeper)
  let worst_shallower = max(worst_shallower, shallower)
  if event ne 2
    let worst_recovery = max(worst_recovery, recovery)
  end
  let event = event + 1
end

let vneg_slow_v = vneg_slow
let deeper_pct = worst_deeper
let shallower_pct = worst_shallower
let recovery_us = worst_recovery*1e6
echo "vneg_slow_v = $&vneg_slow_v"
echo "deeper_pct = $&deeper_pct"
echo "shallower_pct = $&shallower_pct"
echo "recovery_us = $&recovery_us"
.endc

.end
