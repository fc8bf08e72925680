Gemthrow sparams: S-parameters of the switch core, every throw
* ----------------------------------------------------------------------------
* sparams.sp    S-parameters of the switch core, every throw
* ----------------------------------------------------------------------------

.include ../spice/gemthrow.spice

* ----------------------------------------------------------------------------
* Throw change, whole circuit
* ----------------------------------------------------------------------------

* The rail starts near its settled level and the pump runs in slow mode from
* t = 0, which holds the rail alone for 2.5 us and gives the regulated level
* over five whole CLK periods. The whole circuit then goes from the reset
* state (every series arm off, every shunt arm on) to throw 1, break before
* make, with BOOST as the sequencer drives it (from the break until 16 CLK
* periods after the make). The rail must be back within 2% of the
* slow-mode level over the last five CLK periods, 1.2 us after BOOST, and
* the gate and body levels at the end set the AC runs below. Fast wake-up
* is the wakeup bench's.
.param t_slow_from = 1.95u
.param t_slow_to   = 2.45u
.param t_break     = 2.5u
.param t_make      = 2.8u
.param t_boost_end = {t_make + 1.6u}
.param t_tran_end  = 5.7u
.csparam t_slow_from = {t_slow_from}
.csparam t_slow_to   = {t_slow_to}
.csparam t_tran_end  = {t_tran_end}
.ic v(xdut.vneg) = {-0.545*vdd}

* The frozen doubler of the operating point would leave VGON at VDD less a
* threshold, so it starts at its regulated level.
.ic v(xdut.vgon) = 1.80

* The comparators resolve a few mV at the divider within a nanosecond, and
* at the default tolerance the time step alone moves the regulated level
* by several percent.
.option reltol=1e-4

xdut tant trf1 trf2 trf3 trf4 vdd 0 clk ten tfast tcs1 tcs_off tcs_off tcs_off tch1 tch_on tch_on tch_on
+ tboost gemthrow
rtant tant 0 50
rtrf1 trf1 0 50
rtrf2 trf2 0 50
rtrf3 trf3 0 50
rtrf4 trf4 0 50

vclk   tclk_src  0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   tclk_src  clk 100
ven    ten_src   0 {vdd}
ren    ten_src   ten 1k
vfast  tfast_src 0 0
rfast  tfast_src tfast 1k

* Control lines as the sequencer drives them, with its dead time of 300 ns
vcs1   tcs1_src  0 pwl(0 0 {t_make} 0 {t_make+1n} {vdd})
rcs1   tcs1_src  tcs1 1k
vch1   tch1_src  0 pwl(0 {vdd} {t_break} {vdd} {t_break+1n} 0)
rch1   tch1_src  tch1 1k
vboost tboost_src 0 pwl(0 0 {t_break} 0 {t_break+1n} {vdd} {t_boost_end} {vdd} {t_boost_end+1n} 0)
rboost tboost_src tboost 1k
rcsoff tcs_off   0 1k
rchon  vdd       tch_on 1k

* ----------------------------------------------------------------------------
* Device under test, AC
* ----------------------------------------------------------------------------

xwire ant antc rf1 rf1c rf2 rf2c rf3 rf3c rf4 rf4c 0 wires
xcore antc rf1c rf2c rf3c rf4c gs1 gs2 gs3 gs4 gh1 gh2 gh3 gh4 vdd 0 ws1 bs1_1 bs1_2 bs1_3 bs1_4 ws2
+ bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4 bs4_1 bs4_2 bs4_3 bs4_4 wh1 bh1_1 bh1_2
+ bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5 bh2_6 wh3 bh3_1 bh3_2 bh3_3 bh3_4 bh3_5
+ bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_core
xwells 0 ws1 bs1_1 bs1_2 bs1_3 bs1_4 ws2 bs2_1 bs2_2 bs2_3 bs2_4 ws3 bs3_1 bs3_2 bs3_3 bs3_4 ws4
+ bs4_1 bs4_2 bs4_3 bs4_4 wh1 bh1_1 bh1_2 bh1_3 bh1_4 bh1_5 bh1_6 wh2 bh2_1 bh2_2 bh2_3 bh2_4 bh2_5
+ bh2_6 wh3 bh3_1 bh3_2 bh3_3 bh3_4 bh3_5 bh3_6 wh4 bh4_1 bh4_2 bh4_3 bh4_4 bh4_5 bh4_6 sw_wells

