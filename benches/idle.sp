Gemthrow slow-mode supply current with the rail regulated and no RF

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

* Start just short of the regulated level, so that the loop takes over
* within a microsecond instead of pumping up from 0 V
.ic v(xdut.vneg)={-0.53*vdd}

* VGON likewise starts at its regulated level, not where the frozen doubler
* of the operating point leaves it
.ic v(xdut.vgon)=1.80

.control
set num_threads=1
save v(vdd) v(xdut.vneg) v(xdut.pump) i(vdd)
tran 1n 8u

* ------------------------------------------------------------------------------
* Current over whole regulation cycles
* ------------------------------------------------------------------------------

* From one PUMP assertion to the last one in the run, so that VNEG is at the
* same point of its cycle at both ends and C_OUT adds no charge
meas tran supply avg v(vdd) from=1u to=8u
let half = supply/2
meas tran start when v(xdut.pump)=$&half rise=1 td=2u
meas tran stop when v(xdut.pump)=$&half rise=last
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran vneg_start find v(xdut.vneg) at=$&start
meas tran vneg_stop find v(xdut.vneg) at=$&stop

let idd_slow_ua = -idd*1e6
let idle_window_us = (stop - start)*1e6
let vneg_idle_v = vneg_stop
echo "idd_slow_ua = $&idd_slow_ua"
echo "idle_window_us = $&idle_window_us"
echo "vneg_idle_v = $&vneg_idle_v"
.endc

.end
