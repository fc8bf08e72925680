Gemthrow on-gate supply: VGON level and supply current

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

* Each run starts from an operating point with VGON held at 1.80 V, near
* its level, and takes the level over the last 8 us of 10 us. The doubler
* runs a limit cycle of about 1 us, and a 3.5 us window read the level up
* to 2 mV low where it caught part of one. Start-up is judged in
* gate_supply_startup.
.ic v(vgon)=1.80

.control
set num_threads=1
save v(vgon) i(vdd) @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id]

* ------------------------------------------------------------------------------
* Levels over the supply range
* ------------------------------------------------------------------------------

set lowest = 9
set highest = 0
foreach supply 1.62 1.80 1.98
  alter vdd dc=$supply
  tran 5n 10u
  meas tran level avg v(vgon) from=2u to=10u
  meas tran idd avg i(vdd) from=2u to=10u
  meas tran ishunt avg @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id] from=2u to=10u
  let current_now = -idd*1e6
  let clamp_now = ishunt*1e6
  echo "supply $supply: VGON $&level V, supply current $&current_now uA, clamp $&clamp_now uA"
  if level lt $lowest
    set lowest = $&level
  end
  if level gt $highest
    set highest = $&level
  end
  if $supply eq 1.80
    set vgon_mid = $&level
    set current_mid = $&current_now
    set clamp_mid = $&clamp_now
  end
  set level_now = $&level
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* The last supply of the loop is 1.98 V. Current and clamp are at 1.80 V.
setplot const
let vgon_v = $vgon_mid
let supply_current_ua = $current_mid
let clamp_current_ua = $clamp_mid
let vgon_hi_v = $level_now
let vgon_min_v = $lowest
let vgon_max_v = $highest
echo "vgon_v = $&vgon_v"
echo "supply_current_ua = $&supply_current_ua"
echo "clamp_current_ua = $&clamp_current_ua"
echo "vgon_hi_v = $&vgon_hi_v"
echo "vgon_min_v = $&vgon_min_v"
echo "vgon_max_v = $&vgon_max_v"
.endc

.end