* 50 ohm ports
vpant  eant  0 dc 0 ac 0
rpant  eant  ant  50
vprf1  erf1  0 dc 0 ac 0
rprf1  erf1  rf1  50
vprf2  erf2  0 dc 0 ac 0
rprf2  erf2  rf2  50
vprf3  erf3  0 dc 0 ac 0
rprf3  erf3  rf3  50
vprf4  erf4  0 dc 0 ac 0
rprf4  erf4  rf4  50

* Gate levels, set from the transient
.param vneg = {-0.545*vdd}
vgs1 gs1 0 {vneg}
vgs2 gs2 0 {vneg}
vgs3 gs3 0 {vneg}
vgs4 gs4 0 {vneg}
vgh1 gh1 0 {vdd}
vgh2 gh2 0 {vdd}
vgh3 gh3 0 {vdd}
vgh4 gh4 0 {vdd}

* Each body is held at its level through 1 Gohm, open at RF
vbbs1 bbs1 0 0
rbbs1_1 bbs1 bs1_1 1g
rbbs1_2 bbs1 bs1_2 1g
rbbs1_3 bbs1 bs1_3 1g
rbbs1_4 bbs1 bs1_4 1g
vbbs2 bbs2 0 0
rbbs2_1 bbs2 bs2_1 1g
rbbs2_2 bbs2 bs2_2 1g
rbbs2_3 bbs2 bs2_3 1g
rbbs2_4 bbs2 bs2_4 1g
vbbs3 bbs3 0 0
rbbs3_1 bbs3 bs3_1 1g
rbbs3_2 bbs3 bs3_2 1g
rbbs3_3 bbs3 bs3_3 1g
rbbs3_4 bbs3 bs3_4 1g
vbbs4 bbs4 0 0
rbbs4_1 bbs4 bs4_1 1g
rbbs4_2 bbs4 bs4_2 1g
rbbs4_3 bbs4 bs4_3 1g
rbbs4_4 bbs4 bs4_4 1g
vbbh1 bbh1 0 0
rbbh1_1 bbh1 bh1_1 1g
rbbh1_2 bbh1 bh1_2 1g
rbbh1_3 bbh1 bh1_3 1g
rbbh1_4 bbh1 bh1_4 1g
rbbh1_5 bbh1 bh1_5 1g
rbbh1_6 bbh1 bh1_6 1g
vbbh2 bbh2 0 0
rbbh2_1 bbh2 bh2_1 1g
rbbh2_2 bbh2 bh2_2 1g
rbbh2_3 bbh2 bh2_3 1g
rbbh2_4 bbh2 bh2_4 1g
rbbh2_5 bbh2 bh2_5 1g
rbbh2_6 bbh2 bh2_6 1g
vbbh3 bbh3 0 0
rbbh3_1 bbh3 bh3_1 1g
rbbh3_2 bbh3 bh3_2 1g
rbbh3_3 bbh3 bh3_3 1g
rbbh3_4 bbh3 bh3_4 1g
rbbh3_5 bbh3 bh3_5 1g
rbbh3_6 bbh3 bh3_6 1g
vbbh4 bbh4 0 0
rbbh4_1 bbh4 bh4_1 1g
rbbh4_2 bbh4 bh4_2 1g
rbbh4_3 bbh4 bh4_3 1g
rbbh4_4 bbh4 bh4_4 1g
rbbh4_5 bbh4 bh4_5 1g
rbbh4_6 bbh4 bh4_6 1g

* ----------------------------------------------------------------------------
* Input capacitance of one off series arm
* ----------------------------------------------------------------------------

* One throw branch, as in the core with another throw on: the series arm off,
* its throw shunted by the on shunt arm and its 50 ohm port.

