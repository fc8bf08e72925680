Gemthrow on-gate supply: restart after a supply dropout

* ------------------------------------------------------------------------------
* Supply dropout and device under test
* ------------------------------------------------------------------------------

* Settled at the corner's supply, VDD falls to 0 V in 1 us at 2 us, stays
* there for 20 us and returns in 1 us from 23 us. The clock swings to the
* supply, so it stops with it.
vdd    vdd       0      pwl(0 {vdd} 2u {vdd} 3u 0 23u 0 24u {vdd})
vshape shape     0      pulse(0 1 50n 1n 1n 49n 100n)
bclk   clk_src   0      v = v(vdd)*v(shape)
rclk   clk_src   clk    100
vboost boost     0      0
xdut   clk boost vdd vgon 0 gate_supply

* VGON is emptied by a 10 kohm bleed switched on from the start of the fall
* to the start of the return. Its 1.6 us time constant on the 160 pF
* reservoir leaves VGON under 0.2 mV after 20 us, and the bleed is open again
* before VDD comes back.
vbleed bleed     0      pwl(0 0 2u 0 2.1u 1 22.9u 1 23u 0)
bbleed vgon      0      i = v(bleed)*v(vgon)/10k

* The run starts from an operating point with VGON held at 1.80 V, which
* leaves the start detector as long regulation does
.ic v(vgon)=1.80

.control
set num_threads=1
save v(vdd) v(vgon) v(xdut.start) v(xdut.xstart.sdx)
tran 5n 60u

* ------------------------------------------------------------------------------
* Before and during the dropout
* ------------------------------------------------------------------------------

meas tran vgon_before avg v(vgon) from=1u to=2u
meas tran sdx_before avg v(xdut.xstart.sdx) from=1u to=2u
meas tran vgon_off max v(vgon) from=22u to=23u
meas tran sdx_off find v(xdut.xstart.sdx) at=23u

* ------------------------------------------------------------------------------
* Return of the supply
* ------------------------------------------------------------------------------

meas tran start_peak max v(xdut.start) from=23u to=30u

* Level over 8 us, as the level bench reads it, to average the limit cycle
meas tran vgon_end avg v(vgon) from=52u to=60u
meas tran vgon_peak max v(vgon) from=23u to=60u

* The last time VGON leaves a 1% band about its settled level, from the
* start of the second ramp
let band = abs(v(vgon) - vgon_end) - 0.01*vgon_end
meas tran t_settle when band=0 cross=last

let restart_us = (t_settle - 23u)*1e6
let restart_vgon_v = vgon_end
let restart_peak_v = vgon_peak
let before_vgon_v = vgon_before
let before_sdx_v = sdx_before
let dropout_vgon_v = vgon_off
let dropout_sdx_v = sdx_off
let restart_start_v = start_peak
echo "restart_us = $&restart_us"
echo "restart_vgon_v = $&restart_vgon_v"
echo "restart_peak_v = $&restart_peak_v"
echo "before_vgon_v = $&before_vgon_v"
echo "before_sdx_v = $&before_sdx_v"
echo "dropout_vgon_v = $&dropout_vgon_v"
echo "dropout_sdx_v = $&dropout_sdx_v"
echo "restart_start_v = $&restart_start_v"
.endc

.end
