Gemthrow fast-mode wake-up: every switch gate from EN to its settled level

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

vclk   clk_src  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src  clk   100
ven    en_src   0     pwl(0 0 500n 0 501n {vdd})
ren    en_src   en    100
vfast  fast_src 0     {vdd}
rfast  fast_src fast  100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice
xdut ant rf1 rf2 rf3 rf4 vdd 0 clk en fast ctl_off ctl_off ctl_off ctl_off ctl_on ctl_on ctl_on ctl_on
+ gemthrow

* The sequencer's reset state: every series arm off, every shunt arm on
rctloff ctl_off 0   1k
rctlon  vdd     ctl_on 1k

* Starting level of the rail, stepped below
.param vstart=0
.ic v(xdut.vneg)={vstart}

.control
set num_threads=1
save v(xdut.vneg) v(xdut.gs1) v(xdut.gs2) v(xdut.gs3) v(xdut.gs4)
+ v(xdut.gh1) v(xdut.gh2) v(xdut.gh3) v(xdut.gh4)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs2.g1) v(xdut.xcore.xs3.g1) v(xdut.xcore.xs4.g1)
+ v(xdut.xcore.xh1.g1) v(xdut.xcore.xh2.g1) v(xdut.xcore.xh3.g1) v(xdut.xcore.xh4.g1)

* The settled level is the mean of the last 1.5 us. A gate counts as woken
* at the last instant it was outside 5% of that level, so a late excursion
* out of the band is caught.
foreach start 0 -0.4 -0.8
  alterparam vstart = $start
  reset
  tran 1n 7u

  meas tran vneg_end avg v(xdut.vneg) from=5.5u to=7u
  let last = 0.5u
  foreach gate xdut.gs1 xdut.gs2 xdut.gs3 xdut.gs4 xdut.gh1 xdut.gh2 xdut.gh3 xdut.gh4 xdut.xcore.xs1.g1 xdut.xcore.xs2.g1 xdut.xcore.xs3.g1 xdut.xcore.xs4.g1 xdut.xcore.xh1.g1 xdut.xcore.xh2.g1 xdut.xcore.xh3.g1 xdut.xcore.xh4.g1
    meas tran level avg v($gate) from=5.5u to=7u
    let outside = abs(v($gate) - level) gt 0.05*abs(level)
    let last = max(last, vecmax(outside*time))
  end

  let wake_fast_us = (last - 0.5u)*1e6
  let vneg_final_v = vneg_end
  echo "wake_start_v = $start"
  echo "wake_fast_us = $&wake_fast_us"
  echo "vneg_final_v = $&vneg_final_v"
end
.endc

.end