vfix  fsense 0 dc 0 ac 1
vfixi fsense fa 0
xfs fa frf gs2 vdd 0 fws fb1 fb2 fb3 fb4 sw_series_arm
xfh frf 0 gh2 vdd 0 fwh fc1 fc2 fc3 fc4 fc5 fc6 sw_shunt_arm
rfrf frf 0 50
xfwells 0 fws fb1 fb2 fb3 fb4  vdd 0 0 0 0  vdd 0 0 0 0  vdd 0 0 0 0
+ fwh fc1 fc2 fc3 fc4 fc5 fc6  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells
rfb1 bbs2 fb1 1g
rfc1 bbh2 fc1 1g
rfb2 bbs2 fb2 1g
rfc2 bbh2 fc2 1g
rfb3 bbs2 fb3 1g
rfc3 bbh2 fc3 1g
rfb4 bbs2 fb4 1g
rfc4 bbh2 fc4 1g
rfc5 bbh2 fc5 1g
rfc6 bbh2 fc6 1g

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsup vdd 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames


* Throw change
save v(xdut.gs1) v(xdut.gs2) v(xdut.bs1_1) v(xdut.bs1_2) v(xdut.bs1_3) v(xdut.bs1_4)
+ v(xdut.bs2_1) v(xdut.bs2_2) v(xdut.bs2_3) v(xdut.bs2_4) v(xdut.bh1_1) v(xdut.bh1_2) v(xdut.bh1_3)
+ v(xdut.bh1_4) v(xdut.bh1_5) v(xdut.bh1_6) v(xdut.bh2_1) v(xdut.bh2_2) v(xdut.bh2_3) v(xdut.bh2_4)
+ v(xdut.bh2_5) v(xdut.bh2_6)
+ v(ant) v(rf1) v(rf2) v(rf3) v(rf4) i(vfixi) v(fa) v(xdut.vneg)
tran 1n $&t_tran_end
let last = length(time) - 1

* Rail: time-weighted means over whole CLK periods (rising edges at
* 50 ns + k x 100 ns)
let vneg = v(xdut.vneg)
let i_from = length(time)*mean(time lt t_slow_from)
let i_to = length(time)*mean(time lt t_slow_to)
let width = time[i_from + 1, i_to] - time[i_from, i_to - 1]
let vneg_slow = mean(width*(vneg[i_from + 1, i_to] + vneg[i_from, i_to - 1])/2)/mean(width)
let i_from = length(time)*mean(time lt (t_tran_end - 550n))
let i_to = length(time)*mean(time lt (t_tran_end - 50n))
let width = time[i_from + 1, i_to] - time[i_from, i_to - 1]
let vneg_end = mean(width*(vneg[i_from + 1, i_to] + vneg[i_from, i_to - 1])/2)/mean(width)
let rail_error = abs(vneg_end/vneg_slow - 1)*100
echo "vneg_slow_v = $&vneg_slow"
echo "vneg_end_v = $&vneg_end"
echo "rail_error_pct = $&rail_error"
if rail_error gt 2
  echo "error: VNEG is $&rail_error % from the slow-mode level when the AC levels are taken"
end

let vneg_v     = v(xdut.gs2)[last]
let von_v      = v(xdut.gs1)[last]
let body_on_v  = (v(xdut.bs1_1)[last] + v(xdut.bs1_2)[last] + v(xdut.bs1_3)[last] + v(xdut.bs1_4)[last])/4
let body_off_v = (v(xdut.bs2_1)[last] + v(xdut.bs2_2)[last] + v(xdut.bs2_3)[last] + v(xdut.bs2_4)[last])/4
let shunt_on_v  = (v(xdut.bh2_1)[last] + v(xdut.bh2_2)[last] + v(xdut.bh2_3)[last] + v(xdut.bh2_4)[last]
+ + v(xdut.bh2_5)[last] + v(xdut.bh2_6)[last])/6
let shunt_off_v = (v(xdut.bh1_1)[last] + v(xdut.bh1_2)[last] + v(xdut.bh1_3)[last] + v(xdut.bh1_4)[last]
+ + v(xdut.bh1_5)[last] + v(xdut.bh1_6)[last])/6
echo "vneg_v = $&vneg_v"
echo "von_v = $&von_v"
echo "body_on_v = $&body_on_v"
echo "body_off_v = $&body_off_v"
echo "body_shunt_on_v = $&shunt_on_v"
echo "body_shunt_off_v = $&shunt_off_v"
set vneg = "$&vneg_v"
set von = "$&von_v"
set body_on = "$&body_on_v"
set body_off = "$&body_off_v"
set shunt_on = "$&shunt_on_v"
set shunt_off = "$&shunt_off_v"

