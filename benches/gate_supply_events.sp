Gemthrow on-gate supply: supply steps and throw-change charge

* ------------------------------------------------------------------------------
* Supply, clock and device under test
* ------------------------------------------------------------------------------

* The throw change runs at the corner's supply, and the steps from 1.62 to
* 1.98 V at 3 us follow from vstep. The clock swings to the supply.
vdd    vdd_base  0      {vdd}
vstep  vdd       vdd_base pwl(0 0 3u 0 3.01u 0 8u 0)
vshape shape     0      pulse(0 1 50n 1n 1n 49n 100n)
bclk   clk_src   0      v = v(vdd)*v(shape)
rclk   clk_src   clk    100
rboost boost_src boost  1k
xdut   clk boost vdd vgon 0 gate_supply

* Level-shifter outputs on VGON (see gate_supply_loop.sp)
rlseries  vgon    lseries 10k
clseries  lseries 0       4p
rlshunt   vgon    lshunt  3.3k
clshunt   lshunt  0       2.7p
clwiring  vgon    0       0.5p

* A throw change, 12 pC drawn from VGON in 100 ns, with BOOST high from
* 0.3 us before it for 1.9 us
idraw  vgon      0      pulse(0 120u 3u 10n 10n 90n 1)
vboostpulse boost_src 0 pulse(0 {vdd} 2.7u 1n 1n 1.9u 1)

* Every run starts from an operating point with VGON held at 1.80 V
.ic v(vgon)=1.80

.control
set num_threads=1
save v(vgon) v(vdd) v(xdut.run)

* ------------------------------------------------------------------------------
* Throw-change charge at the corner's supply
* ------------------------------------------------------------------------------

tran 5n 8u
meas tran level avg v(vgon) from=1.5u to=2.7u
meas tran draw_min min v(vgon) from=3u to=8u
meas tran draw_max max v(vgon) from=3u to=8u
let band = abs(v(vgon) - level) - 0.02*level
meas tran t_back when band=0 cross=last from=3u to=8u
let vgon_recovery_us = (t_back - 3u)*1e6
echo "vgon_draw_level_v = $&level"
echo "vgon_draw_min_v = $&draw_min"
echo "vgon_draw_max_v = $&draw_max"
echo "vgon_recovery_us = $&vgon_recovery_us"

* ------------------------------------------------------------------------------
* Ripple over the supply range
* ------------------------------------------------------------------------------

* Over 30 us from 3 us, once the approach from 1.80 V has settled. At 1.62 V
* and the hot corners the small doubler cannot carry the load alone, so the
* run timer fires boost events in a cycle of about 13 us. A 3 us window
* missed most of that swing, so the window holds two cycles and the timer's
* rising edges are counted.

alter idraw dc=0
alter @idraw[pulse] = [ 0 0 3u 10n 10n 90n 1 ]
alter @vboostpulse[pulse] = [ 0 0 2.7u 1n 1n 1.9u 1 ]

set ripple = 0
set timer_edges = 0
foreach supply 1.62 1.80 1.98
  alter vdd dc=$supply
  tran 5n 33u
  meas tran top max v(vgon) from=3u to=33u
  meas tran bottom min v(vgon) from=3u to=33u
  let ripple_now = (top - bottom)*1e3

  let running = (v(xdut.run) gt $supply/2) * (time ge 3u)
  let points = length(running)
  let rising = (running[1,points-1] - running[0,points-2]) gt 0.5
  let edges_now = mean(rising)*(points - 1)
  echo "supply $supply: ripple $&ripple_now mV, run-timer edges $&edges_now"
  if ripple_now gt $ripple
    set ripple = $&ripple_now
  end
  let timer_edges = $timer_edges + edges_now
  set timer_edges = $&timer_edges
end

* ------------------------------------------------------------------------------
* Supply steps from 1.62 to 1.98 V
* ------------------------------------------------------------------------------

alter vdd dc=1.62

* 10 ns edge
alter @vstep[pwl] = [ 0 0 3u 0 3.01u 0.36 8u 0.36 ]
tran 5n 8u
meas tran peak_fast max v(vgon) from=2u to=8u
set peak_fast_v = $&peak_fast

* 1 us edge
alter @vstep[pwl] = [ 0 0 3u 0 4u 0.36 8u 0.36 ]
tran 5n 8u
meas tran peak_slow max v(vgon) from=2u to=8u
set peak_slow_v = $&peak_slow

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let vgon_ripple_mv = $ripple
let vgon_step_peak_v = $peak_slow_v
if $peak_fast_v gt $peak_slow_v
  let vgon_step_peak_v = $peak_fast_v
end
echo "vgon_ripple_mv = $&vgon_ripple_mv"
echo "run_timer_edges = $timer_edges"
echo "vgon_step_peak_fast_v = $peak_fast_v"
echo "vgon_step_peak_slow_v = $peak_slow_v"
echo "vgon_step_peak_v = $&vgon_step_peak_v"
.endc

.end
