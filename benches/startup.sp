Gemthrow slow-mode start-up from a supply ramp, and the regulated rail

* ------------------------------------------------------------------------------
* Supply ramp and ports
* ------------------------------------------------------------------------------

vdd    vdd      0     pwl(0 0 1u {vdd})
rant   ant      0     50
rrf1   rf1      0     50
rrf2   rf2      0     50
rrf3   rf3      0     50
rrf4   rf4      0     50

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------

* The clock swings to the ramping supply, as a clock from the same domain would
vtick  tick     0     pulse(0 1 50n 1n 1n 49n 100n)
bclk   clk_src  0     v = v(vdd)*v(tick)
rclk   clk_src  clk   100

* EN is tied high to the supply and FAST low
ren    vdd      en    100
rfast  fast     0     100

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

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moved the regulated level
* by up to 10%.
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(xdut.vneg) v(xdut.gs1) v(xdut.gs2) v(xdut.gs3) v(xdut.gs4)
+ v(xdut.gh1) v(xdut.gh2) v(xdut.gh3) v(xdut.gh4)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs2.g1) v(xdut.xcore.xs3.g1) v(xdut.xcore.xs4.g1)
+ v(xdut.xcore.xh1.g1) v(xdut.xcore.xh2.g1) v(xdut.xcore.xh3.g1) v(xdut.xcore.xh4.g1)
tran 1n 22u

* ------------------------------------------------------------------------------
* Settling, judged against the last 3 us
* ------------------------------------------------------------------------------

let last = 0
foreach gate xdut.gs1 xdut.gs2 xdut.gs3 xdut.gs4 xdut.gh1 xdut.gh2 xdut.gh3 xdut.gh4 xdut.xcore.xs1.g1 xdut.xcore.xs2.g1 xdut.xcore.xs3.g1 xdut.xcore.xs4.g1 xdut.xcore.xh1.g1 xdut.xcore.xh2.g1 xdut.xcore.xh3.g1 xdut.xcore.xh4.g1
  meas tran level avg v($gate) from=19u to=22u
  let outside = abs(v($gate) - level) gt 0.05*abs(level)
  let last = max(last, vecmax(outside*time))
end

* ------------------------------------------------------------------------------
* Regulated rail
* ------------------------------------------------------------------------------

meas tran vneg_avg avg v(xdut.vneg) from=19u to=22u
meas tran vneg_top max v(xdut.vneg) from=19u to=22u
meas tran vneg_bottom min v(xdut.vneg) from=19u to=22u

let settle_slow_us = last*1e6
let vneg_settled_v = vneg_avg
let vneg_ripple_mv = (vneg_top - vneg_bottom)*1e3
echo "settle_slow_us = $&settle_slow_us"
echo "vneg_settled_v = $&vneg_settled_v"
echo "vneg_ripple_mv = $&vneg_ripple_mv"
.endc

.end