* Off series arm and path capacitance, throw 1 on
alter vgs1 dc = $von
alter vgh1 dc = $vneg
alter vbbs1 dc = $body_on
alter vbbh1 dc = $shunt_off
foreach arm s2 s3 s4
  alter vbb$arm dc = $body_off
end
foreach arm h2 h3 h4
  alter vbb$arm dc = $shunt_on
end
alter vgs2 dc = $vneg
alter vgs3 dc = $vneg
alter vgs4 dc = $vneg
alter vgh2 dc = $von
alter vgh3 dc = $von
alter vgh4 dc = $von
alter vpant acmag = 1
ac lin 26 0.5e9 3e9
* Point 15 is 2.0 GHz
let cin_off_arm = abs(imag(i(vfixi)/v(fa)))[15]/(2*pi*2e9)*1e15
let yin = (1 - (2*v(ant) - 1))/(50*(1 + (2*v(ant) - 1)))
let cshunt_path = imag(yin)[15]/(2*pi*2e9)*1e15
echo "cin_off_arm_ff = $&cin_off_arm"
echo "cshunt_path_ff = $&cshunt_path"
alter vpant acmag = 0

* Every throw state, every driven port
foreach arm 1 2 3 4
  alter vgs$arm dc = $vneg
  alter vgh$arm dc = $von
  alter vbbs$arm dc = $body_off
  alter vbbh$arm dc = $shunt_on
end
alter vgs1 dc = $von
alter vgh1 dc = $vneg
alter vbbs1 dc = $body_on
alter vbbh1 dc = $shunt_off
alter vpant acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on1_driveant.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vpant acmag = 0
alter vprf1 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on1_driverf1.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf1 acmag = 0
alter vprf2 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on1_driverf2.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf2 acmag = 0
alter vprf3 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on1_driverf3.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf3 acmag = 0
alter vprf4 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on1_driverf4.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf4 acmag = 0

foreach arm 1 2 3 4
  alter vgs$arm dc = $vneg
  alter vgh$arm dc = $von
  alter vbbs$arm dc = $body_off
  alter vbbh$arm dc = $shunt_on
end
alter vgs2 dc = $von
alter vgh2 dc = $vneg
alter vbbs2 dc = $body_on
alter vbbh2 dc = $shunt_off
alter vpant acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on2_driveant.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vpant acmag = 0
alter vprf1 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on2_driverf1.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf1 acmag = 0
alter vprf2 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on2_driverf2.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf2 acmag = 0
alter vprf3 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on2_driverf3.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf3 acmag = 0
alter vprf4 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on2_driverf4.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf4 acmag = 0

foreach arm 1 2 3 4
  alter vgs$arm dc = $vneg
  alter vgh$arm dc = $von
  alter vbbs$arm dc = $body_off
  alter vbbh$arm dc = $shunt_on
end
alter vgs3 dc = $von
alter vgh3 dc = $vneg
alter vbbs3 dc = $body_on
alter vbbh3 dc = $shunt_off
alter vpant acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on3_driveant.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vpant acmag = 0
alter vprf1 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on3_driverf1.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf1 acmag = 0
alter vprf2 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on3_driverf2.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf2 acmag = 0
alter vprf3 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on3_driverf3.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf3 acmag = 0
alter vprf4 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on3_driverf4.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf4 acmag = 0

foreach arm 1 2 3 4
  alter vgs$arm dc = $vneg
  alter vgh$arm dc = $von
  alter vbbs$arm dc = $body_off
  alter vbbh$arm dc = $shunt_on
end
alter vgs4 dc = $von
alter vgh4 dc = $vneg
alter vbbs4 dc = $body_on
alter vbbh4 dc = $shunt_off
alter vpant acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on4_driveant.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vpant acmag = 0
alter vprf1 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on4_driverf1.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf1 acmag = 0
alter vprf2 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on4_driverf2.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf2 acmag = 0
alter vprf3 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on4_driverf3.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf3 acmag = 0
alter vprf4 acmag = 1
ac lin 26 0.5e9 3e9
wrdata sp_on4_driverf4.txt v(ant) v(rf1) v(rf2) v(rf3) v(rf4)
alter vprf4 acmag = 0

.endc

.end
