Gemthrow rail sense: fine and coarse trip levels of VNEG

* ------------------------------------------------------------------------------
* Supply, clock and a slow VNEG ramp
* ------------------------------------------------------------------------------

vdd    vdd      0     {vdd}
vclk   clk      0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
ven    en       0     {vdd}

* From -0.44 VDD to -0.66 VDD in 14 us, about 3 mV of VNEG a decision at
* 1.98 V. The ramp starts well short of the coarse tap, because over
* mismatch that tap alone can sit 11% short of the fine level.
vneg   vneg     0     pwl(0 {-0.44*vdd} 0.5u {-0.44*vdd} 14.5u {-0.66*vdd})

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut clk en vneg pump coarse vdd 0 vneg_sense

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moved the trip level.
.option reltol=1e-4

.control
set num_threads=1
save v(vdd) v(vneg) v(pump) v(coarse)
tran 1n 14.5u

* ------------------------------------------------------------------------------
* Trip levels, at the last decision that asked for a pump cycle
* ------------------------------------------------------------------------------

meas tran supply avg v(vdd) from=1u to=2u
let half = supply/2
meas tran t_coarse when v(coarse)=$&half fall=last
meas tran t_fine when v(pump)=$&half fall=last
meas tran vneg_coarse find v(vneg) at=$&t_coarse
meas tran vneg_fine find v(vneg) at=$&t_fine

let vneg_fine_v = vneg_fine
let vneg_coarse_v = vneg_coarse
let coarse_short_pct = (1 - vneg_coarse/vneg_fine)*100
let fine_ratio = -vneg_fine/supply

* ------------------------------------------------------------------------------
* Decision time at those two decisions
* ------------------------------------------------------------------------------

* CLK falls through half supply at 100.5 ns of each 100 ns period. The input
* is within a few mV of the threshold at these decisions, so the latch is
* near its slowest. cp_clock samples the decisions 50 ns after the edge.
let edge_coarse = 100n*floor((t_coarse - 0.5n)/100n) + 0.5n
let edge_fine = 100n*floor((t_fine - 0.5n)/100n) + 0.5n
let decision_ns = max(t_coarse - edge_coarse, t_fine - edge_fine)*1e9
echo "vneg_fine_v = $&vneg_fine_v"
echo "vneg_coarse_v = $&vneg_coarse_v"
echo "coarse_short_pct = $&coarse_short_pct"
echo "fine_ratio = $&fine_ratio"
echo "decision_ns = $&decision_ns"
.endc

.end
