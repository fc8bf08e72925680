Gemthrow compression: gain change at 20 dBm and 1.9 GHz, core FET stress
* ------------------------------------------------------------------------------
* compression.sp    Gain change at 20 dBm, core FET stress
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice

* ------------------------------------------------------------------------------
* Timing and tone
* ------------------------------------------------------------------------------

* The rail starts at its settled level and the pump runs in slow mode from
* t = 0. Reset is released with throw 1 requested, and the tone starts only
* once the sequencer has connected throw 1 and its gates have settled.
.param t_reset  = 200n
.param t_tone   = 1.5u
.param t_edge   = 2n
.param periods  = 40
.param f_rf     = 1.9e9
.param t_end    = {t_tone + t_edge + periods/f_rf}
.param t_max    = {1/(40*f_rf)}

* EMF amplitudes: -10 dBm and 20 dBm available from 50 ohm
.param a_small  = {2*sqrt(2*50*1e-4)}
.param a_large  = {2*sqrt(2*50*0.1)}
.param a_rf     = {a_small}

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* Settled slow-mode rail, from the throws bench (-1.07 V at tt)
.param vneg_settled = {-0.595*vdd}

* Body levels at t = 0, from a whole-circuit transient at tt. The series
* bodies are presets for the off state, which holds until throw 1 is
* connected. In the large run the bodies of series arm 1 start lower by
* body_shift, so that they reach the tone at their rectified level.
.param body_off     = -0.55
.param body_shunt   = 0.05
.param body_shift   = 0
.param body_on1     = {body_off + body_shift}

.ic v(xdut.vneg)  = {vneg_settled}
.ic v(xdut.bs1_1) = {body_on1}  v(xdut.bs1_2) = {body_on1}  v(xdut.bs1_3) = {body_on1}  v(xdut.bs1_4) = {body_on1}
.ic v(xdut.bs2_1) = {body_off}  v(xdut.bs2_2) = {body_off}  v(xdut.bs2_3) = {body_off}  v(xdut.bs2_4) = {body_off}
.ic v(xdut.bs3_1) = {body_off}  v(xdut.bs3_2) = {body_off}  v(xdut.bs3_3) = {body_off}  v(xdut.bs3_4) = {body_off}
.ic v(xdut.bs4_1) = {body_off}  v(xdut.bs4_2) = {body_off}  v(xdut.bs4_3) = {body_off}  v(xdut.bs4_4) = {body_off}
.ic v(xdut.bh1_1) = {body_shunt}  v(xdut.bh1_2) = {body_shunt}  v(xdut.bh1_3) = {body_shunt}  v(xdut.bh1_4) = {body_shunt}
.ic v(xdut.bh2_1) = {body_shunt}  v(xdut.bh2_2) = {body_shunt}  v(xdut.bh2_3) = {body_shunt}  v(xdut.bh2_4) = {body_shunt}
.ic v(xdut.bh3_1) = {body_shunt}  v(xdut.bh3_2) = {body_shunt}  v(xdut.bh3_3) = {body_shunt}  v(xdut.bh3_4) = {body_shunt}
.ic v(xdut.bh4_1) = {body_shunt}  v(xdut.bh4_2) = {body_shunt}  v(xdut.bh4_3) = {body_shunt}  v(xdut.bh4_4) = {body_shunt}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vss    vss      0  0

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------

vclk   clk_src  0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src  clk 100

ven    en_src   0  {vdd}
ren    en_src   en 1k

vfast  fast_src 0  0
rfast  fast_src fast 1k

vrst   rst_src  0  pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst   rst_src  rst_n 1k

vten   ten_src  0  {vdd}
rten   ten_src  throw_en 1k

* SEL = 00 selects throw 1
vsel0  sel0_src 0  0
rsel0  sel0_src sel0 1k
vsel1  sel1_src 0  0
rsel1  sel1_src sel1 1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

venv   env 0 pwl(0 0 {t_tone} 0 {t_tone+t_edge} 1)
brf    src 0 v = {a_rf}*v(env)*sin(2*pi*{f_rf}*time)
rant   src ant 50

rrf1   out vss 50
rrf2   rf2 vss 50
rrf3   rf3 vss 50
rrf4   rf4 vss 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut ant out rf2 rf3 rf4 vdd vss clk en fast rst_n throw_en sel1 sel0 gemthrow

.control
set num_threads=1
alterparam a_rf = 6.3245553
alterparam periods = 1520
reset
save v(src) v(out) v(xdut.vneg) v(xdut.gs1) v(xdut.gh1) v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g4)
+ v(xdut.bs1_1) v(xdut.bs1_2) v(xdut.bs1_3) v(xdut.bs1_4) v(xdut.bs2_1) v(xdut.bs2_4)
+ v(xdut.bh1_1) v(xdut.bh1_4) v(xdut.bh2_1) v(xdut.bh2_4) v(xdut.ws1) v(xdut.wh1) v(xdut.ant_core)
tran 0.5n 2.3021u
rusage totaltime trantime tranpoints traniter
set wr_singlescale
set wr_vecnames
wrdata explore.txt v(src) v(out) v(xdut.vneg) v(xdut.gs1) v(xdut.gh1) v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g4) v(xdut.bs1_1) v(xdut.bs1_2) v(xdut.bs1_3) v(xdut.bs1_4) v(xdut.bs2_1) v(xdut.bs2_4) v(xdut.bh1_1) v(xdut.bh1_4) v(xdut.bh2_1) v(xdut.bh2_4) v(xdut.ws1) v(xdut.wh1) v(xdut.ant_core)
.endc

.end
