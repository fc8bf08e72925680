Gemthrow on-gate supply: VGON level, ripple and supply current

* ------------------------------------------------------------------------------
* Supply, clock and device under test
* ------------------------------------------------------------------------------

* The clock swings to the supply, whatever the supply is altered to
vdd    vdd       0      {vdd}
vshape shape     0      pulse(0 1 50n 1n 1n 49n 100n)
bclk   clk_src   0      v = v(vdd)*v(shape)
rclk   clk_src   clk    100
vboost boost     0      0
xdut   clk boost vdd vgon 0 gate_supply

* Level-shifter outputs on VGON (see gate_supply_loop.sp)
rlseries  vgon    lseries 10k
clseries  lseries 0       4p
rlshunt   vgon    lshunt  3.3k
clshunt   lshunt  0       2.7p
clwiring  vgon    0       0.5p

* Each level is taken from a transient, 20 us after the operating point,
* over the last 5 us. The on gates draw no static current.
.control
set num_threads=1
save v(vgon) i(vdd) @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8[id]

* ------------------------------------------------------------------------------
* Level at the corner's supply
* ------------------------------------------------------------------------------

tran 5n 25u
meas tran vgon_avg avg v(vgon) from=20u to=25u
meas tran vgon_top max v(vgon) from=20u to=25u
meas tran vgon_bottom min v(vgon) from=20u to=25u
meas tran idd avg i(vdd) from=20u to=25u
meas tran ishunt avg @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8[id] from=20u to=25u
let vgon_v = vgon_avg
let ripple_corner_mv = (vgon_top - vgon_bottom)*1e3
let clamp_current_ua = ishunt*1e6
let supply_current_ua = -idd*1e6
echo "vgon_v = $&vgon_v"
echo "clamp_current_ua = $&clamp_current_ua"
echo "supply_current_ua = $&supply_current_ua"

* ------------------------------------------------------------------------------
* Levels and ripple over the supply range
* ------------------------------------------------------------------------------

set lowest = 9
set highest = 0
set ripple = 0
foreach supply 1.62 1.80 1.98
  alter vdd dc=$supply
  tran 5n 25u
  meas tran level avg v(vgon) from=20u to=25u
  meas tran top max v(vgon) from=20u to=25u
  meas tran bottom min v(vgon) from=20u to=25u
  let ripple_now = (top - bottom)*1e3
  echo "supply $supply: VGON $&level V, ripple $&ripple_now mV"
  if level lt $lowest
    set lowest = $&level
  end
  if level gt $highest
    set highest = $&level
  end
  if ripple_now gt $ripple
    set ripple = $&ripple_now
  end
  set level_now = $&level
end

* the last supply of the loop is 1.98 V
setplot const
let vgon_hi_v = $level_now
let vgon_min_v = $lowest
let vgon_max_v = $highest
let vgon_ripple_mv = $ripple
echo "vgon_hi_v = $&vgon_hi_v"
echo "vgon_min_v = $&vgon_min_v"
echo "vgon_max_v = $&vgon_max_v"
echo "vgon_ripple_mv = $&vgon_ripple_mv"
.endc

.end
