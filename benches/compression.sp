Gemthrow compression: gain change at 20 dBm and 1.9 GHz, core FET stress
* ------------------------------------------------------------------------------
* compression.sp    Gain change at 20 dBm, core FET stress
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice

* ------------------------------------------------------------------------------
* Timing and tone
* ------------------------------------------------------------------------------

* Throw 1 is routed from the operating point on, with the pump in slow mode
* and the rail preset near its regulated level. The operating point leaves
* every body at its leakage-settled level, which no throw change disturbs
* before the tones. The rail regulates alone for ten CLK periods, and the
* last five give the slow-mode level.
*
* Both tones run in one transient, the small one first and the 20 dBm one
* after it (reverse = 1 swaps them). The small tone lasts 40 periods and
* the 20 dBm tone 290 (153 ns). The windows fall wherever the tones end.
.param f_rf     = 1.9e9
.param period   = {1/f_rf}
.param t_tone   = 1.0025u
.param t_edge   = 2n
.param p_small  = 40
.param p_large  = 290
.param p_fine   = 20
.param reverse  = 0
.param p_first  = {p_small + reverse*(p_large - p_small)}
.param p_second = {p_large - reverse*(p_large - p_small)}
.param t_first  = {t_tone + t_edge + p_first*period}
.param t_end    = {t_first + t_edge + p_second*period}

* EMF amplitudes, -10 dBm and 20 dBm available from 50 ohm
.param a_small  = {2*sqrt(2*50*1e-4)}
.param a_large  = {2*sqrt(2*50*0.1)}
.param a_first  = {a_small + reverse*(a_large - a_small)}
.param a_second = {a_large - reverse*(a_large - a_small)}

* Slow-mode reference, whole CLK periods (rising edges at 50 ns + k x 100 ns)
.param t_slow_from = 450n
.param t_slow_to   = 950n

.csparam period   = {period}
.csparam t_tone   = {t_tone}
.csparam t_edge   = {t_edge}
.csparam t_first  = {t_first}
.csparam t_end    = {t_end}
.csparam p_fine   = {p_fine}
.csparam reverse  = {reverse}
.csparam supply   = {vdd}
.csparam t_slow_from = {t_slow_from}
.csparam t_slow_to   = {t_slow_to}

* ------------------------------------------------------------------------------
* Time step
* ------------------------------------------------------------------------------

* ngspice keeps one maximum step for a whole run, so the step is bounded by
* silent sources whose corners are breakpoints. The coarse grid runs from the
* first tone to the end at period/40, and a fine grid at period/80 covers the
* last p_fine periods of each tone. Each grid is half the bound, because
* ngspice drops a breakpoint that falls just after a CLK event and the step
* then spans two intervals. Every grid point sits one unit (period/240) off
* a multiple of three units, and every envelope corner on one, since a tick
* that lands on a corner stops the run with "timestep too small".
.param unit     = {period/240}
.param n_fine   = {p_fine*240/12}
vgrid   grid  0 pulse(0 0 {t_tone + unit} {6*unit} {6*unit} {6*unit} {24*unit})
vfine1  fine1 0 pulse(0 0 {t_first - p_fine*period + unit} {3*unit} {3*unit} {3*unit} {12*unit} {n_fine})
vfine2  fine2 0 pulse(0 0 {t_end - p_fine*period + unit} {3*unit} {3*unit} {3*unit} {12*unit} {n_fine})
rgrid   grid  0 1meg
rfine1  fine1 0 1meg
rfine2  fine2 0 1meg

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* Just short of the slow-mode rail, so that slice 0 takes it down to the
* regulated level within the first microsecond
.param vneg_settled = {-0.54*vdd}
.ic v(xdut.vneg) = {vneg_settled}

* The frozen doubler of the operating point would leave VGON at VDD less a
* threshold, so both on-gate supplies start at their regulated level.
.ic v(xdut.vgon) = 1.80 v(refgon) = 1.80

