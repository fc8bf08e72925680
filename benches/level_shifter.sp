Gemthrow negative-rail level shifter: flip time, VNEG charge and static current

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd      0     {vdd}
vss    vss      0     0

* The rail comes from a source with the pump's order of output impedance into
* C_OUT, so a flip dips it as the real rail would.
vrail  rail     0     {-0.545*vdd}
rrail  rail     vneg  5k
cout   vneg     0     100p
vsense vneg_ls  vneg  0

* ------------------------------------------------------------------------------
* Input through 1 kohm, 1 ns edges
* ------------------------------------------------------------------------------

vin    in_src   0     pulse(0 {vdd} 2.5u 1n 1n 2.499u 5u)
rin    in_src   in    1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut in out outb vdd vdd vneg_ls vss neg_level_shifter

* Stand-in for one series arm's gate load: four 40 kohm gate resistors, each
* into 0.5 pF. sw_series_arm itself stops this transient at the falling flip
* with "Timestep too small" in its kit body diodes.
rg1    out      g1    40k
rg2    out      g2    40k
rg3    out      g3    40k
rg4    out      g4    40k
cg1    g1       vss   0.5p
cg2    g2       vss   0.5p
cg3    g3       vss   0.5p
cg4    g4       vss   0.5p

.control
set num_threads=1
save v(vdd) v(in) v(out) v(vneg) i(vsense) i(vdd)
tran 0.2n 12u

* ------------------------------------------------------------------------------
* Flip times, second pair of edges
* ------------------------------------------------------------------------------

meas tran vdd_level find v(vdd) at=7.49u
meas tran vneg_rest find v(vneg) at=7.49u
let mid_in  = vdd_level/2
let mid_out = (vdd_level + vneg_rest)/2
meas tran t_in_rise  when v(in)=$&mid_in   rise=2
meas tran t_out_rise when v(out)=$&mid_out rise=2
meas tran t_in_fall  when v(in)=$&mid_in   fall=2
meas tran t_out_fall when v(out)=$&mid_out fall=2
let flip_rise_ns = (t_out_rise - t_in_rise)*1e9
let flip_fall_ns = (t_out_fall - t_in_fall)*1e9

* ------------------------------------------------------------------------------
* Charge into VNEG per flip
* ------------------------------------------------------------------------------

let rise_end = t_in_rise + 500n
let fall_end = t_in_fall + 500n
meas tran q_rise integ i(vsense) from=$&t_in_rise to=$&rise_end
meas tran q_fall integ i(vsense) from=$&t_in_fall to=$&fall_end
let vneg_charge_rise_pc = q_rise*1e12
let vneg_charge_fall_pc = q_fall*1e12
let vneg_charge_pc = max(vneg_charge_rise_pc, vneg_charge_fall_pc)

* ------------------------------------------------------------------------------
* Static current, each state
* ------------------------------------------------------------------------------

meas tran idd_low   avg i(vdd)    from=7.0u  to=7.49u
meas tran idd_high  avg i(vdd)    from=9.5u  to=9.99u
meas tran ineg_low  avg i(vsense) from=7.0u  to=7.49u
meas tran ineg_high avg i(vsense) from=9.5u  to=9.99u
let static_current_na = max(abs(idd_high), abs(idd_low))*1e9
let static_vneg_current_na = max(abs(ineg_high), abs(ineg_low))*1e9

echo "flip_rise_ns = $&flip_rise_ns"
echo "flip_fall_ns = $&flip_fall_ns"
echo "vneg_charge_rise_pc = $&vneg_charge_rise_pc"
echo "vneg_charge_fall_pc = $&vneg_charge_fall_pc"
echo "vneg_charge_pc = $&vneg_charge_pc"
echo "static_current_na = $&static_current_na"
echo "static_vneg_current_na = $&static_vneg_current_na"
.endc

.end
