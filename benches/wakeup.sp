Gemthrow fast-mode wake-up: every switch gate from EN to its slow-mode level

* ------------------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------------------

vdd    vdd      0     {vdd}
rant   ant      0     50
rrf1   rf1      0     50
rrf2   rf2      0     50
rrf3   rf3      0     50
rrf4   rf4      0     50

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------

* The first run holds slow mode with EN high from the start and gives the
* regulated levels. The wake-up runs raise EN at 0.5 us in fast mode.
.param t_en=500n
.param fast_on=1

vclk   clk_src  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src  clk   100
ven    en_src   0     pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
ren    en_src   en    100
vfast  fast_src 0     {fast_on*vdd}
rfast  fast_src fast  100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice
xdut ant rf1 rf2 rf3 rf4 vdd 0 clk en fast ctl_off ctl_off ctl_off ctl_off ctl_on ctl_on ctl_on ctl_on
+ ctl_off gemthrow

* The sequencer's reset state: every series arm off, every shunt arm on,
* BOOST low
rctloff ctl_off 0   1k
rctlon  vdd     ctl_on 1k

* Starting level of the rail, stepped below
.param vstart=0
.param vshort=0
.ic v(xdut.vneg)={vstart - vshort*vdd}

* The on-gate supply runs from CLK whatever EN, so VGON is up before EN
* rises. It starts at its regulated level, since from the operating point
* the frozen doubler would leave it at VDD less a threshold. Its start-up
* from the supply ramp is judged by startup and gate_supply_startup.
.ic v(xdut.vgon)=1.80

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moved the regulated level
* by up to 10%.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) v(xdut.vneg) v(xdut.gs1) v(xdut.gs2) v(xdut.gs3) v(xdut.gs4)
+ v(xdut.gh1) v(xdut.gh2) v(xdut.gh3) v(xdut.gh4)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs2.g1) v(xdut.xcore.xs3.g1) v(xdut.xcore.xs4.g1)
+ v(xdut.xcore.xh1.g1) v(xdut.xcore.xh2.g1) v(xdut.xcore.xh3.g1) v(xdut.xcore.xh4.g1) i(vdd)

* ------------------------------------------------------------------------------
* Slow-mode levels
* ------------------------------------------------------------------------------

* From just short of the regulated level, mean of the last 1.5 us
setplot const
let slow = vector(19)
alterparam t_en = 1n
alterparam fast_on = 0
alterparam vshort = 0.53
reset
tran 1n 3.5u
let index = 0
foreach gate xdut.vneg xdut.gs1 xdut.gs2 xdut.gs3 xdut.gs4 xdut.gh1 xdut.gh2 xdut.gh3 xdut.gh4 xdut.xcore.xs1.g1 xdut.xcore.xs2.g1 xdut.xcore.xs3.g1 xdut.xcore.xs4.g1 xdut.xcore.xh1.g1 xdut.xcore.xh2.g1 xdut.xcore.xh3.g1 xdut.xcore.xh4.g1
  meas tran level avg v($gate) from=2u to=3.5u
  let const.slow[index] = level
  let index = index + 1
end
let vneg_slow_v = const.slow[0]
echo "vneg_slow_v = $&vneg_slow_v"

* ------------------------------------------------------------------------------
* Fast wake-up from three starting levels
* ------------------------------------------------------------------------------

* A gate counts as woken at the last instant it was outside 5% of its
* slow-mode level, so a late excursion out of the band is caught.
alterparam t_en = 500n
alterparam fast_on = 1
alterparam vshort = 0
* slots 17 and 18 keep the worst wake-up and overshoot across the runs
let const.slow[17] = 0
let const.slow[18] = -100
foreach start 0 -0.4 -0.8
  alterparam vstart = $start
  reset
  tran 1n 6.5u

  let last = 0.5u
  let index = 1
  foreach gate xdut.gs1 xdut.gs2 xdut.gs3 xdut.gs4 xdut.gh1 xdut.gh2 xdut.gh3 xdut.gh4 xdut.xcore.xs1.g1 xdut.xcore.xs2.g1 xdut.xcore.xs3.g1 xdut.xcore.xs4.g1 xdut.xcore.xh1.g1 xdut.xcore.xh2.g1 xdut.xcore.xh3.g1 xdut.xcore.xh4.g1
    let outside = abs(v($gate) - const.slow[index]) gt 0.05*abs(const.slow[index])
    let last = max(last, vecmax(outside*time))
    let index = index + 1
  end

  * deepest VNEG beyond the slow-mode level, in percent
  meas tran vneg_deepest min v(xdut.vneg) from=0.5u to=6.5u
  meas tran vneg_end avg v(xdut.vneg) from=5.5u to=6.5u

  let over = (vneg_deepest/const.slow[0] - 1)*100
  if over gt const.slow[18]
    let const.slow[18] = over
  end
  let wake = (last - 0.5u)*1e6

  * supply current while waking, and once awake with fast mode still on
  let wake_end = min(last + 10n, 6.5u)
  meas tran idd_wake avg i(vdd) from=0.5u to=$&wake_end
  meas tran idd_fast avg i(vdd) from=5.5u to=6.5u
  let idd_wake_ua = -idd_wake*1e6
  let idd_fast_ua = -idd_fast*1e6
  if wake gt const.slow[17]
    let const.slow[17] = wake
  end
  let vneg_fast_v = vneg_end
  echo "wake_start_v = $start"
  echo "wake_us = $&wake"
  echo "vneg_fast_v = $&vneg_fast_v"
  echo "fast_overshoot_pct = $&over"
  echo "idd_wake_ua = $&idd_wake_ua"
  echo "idd_fast_ua = $&idd_fast_ua"

  * VNEG for the datasheet plot, on the 1 ns grid
  set tranplot = $curplot
  linearize v(xdut.vneg) v(en)
  wrdata wake_vneg_{$start}.txt v(xdut.vneg) v(en)
  setplot $tranplot
end

let wake_fast_us = const.slow[17]
let wake_overshoot_pct = const.slow[18]
echo "wake_fast_us = $&wake_fast_us"
echo "wake_overshoot_pct = $&wake_overshoot_pct"
.endc

.end