* ------------------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vss    vss      0  0

vclk   clk_src  0  pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk   clk_src  clk 100

ven    en_src   0  {vdd}
ren    en_src   en 1k
vfast  fast_src 0  0
rfast  fast_src fast 1k
vboost boost_src 0 0
rboost boost_src boost 1k

* Throw 1: series arm 1 and shunt arms 2 to 4 on
rcson  vdd ctl_on  1k
rcsoff vss ctl_off 1k

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

venv   env 0 pwl(0 0 {t_tone} 0 {t_tone+t_edge} {a_first} {t_first} {a_first} {t_first+t_edge} {a_second})
brf    src 0 v = v(env)*sin(2*pi*{f_rf}*time)
rant   src ant 50

rrf1   out vss 50
rrf2   rf2 vss 50
rrf3   rf3 vss 50
rrf4   rf4 vss 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut ant out rf2 rf3 rf4 vdd vss clk en fast ctl_on ctl_off ctl_off ctl_off ctl_off ctl_on ctl_on
+ ctl_on boost gemthrow

* ------------------------------------------------------------------------------
* On arm alone
* ------------------------------------------------------------------------------

* One series arm with its gate at the on-gate level and both ends at 0 V,
* with its own wells and gate supply. It stays at its operating point, which
* is the leakage-settled body level that the small tone must meet.
xrefgon clk vss vdd refgon vss gate_supply
xref vss vss refgon vdd vss wref bref1 bref2 bref3 bref4 sw_series_arm
xwref vss wref bref1 bref2 bref3 bref4
+ vdd 0 0 0 0  vdd 0 0 0 0  vdd 0 0 0 0
+ vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells

