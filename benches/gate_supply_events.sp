Gemthrow on-gate supply: supply steps and throw-change charge

* ------------------------------------------------------------------------------
* Supply, clock and device under test
* ------------------------------------------------------------------------------

* The throw change runs at the corner's supply, and the steps from 1.62 to
* 1.98 V at 20 us follow from vstep. The clock swings to the supply.
vdd    vdd_base  0      {vdd}
vstep  vdd       vdd_base pwl(0 0 20u 0 20.01u 0 25u 0)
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

* A throw change, 8.6 pC drawn from VGON in 100 ns, with BOOST high from
* 0.3 us before it for 1.9 us
idraw  vgon      0      pulse(0 86u 20u 10n 10n 90n 1)
vboostpulse boost_src 0 pulse(0 {vdd} 19.7u 1n 1n 1.9u 1)

.control
set num_threads=1
save v(vgon) v(vdd)

* ------------------------------------------------------------------------------
* Throw-change charge at the corner's supply
* ------------------------------------------------------------------------------

tran 5n 25u
meas tran level avg v(vgon) from=18u to=19.7u
meas tran draw_min min v(vgon) from=20u to=25u
meas tran draw_max max v(vgon) from=20u to=25u
let band = abs(v(vgon) - level) - 0.02*level
meas tran t_back when band=0 cross=last from=20u to=25u
let vgon_recovery_us = (t_back - 20u)*1e6
echo "vgon_draw_level_v = $&level"
echo "vgon_draw_min_v = $&draw_min"
echo "vgon_draw_max_v = $&draw_max"
echo "vgon_recovery_us = $&vgon_recovery_us"

* ------------------------------------------------------------------------------
* Supply steps from 1.62 to 1.98 V
* ------------------------------------------------------------------------------

alter idraw dc=0
alter @idraw[pulse] = [ 0 0 20u 10n 10n 90n 1 ]
alter @vboostpulse[pulse] = [ 0 0 19.7u 1n 1n 1.9u 1 ]
alter vdd dc=1.62

* 10 ns edge
alter @vstep[pwl] = [ 0 0 20u 0 20.01u 0.36 25u 0.36 ]
tran 5n 25u
meas tran peak_fast max v(vgon) from=19u to=25u
set peak_fast_v = $&peak_fast

* 1 us edge
alter @vstep[pwl] = [ 0 0 20u 0 21u 0.36 25u 0.36 ]
tran 5n 25u
meas tran peak_slow max v(vgon) from=19u to=25u

let vgon_step_peak_v = peak_slow
if $peak_fast_v gt peak_slow
  let vgon_step_peak_v = $peak_fast_v
end
echo "vgon_step_peak_fast_v = $peak_fast_v"
echo "vgon_step_peak_slow_v = $&peak_slow"
echo "vgon_step_peak_v = $&vgon_step_peak_v"
.endc

.end
