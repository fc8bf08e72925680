Gemthrow slow-mode supply current and ANT spectrum with the rails regulated and no RF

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
xdut ant rf1 rf2 rf3 rf4 vdd 0 clk en fast ctl_on ctl_off ctl_off ctl_off ctl_off ctl_on ctl_on ctl_on
+ ctl_off gemthrow

* Throw 1 connected, BOOST low. VGON's ripple reaches ANT through the on
* series arm, which the reset state lacks, so the spur row needs a connected
* throw. That is also the normal slow-mode state for the current row, and
* sharing this run adds only the ff_hot run to CI, where a spur bench of its
* own would add runs at tt and ff_hot.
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
save v(vdd) v(xdut.vneg) v(xdut.pump) i(vdd) v(ant) v(xdut.vgon)

* Only the settled 6 us (60 CLK periods) are kept, for the spectrum
tran 1n 8u 2u

* ------------------------------------------------------------------------------
* Current over whole regulation cycles
* ------------------------------------------------------------------------------

* From one PUMP assertion to the last one in the run, so that VNEG is at the
* same point of its cycle at both ends and C_OUT adds no charge
meas tran supply avg v(vdd) from=2u to=8u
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

* ------------------------------------------------------------------------------
* Spur at ANT over the same 6 us
* ------------------------------------------------------------------------------

meas tran vgon_high max v(xdut.vgon) from=2u to=8u
meas tran vgon_low min v(xdut.vgon) from=2u to=8u
let vgon_ripple_mv = (vgon_high - vgon_low)*1e3
echo "vgon_ripple_mv = $&vgon_ripple_mv"

* ngspice pads the 6001 points to 8192 with zeros and scales by the padded
* length, so the lines are scaled back by the ratio. A flat-top window keeps
* a line between bins within 0.01 dB.
set specwindow=flattop
linearize v(ant) v(xdut.vgon) v(xdut.vneg)
let points = length(time)
let padding = 2^ceil(ln(points)/ln(2))/points
set padding = "$&padding"
fft v(ant) v(xdut.vgon) v(xdut.vneg)
let ant_line = mag(v(ant))*$padding
let vgon_line = mag(v(xdut.vgon))*$padding
let vneg_line = mag(v(xdut.vneg))*$padding
meas sp ant_peak max ant_line from=1e6 to=100e6
meas sp ant_peak_hz max_at ant_line from=1e6 to=100e6
meas sp vgon_at_peak find vgon_line at=$&ant_peak_hz
meas sp vneg_at_peak find vneg_line at=$&ant_peak_hz

* dBm of a sine of this peak amplitude into the 50 ohm at ANT
let ant_spur_dbm = db(ant_peak) + 10
let ant_spur_mhz = ant_peak_hz/1e6
let vgon_spur_line_uv = vgon_at_peak*1e6
let vneg_spur_line_uv = vneg_at_peak*1e6
echo "ant_spur_dbm = $&ant_spur_dbm"
echo "ant_spur_mhz = $&ant_spur_mhz"
echo "vgon_spur_line_uv = $&vgon_spur_line_uv"
echo "vneg_spur_line_uv = $&vneg_spur_line_uv"
.endc

.end