* The default relative tolerance lets charge errors in the junction
* capacitances pull the bootstrapped well of the on arm down by 0.3 V within
* 30 ns of the 20 dBm tone, until the run stops on an on-arm body.
.option reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(src) v(out) v(vss) v(clk) v(xdut.vneg) v(xdut.vgon) v(xdut.ant_core) v(xdut.gs1) v(xdut.gh1)
+ v(xdut.rf1_core) v(xdut.rf2_core) v(xdut.rf3_core) v(xdut.rf4_core)
+ v(bref1) v(bref2) v(bref3) v(bref4)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g2) v(xdut.xcore.xs1.g3) v(xdut.xcore.xs1.g4)
+ v(xdut.xcore.xs1.n1) v(xdut.xcore.xs1.n2) v(xdut.xcore.xs1.n3)
+ v(xdut.xcore.xs2.g1) v(xdut.xcore.xs2.g2) v(xdut.xcore.xs2.g3) v(xdut.xcore.xs2.g4)
+ v(xdut.xcore.xs2.n1) v(xdut.xcore.xs2.n2) v(xdut.xcore.xs2.n3)
+ v(xdut.xcore.xs3.g1) v(xdut.xcore.xs3.g2) v(xdut.xcore.xs3.g3) v(xdut.xcore.xs3.g4)
+ v(xdut.xcore.xs3.n1) v(xdut.xcore.xs3.n2) v(xdut.xcore.xs3.n3)
+ v(xdut.xcore.xs4.g1) v(xdut.xcore.xs4.g2) v(xdut.xcore.xs4.g3) v(xdut.xcore.xs4.g4)
+ v(xdut.xcore.xs4.n1) v(xdut.xcore.xs4.n2) v(xdut.xcore.xs4.n3)
+ v(xdut.xcore.xh1.g1) v(xdut.xcore.xh1.g2) v(xdut.xcore.xh1.g3) v(xdut.xcore.xh1.g4)
+ v(xdut.xcore.xh1.g5) v(xdut.xcore.xh1.g6)
+ v(xdut.xcore.xh1.n1) v(xdut.xcore.xh1.n2) v(xdut.xcore.xh1.n3) v(xdut.xcore.xh1.n4) v(xdut.xcore.xh1.n5)
+ v(xdut.xcore.xh2.g1) v(xdut.xcore.xh2.g2) v(xdut.xcore.xh2.g3) v(xdut.xcore.xh2.g4)
+ v(xdut.xcore.xh2.g5) v(xdut.xcore.xh2.g6)
+ v(xdut.xcore.xh2.n1) v(xdut.xcore.xh2.n2) v(xdut.xcore.xh2.n3) v(xdut.xcore.xh2.n4) v(xdut.xcore.xh2.n5)
+ v(xdut.xcore.xh3.g1) v(xdut.xcore.xh3.g2) v(xdut.xcore.xh3.g3) v(xdut.xcore.xh3.g4)
+ v(xdut.xcore.xh3.g5) v(xdut.xcore.xh3.g6)
+ v(xdut.xcore.xh3.n1) v(xdut.xcore.xh3.n2) v(xdut.xcore.xh3.n3) v(xdut.xcore.xh3.n4) v(xdut.xcore.xh3.n5)
+ v(xdut.xcore.xh4.g1) v(xdut.xcore.xh4.g2) v(xdut.xcore.xh4.g3) v(xdut.xcore.xh4.g4)
+ v(xdut.xcore.xh4.g5) v(xdut.xcore.xh4.g6)
+ v(xdut.xcore.xh4.n1) v(xdut.xcore.xh4.n2) v(xdut.xcore.xh4.n3) v(xdut.xcore.xh4.n4) v(xdut.xcore.xh4.n5)
+ v(xdut.bs1_1) v(xdut.bs1_2) v(xdut.bs1_3) v(xdut.bs1_4) v(xdut.bs2_1) v(xdut.bs2_2) v(xdut.bs2_3)
+ v(xdut.bs2_4) v(xdut.bs3_1) v(xdut.bs3_2) v(xdut.bs3_3) v(xdut.bs3_4) v(xdut.bs4_1) v(xdut.bs4_2)
+ v(xdut.bs4_3) v(xdut.bs4_4)
+ v(xdut.bh1_1) v(xdut.bh1_2) v(xdut.bh1_3) v(xdut.bh1_4) v(xdut.bh1_5) v(xdut.bh1_6)
+ v(xdut.bh2_1) v(xdut.bh2_2) v(xdut.bh2_3) v(xdut.bh2_4) v(xdut.bh2_5) v(xdut.bh2_6)
+ v(xdut.bh3_1) v(xdut.bh3_2) v(xdut.bh3_3) v(xdut.bh3_4) v(xdut.bh3_5) v(xdut.bh3_6)
+ v(xdut.bh4_1) v(xdut.bh4_2) v(xdut.bh4_3) v(xdut.bh4_4) v(xdut.bh4_5) v(xdut.bh4_6)
+ v(xdut.ws1) v(xdut.ws2) v(xdut.ws3) v(xdut.ws4) v(xdut.wh1) v(xdut.wh2) v(xdut.wh3) v(xdut.wh4)
+ @r.xdut.xcore.xs2.xrg1.rbody[i] @r.xdut.xcore.xs2.xrg2.rbody[i] @r.xdut.xcore.xs2.xrg3.rbody[i]
+ @r.xdut.xcore.xs2.xrg4.rbody[i] @r.xdut.xcore.xs3.xrg1.rbody[i] @r.xdut.xcore.xs3.xrg2.rbody[i]
+ @r.xdut.xcore.xs3.xrg3.rbody[i] @r.xdut.xcore.xs3.xrg4.rbody[i] @r.xdut.xcore.xs4.xrg1.rbody[i]
+ @r.xdut.xcore.xs4.xrg2.rbody[i] @r.xdut.xcore.xs4.xrg3.rbody[i] @r.xdut.xcore.xs4.xrg4.rbody[i]
+ @r.xdut.xcore.xh1.xrg1.rbody[i] @r.xdut.xcore.xh1.xrg2.rbody[i] @r.xdut.xcore.xh1.xrg3.rbody[i]
+ @r.xdut.xcore.xh1.xrg4.rbody[i] @r.xdut.xcore.xh1.xrg5.rbody[i] @r.xdut.xcore.xh1.xrg6.rbody[i]

