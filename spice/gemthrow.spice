* ------------------------------------------------------------------------------
* gemthrow.spice    Gemthrow SP4T switch with negative-rail controller
* ------------------------------------------------------------------------------

.include sw_core.spice
.include sw_wells.spice
.include wires.spice
.include cp_slice.spice
.include cp_clock.spice
.include vneg_sense.spice
.include neg_level_shifter.spice
.include gate_supply.spice

.subckt gemthrow ANT RF1 RF2 RF3 RF4 VDD VSS CLK EN FAST CTL_S1 CTL_S2 CTL_S3 CTL_S4 CTL_H1 CTL_H2
+ CTL_H3 CTL_H4 BOOST

* ------------------------------------------------------------------------------
* Switch core
* ------------------------------------------------------------------------------

xwire ANT ant_core RF1 rf1_core RF2 rf2_core RF3 rf3_core RF4 rf4_core VSS wires
xcore ant_core rf1_core rf2_core rf3_core rf4_core gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 VDD VSS ws1 bs1_1
+ bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3
+ bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1
+ bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_core

* Well junctions sit above the core so that the drawn core can replace its
* overlap capacitance with them.
xwells VSS ws1 bs1_1 bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4
+ bs4_1 bs4_2 bs4_3 bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5
+ bh2_6 wh3 bh3_1 bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_wells

* ------------------------------------------------------------------------------
* Arm drivers
* ------------------------------------------------------------------------------

xlss1 CTL_S1 gs1 gsb1 VDD vgon vneg VSS neg_level_shifter
xlss2 CTL_S2 gs2 gsb2 VDD vgon vneg VSS neg_level_shifter
xlss3 CTL_S3 gs3 gsb3 VDD vgon vneg VSS neg_level_shifter
xlss4 CTL_S4 gs4 gsb4 VDD vgon vneg VSS neg_level_shifter
xlsh1 CTL_H1 gh1 ghb1 VDD vgon vneg VSS neg_level_shifter
xlsh2 CTL_H2 gh2 ghb2 VDD vgon vneg VSS neg_level_shifter
xlsh3 CTL_H3 gh3 ghb3 VDD vgon vneg VSS neg_level_shifter
xlsh4 CTL_H4 gh4 ghb4 VDD vgon vneg VSS neg_level_shifter

* On-gate level, held below VDD at high supply for the on FETs' gate range
xgon CLK BOOST VDD vgon VSS gate_supply

* ------------------------------------------------------------------------------
* Negative rail
* ------------------------------------------------------------------------------

xclock CLK EN FAST BOOST pump coarse VDD VSS pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 cp_clock
xpump0 vneg pa0 pb0 VDD VSS cp_slice
xpump1 vneg pa1 pb1 VDD VSS cp_slice
xpump2 vneg pa2 pb2 VDD VSS cp_slice
xpump3 vneg pa3 pb3 VDD VSS cp_slice
xsense CLK EN vneg pump coarse VDD VSS vneg_sense

* C_OUT, 100 pF in 16 plates of 56 x 56 um
xcout1  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout2  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout3  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout4  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout5  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout6  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout7  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout8  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout9  vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout10 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout11 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout12 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout13 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout14 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout15 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56
xcout16 vneg VSS sky130_fd_pr__cap_mim_m3_1 w=56 l=56

.ends gemthrow
