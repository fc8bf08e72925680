Gemthrow pump slice: VNEG reached and supply current against non-overlap gap

* ------------------------------------------------------------------------------
* Supplies, one per copy
* ------------------------------------------------------------------------------

* Four copies of cp_clock and one running slice, each with its own supply, so
* that every gap has its own current. The delay capacitor side (gap_side, um)
* sets the gap, which is measured below.
vdd0   vdd0     0     {vdd}
vdd1   vdd1     0     {vdd}
vdd2   vdd2     0     {vdd}
vdd3   vdd3     0     {vdd}

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------

vclk   clk_src  0     pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src  clk   100
ven    en_src   0     {vdd}
ren    en_src   en    1k
vfast  fast     0     0
* BOOST is held low with FAST, and COARSE follows PUMP
vpump  pump_src 0     {vdd}
rpump  pump_src pump  1k

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------

xclk0  clk en fast fast pump pump vdd0 0 pa0 pb0 pa0_1 pb0_1 pa0_2 pb0_2 pa0_3 pb0_3 cp_clock gap_side=1
xsl0   vneg0 pa0 pb0 vdd0 0 cp_slice
xcout0 vneg0 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrl0   vneg0 0 0 sky130_fd_pr__res_high_po w=0.35 l=505

xclk1  clk en fast fast pump pump vdd1 0 pa1 pb1 pa1_1 pb1_1 pa1_2 pb1_2 pa1_3 pb1_3 cp_clock gap_side=4
xsl1   vneg1 pa1 pb1 vdd1 0 cp_slice
xcout1 vneg1 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrl1   vneg1 0 0 sky130_fd_pr__res_high_po w=0.35 l=505

xclk2  clk en fast fast pump pump vdd2 0 pa2 pb2 pa2_1 pb2_1 pa2_2 pb2_2 pa2_3 pb2_3 cp_clock gap_side=8
xsl2   vneg2 pa2 pb2 vdd2 0 cp_slice
xcout2 vneg2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrl2   vneg2 0 0 sky130_fd_pr__res_high_po w=0.35 l=505

xclk3  clk en fast fast pump pump vdd3 0 pa3 pb3 pa3_1 pb3_1 pa3_2 pb3_2 pa3_3 pb3_3 cp_clock gap_side=12
xsl3   vneg3 pa3 pb3 vdd3 0 cp_slice
xcout3 vneg3 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrl3   vneg3 0 0 sky130_fd_pr__res_high_po w=0.35 l=505

* 20 pF in place of C_OUT settles in about 2 us, so the level reached is read
* from a short run. Start near it.
.ic v(vneg0)=-1.2 v(vneg1)=-1.2 v(vneg2)=-1.2 v(vneg3)=-1.2

.control
set num_threads=1
save v(vdd0) v(vneg0) v(vneg1) v(vneg2) v(vneg3) i(vdd0) i(vdd1) i(vdd2) i(vdd3)
+ v(xsl0.bota) v(xsl0.botb) v(xsl1.bota) v(xsl1.botb) v(xsl2.bota) v(xsl2.botb) v(xsl3.bota) v(xsl3.botb)
tran 1n 8u

meas tran supply avg v(vdd0) from=6u to=8u
let half = supply/2

* ------------------------------------------------------------------------------
* Measured gaps
* ------------------------------------------------------------------------------

* Plate A falls, then plate B rises after the gap, once every other cycle
meas tran fall0 when v(xsl0.bota)=$&half fall=1 td=7u
meas tran rise0 when v(xsl0.botb)=$&half rise=1 td=$&fall0
meas tran fall1 when v(xsl1.bota)=$&half fall=1 td=7u
meas tran rise1 when v(xsl1.botb)=$&half rise=1 td=$&fall1
meas tran fall2 when v(xsl2.bota)=$&half fall=1 td=7u
meas tran rise2 when v(xsl2.botb)=$&half rise=1 td=$&fall2
meas tran fall3 when v(xsl3.bota)=$&half fall=1 td=7u
meas tran rise3 when v(xsl3.botb)=$&half rise=1 td=$&fall3

* ------------------------------------------------------------------------------
* Level reached and supply current
* ------------------------------------------------------------------------------

meas tran vneg0 avg v(vneg0) from=6u to=8u
meas tran vneg1 avg v(vneg1) from=6u to=8u
meas tran vneg2 avg v(vneg2) from=6u to=8u
meas tran vneg3 avg v(vneg3) from=6u to=8u
meas tran idd0 avg i(vdd0) from=6u to=8u
meas tran idd1 avg i(vdd1) from=6u to=8u
meas tran idd2 avg i(vdd2) from=6u to=8u
meas tran idd3 avg i(vdd3) from=6u to=8u

let gap_a_ns = (rise0 - fall0)*1e9
let gap_b_ns = (rise1 - fall1)*1e9
let gap_c_ns = (rise2 - fall2)*1e9
let gap_d_ns = (rise3 - fall3)*1e9
let vneg_a_v = vneg0
let vneg_b_v = vneg1
let vneg_c_v = vneg2
let vneg_d_v = vneg3
let idd_a_ua = -idd0*1e6
let idd_b_ua = -idd1*1e6
let idd_c_ua = -idd2*1e6
let idd_d_ua = -idd3*1e6
echo "gap_a_ns = $&gap_a_ns"
echo "gap_b_ns = $&gap_b_ns"
echo "gap_c_ns = $&gap_c_ns"
echo "gap_d_ns = $&gap_d_ns"
echo "vneg_a_v = $&vneg_a_v"
echo "vneg_b_v = $&vneg_b_v"
echo "vneg_c_v = $&vneg_c_v"
echo "vneg_d_v = $&vneg_d_v"
echo "idd_a_ua = $&idd_a_ua"
echo "idd_b_ua = $&idd_b_ua"
echo "idd_c_ua = $&idd_c_ua"
echo "idd_d_ua = $&idd_d_ua"
.endc

.end