let threshold = 0.4
let failed = 0

* ------------------------------------------------------------------------------
* Transient, first table at the end of the first tone
* ------------------------------------------------------------------------------

stop when time gt $&t_first
tran 1n $&t_end
if reverse eq 0
  wrdata comp_small.txt v(src) v(out)
else
  wrdata comp_large.txt v(src) v(out)
end
delete all
resume
rusage trantime tranpoints
if reverse eq 0
  wrdata comp_large.txt v(src) v(out)
else
  wrdata comp_small.txt v(src) v(out)
end

let last = length(time) - 1
let t_stop = time[last]
if (t_stop lt t_end - period) or (t_stop gt t_end + period)
  echo "error: the run ended at $&t_stop s, not at $&t_end s"
  let failed = failed + 1
end

* Index of the first sample at or after a time
let t_large_end = t_end*(reverse eq 0) + t_first*(reverse eq 1)
let i_tone = length(time)*mean(time lt t_tone)
let i_first = length(time)*mean(time lt t_first)
let i_fine1 = length(time)*mean(time lt (t_first - p_fine*period))
let i_fine2 = length(time)*mean(time lt (t_end - p_fine*period))
let i_late = length(time)*mean(time lt (t_large_end - 10*period))
let i_large_end = length(time)*mean(time lt t_large_end) - 1
let i_early_end = length(time)*mean(time lt (t_large_end - 95*period))
let i_early = length(time)*mean(time lt (t_large_end - 105*period))

* ------------------------------------------------------------------------------
* Time step
* ------------------------------------------------------------------------------

let step = time[1, last] - time[0, last - 1]
let coarse_step = step[i_tone, last - 1]
let fine_step_1 = step[i_fine1, i_first - 1]
let fine_step_2 = step[i_fine2, last - 1]
let step_coarse_ps = vecmax(coarse_step)*1e12
let step_fine_ps = vecmax(fine_step_1)*1e12
if vecmax(fine_step_2)*1e12 gt step_fine_ps
  let step_fine_ps = vecmax(fine_step_2)*1e12
end
echo "step_coarse_ps = $&step_coarse_ps"
echo "step_fine_ps = $&step_fine_ps"
if (step_coarse_ps gt period/20*1.001e12) or (step_fine_ps gt period/40*1.001e12)
  echo "error: steps up to $&step_coarse_ps ps in the tones and $&step_fine_ps ps in their last periods"
  let failed = failed + 1
end

* ------------------------------------------------------------------------------
* State before the tones
* ------------------------------------------------------------------------------

* Throw 1 routed and its gates settled
let i_check = i_tone - 1
let gate_error = 0
foreach fet 1 2 3 4
  let error_now = abs(v(xdut.xcore.xs1.g{$fet})[i_check] - v(xdut.gs1)[i_check])
  let gate_error = gate_error + (error_now - gate_error)*(error_now gt gate_error)
end
let gate_error_mv = gate_error*1e3
let gs1_tone = v(xdut.gs1)[i_check]
let gh1_tone = v(xdut.gh1)[i_check]
let vgon_tone = v(xdut.vgon)[i_check]
echo "vgon_v = $&vgon_tone"
if (gs1_tone lt vgon_tone - 0.01) or (gh1_tone gt -0.5) or (gate_error_mv gt 5)
  echo "error: throw 1 not settled at the tone (gs1 $&gs1_tone V, VGON $&vgon_tone V, gh1 $&gh1_tone V, gates $&gate_error_mv mV apart)"
  let failed = failed + 1
end

