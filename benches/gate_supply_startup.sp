Gemthrow on-gate supply: start-up from a supply ramp

* ------------------------------------------------------------------------------
* Supply ramp and device under test
* ------------------------------------------------------------------------------

* From 0 V to the corner's supply in 1 us, with no load on VGON. The clock
* runs throughout and swings to the supply.
vdd    vdd       0      pwl(0 0 1u {vdd})
vshape shape     0      pulse(0 1 50n 1n 1n 49n 100n)
bclk   clk_src   0      v = v(vdd)*v(shape)
rclk   clk_src   clk    100
vboost boost     0      0
xdut   clk boost vdd vgon 0 gate_supply

.control
set num_threads=1
save v(vdd) v(vgon) v(xdut.gate) v(xdut.xsense.sense_a) v(xdut.xsense.tail)
tran 5n 25u

* ------------------------------------------------------------------------------
* Settled levels
* ------------------------------------------------------------------------------

meas tran vgon_end avg v(vgon) from=22u to=25u
meas tran gate_end avg v(xdut.gate) from=22u to=25u
meas tran cell_end avg v(xdut.xsense.sense_a) from=22u to=25u
meas tran tail_end avg v(xdut.xsense.tail) from=22u to=25u
meas tran vgon_peak max v(vgon) from=0 to=25u

* ------------------------------------------------------------------------------
* Start-up time
* ------------------------------------------------------------------------------

* The last time VGON leaves a 1% band about its settled level
let band = abs(v(vgon) - vgon_end) - 0.01*vgon_end
meas tran t_settle when band=0 cross=last

let startup_us = t_settle*1e6
let vgon_v = vgon_end
let vgon_peak_v = vgon_peak
let gate_v = gate_end
let cell_v = cell_end
let tail_v = tail_end
echo "startup_us = $&startup_us"
echo "vgon_v = $&vgon_v"
echo "vgon_peak_v = $&vgon_peak_v"
echo "gate_v = $&gate_v"
echo "cell_v = $&cell_v"
echo "tail_v = $&tail_v"
.endc

.end