* On-arm bodies at the small tone against the on arm alone
let body_ref = (v(bref1)[0] + v(bref2)[0] + v(bref3)[0] + v(bref4)[0])/4
let i_small = i_tone*(reverse eq 0) + i_first*(reverse eq 1)
let body_error = 0
foreach fet 1 2 3 4
  let error_now = abs(v(xdut.bs1_{$fet})[i_small] - v(bref{$fet})[0])
  let body_error = body_error + (error_now - body_error)*(error_now gt body_error)
end
let body_error_mv = body_error*1e3
echo "body_ref_v = $&body_ref"
echo "body_small_error_mv = $&body_error_mv"
if (reverse eq 0) and (body_error_mv gt 5)
  echo "error: the on-arm bodies meet the small tone $&body_error_mv mV from the on arm alone"
  let failed = failed + 1
end

* ------------------------------------------------------------------------------
* Rail
* ------------------------------------------------------------------------------

* Each mean is time-weighted over whole CLK periods. Under RF they are the
* whole periods inside the 20 dBm tone.
let vneg = v(xdut.vneg)
let i_slow = length(time)*mean(time lt t_slow_from)
let i_slow_end = length(time)*mean(time lt t_slow_to)
let width = time[i_slow + 1, i_slow_end] - time[i_slow, i_slow_end - 1]
let vneg_slow = mean(width*(vneg[i_slow + 1, i_slow_end] + vneg[i_slow, i_slow_end - 1])/2)/mean(width)

let t_large_on = (t_first + t_edge)*(reverse eq 0) + (t_tone + t_edge)*(reverse eq 1)
let t_rf_from = 50e-9 + 100e-9*ceil((t_large_on - 50e-9)/100e-9)
let clk_periods = floor((t_large_end - t_rf_from)/100e-9)
let t_rf_to = t_rf_from + clk_periods*100e-9
let i_rf = length(time)*mean(time lt t_rf_from)
let i_rf_end = length(time)*mean(time lt t_rf_to)
let width = time[i_rf + 1, i_rf_end] - time[i_rf, i_rf_end - 1]
let vneg_rf = mean(width*(vneg[i_rf + 1, i_rf_end] + vneg[i_rf, i_rf_end - 1])/2)/mean(width)
let rail_error = abs(vneg_rf/vneg_slow - 1)*100
echo "vneg_slow_v = $&vneg_slow"
echo "vneg_rf_v = $&vneg_rf"
echo "rail_clk_periods = $&clk_periods"
echo "rail_error_pct = $&rail_error"
if (clk_periods lt 1) or (rail_error gt 2)
  echo "error: VNEG under RF is $&rail_error % from the slow-mode level over $&clk_periods CLK periods"
  let failed = failed + 1
end

* Net current from the core into VNEG, over the last p_fine periods of the
* 20 dBm tone. It flows through the gate resistors of the off arms, and
* one slice can deliver at most C_fly (VDD - |VNEG|) per flying capacitor
* per CLK period.
let i_core = 0*time
foreach fet 1 2 3 4
  foreach arm 2 3 4
    let i_core = i_core + @r.xdut.xcore.xs{$arm}.xrg{$fet}.rbody[i]
  end
end
foreach fet 1 2 3 4 5 6
  let i_core = i_core + @r.xdut.xcore.xh1.xrg{$fet}.rbody[i]
end
let i_load = length(time)*mean(time lt (t_large_end - p_fine*period))
let width = time[i_load + 1, i_large_end] - time[i_load, i_large_end - 1]
let i_core_ua = mean(width*(i_core[i_load + 1, i_large_end] + i_core[i_load, i_large_end - 1])/2)/mean(width)*1e6
let c_fly = @c.xdut.xpump0.xcfa.c1[capacitance]
let c_fly_pf = c_fly*1e12
let slice_ua = 2*c_fly*(supply + vneg_slow)*10e6*1e6
echo "vneg_core_current_ua = $&i_core_ua"
echo "c_fly_pf = $&c_fly_pf"
echo "slice_capacity_ua = $&slice_ua"

* ------------------------------------------------------------------------------
* Drift at the end of the 20 dBm tone
* ------------------------------------------------------------------------------

* Time-weighted means over the last 10 periods and over 10 periods that end
* 95 periods (50 ns) earlier, scaled to 100 ns. Off arms are series arms 2
* to 4 and shunt arm 1, on arms series arm 1 and shunt arms 2 to 4.
let width_late = time[i_late + 1, i_large_end] - time[i_late, i_large_end - 1]
let width_early = time[i_early + 1, i_early_end] - time[i_early, i_early_end - 1]
let t_span = (time[i_large_end] + time[i_late])/2 - (time[i_early_end] + time[i_early])/2
let scale = 100e-9/t_span*1e3
let drift_off_gate = 0
let drift_off_body = 0
let drift_on_body = 0
foreach shunt 0 1
 foreach throw 1 2 3 4
  if $shunt eq 0
    set arm = "s{$throw}"
    set fets = ( 1 2 3 4 )
  else
    set arm = "h{$throw}"
    set fets = ( 1 2 3 4 5 6 )
  end
  let arm_off = ($shunt eq 0)*($throw gt 1) + ($shunt eq 1)*($throw eq 1)
  foreach fet $fets
    let node = v(xdut.b{$arm}_{$fet})
    let late = mean(width_late*(node[i_late + 1, i_large_end] + node[i_late, i_large_end - 1])/2)/mean(width_late)
    let early = mean(width_early*(node[i_early + 1, i_early_end] + node[i_early, i_early_end - 1])/2)/mean(width_early)
    let drift = abs(late - early)*scale
    if arm_off eq 1
      let drift_off_body = drift_off_body + (drift - drift_off_body)*(drift gt drift_off_body)
      let node = v(xdut.xcore.x{$arm}.g{$fet})
      let late = mean(width_late*(node[i_late + 1, i_large_end] + node[i_late, i_large_end - 1])/2)/mean(width_late)
      let early = mean(width_early*(node[i_early + 1, i_early_end] + node[i_early, i_early_end - 1])/2)/mean(width_early)
      let drift = abs(late - early)*scale
      let drift_off_gate = drift_off_gate + (drift - drift_off_gate)*(drift gt drift_off_gate)
    else
      let drift_on_body = drift_on_body + (drift - drift_on_body)*(drift gt drift_on_body)
    end
  end
 end
end
let body_on_end = 0
foreach fet 1 2 3 4
  let node = v(xdut.bs1_{$fet})
  let body_on_end = body_on_end + mean(width_late*(node[i_late + 1, i_large_end] + node[i_late, i_large_end - 1])/2)/mean(width_late)/4
end
echo "drift_off_gate_mv = $&drift_off_gate"
echo "drift_off_body_mv = $&drift_off_body"
echo "drift_on_body_mv = $&drift_on_body"
echo "body_on_end_v = $&body_on_end"

* ------------------------------------------------------------------------------
* Deep n-wells over the last 10 periods of the 20 dBm tone
* ------------------------------------------------------------------------------

* Each well's junction to the substrate (VSS) is reverse biased by its
* lowest voltage.
let well_min_on_v = 10
let well_min_off_v = 10
let width = time[i_late + 1, i_large_end] - time[i_late, i_large_end - 1]
foreach arm_on 1 0
  if $arm_on eq 1
    set arms = ( s1 h2 h3 h4 )
  else
    set arms = ( s2 s3 s4 h1 )
  end
  foreach arm $arms
    let node = v(xdut.w{$arm})
    let low = vecmin(node[i_late, i_large_end])
    let middle = mean(width*(node[i_late + 1, i_large_end] + node[i_late, i_large_end - 1])/2)/mean(width)
    echo "well $arm (on $arm_on): lowest $&low V, mean $&middle V"
    if $arm_on eq 1
      let well_min_on_v = well_min_on_v + (low - well_min_on_v)*(low lt well_min_on_v)
    else
      let well_min_off_v = well_min_off_v + (low - well_min_off_v)*(low lt well_min_off_v)
    end
  end
end
echo "well_min_on_v = $&well_min_on_v"
echo "well_min_off_v = $&well_min_off_v"

* ------------------------------------------------------------------------------
* Core FET stress over the last 10 periods of the 20 dBm tone
* ------------------------------------------------------------------------------

* Drain is the terminal toward A, source the one toward B. The margin of an
* off FET is the threshold (0.4 V) less Vgs taken to its lower terminal.
let vgs_max_v = 0
let vgd_max_v = 0
let vds_max_v = 0
let vth_margin_min_v = 10
let ant_swing = v(xdut.ant_core)[i_late, i_large_end] - v(xdut.rf2_core)[i_late, i_large_end]
let ant_swing_pp = vecmax(ant_swing) - vecmin(ant_swing)
foreach shunt 0 1
 foreach throw 1 2 3 4
  if $shunt eq 0
    set arm = "s{$throw}"
    set fets = ( 1 2 3 4 )
    let node0 = v(xdut.ant_core)[i_late, i_large_end]
    let node4 = v(xdut.rf{$throw}_core)[i_late, i_large_end]
  else
    set arm = "h{$throw}"
    set fets = ( 1 2 3 4 5 6 )
    let node0 = v(xdut.rf{$throw}_core)[i_late, i_large_end]
    let node4 = v(xdut.xcore.x{$arm}.n4)[i_late, i_large_end]
    let node5 = v(xdut.xcore.x{$arm}.n5)[i_late, i_large_end]
    let node6 = v(vss)[i_late, i_large_end]
  end
  let node1 = v(xdut.xcore.x{$arm}.n1)[i_late, i_large_end]
  let node2 = v(xdut.xcore.x{$arm}.n2)[i_late, i_large_end]
  let node3 = v(xdut.xcore.x{$arm}.n3)[i_late, i_large_end]
  let arm_off = ($shunt eq 0)*($throw gt 1) + ($shunt eq 1)*($throw eq 1)

  foreach fet $fets
    let previous = $fet - 1
    let gate = v(xdut.xcore.x{$arm}.g{$fet})[i_late, i_large_end]
    let drain = node$&previous
    let source = node$fet
    let vgs = vecmax(abs(gate - source))
    let vgd = vecmax(abs(gate - drain))
    let vds = vecmax(abs(drain - source))
    let vgs_max_v = vgs_max_v + (vgs - vgs_max_v)*(vgs gt vgs_max_v)
    let vgd_max_v = vgd_max_v + (vgd - vgd_max_v)*(vgd gt vgd_max_v)
    let vds_max_v = vds_max_v + (vds - vds_max_v)*(vds gt vds_max_v)
    let margin = 10
    if arm_off eq 1
      let lower = (drain + source - abs(drain - source))/2
      let margin = vecmin(threshold - (gate - lower))
      let vth_margin_min_v = vth_margin_min_v + (margin - vth_margin_min_v)*(margin lt vth_margin_min_v)
    end
    echo "$arm fet $fet: vgs $&vgs V, vgd $&vgd V, vds $&vds V, margin $&margin V"
    if ($shunt eq 0) and ($throw eq 2)
      let share = (vecmax(drain - source) - vecmin(drain - source))/ant_swing_pp*100
      echo "share_fet{$fet}_pct = $&share"
    end
  end
 end
end
echo "vgs_max_v = $&vgs_max_v"
echo "vgd_max_v = $&vgd_max_v"
echo "vds_max_v = $&vds_max_v"
echo "vth_margin_min_v = $&vth_margin_min_v"
echo "failed_checks = $&failed"
.endc

.end
