Gemthrow compression: gain change at 20 dBm and 1.9 GHz, core FET stress
* ------------------------------------------------------------------------------
* compression.sp    Gain change at 20 dBm, core FET stress
* ------------------------------------------------------------------------------

.include ../spice/gemthrow.spice
.include ../spice/throw_control.spice

* ------------------------------------------------------------------------------
* Timing and tone
* ------------------------------------------------------------------------------

* The rail starts at its settled level and the pump runs in slow mode from
* t = 0. Reset is released with throw 1 requested. The sequencer connects it
* about 800 ns later and its gates settle within 250 ns, so the first tone
* starts well after both. Both tones fit between two CLK edges (1.5 us and
* 1.55 us) to keep the pump's switching out of the windows. Each tone lasts
* 40 periods after its edge, and the post reads the last 20 of each.
*
* The two tones share one transient, because the sequencer's co-simulation
* does not restart with a reset. The small tone runs first and steps up to
* the large one. With reverse = 1 the large tone runs first.
.param t_reset  = 200n
.param t_tone   = 1.5025u
.param t_edge   = 2n
.param periods  = 40
.param f_rf     = 1.9e9
.param t_first  = {t_tone + t_edge + periods/f_rf}
.param t_change = {t_first + 100p}
.param t_end    = {t_change + t_edge + periods/f_rf}
.param t_max    = {1/(40*f_rf)}

* EMF amplitudes, -10 dBm and 20 dBm available from 50 ohm
.param reverse  = 0
.param a_small  = {2*sqrt(2*50*1e-4)}
.param a_large  = {2*sqrt(2*50*0.1)}
.param a_first  = {a_small + reverse*(a_large - a_small)}
.param a_second = {a_large - reverse*(a_large - a_small)}

.csparam t_tone  = {t_tone}
.csparam t_first = {t_first}
.csparam t_end   = {t_end}
.csparam t_max   = {t_max}
.csparam f_rf    = {f_rf}
.csparam reverse = {reverse}
.csparam supply  = {vdd}

* ------------------------------------------------------------------------------
* Presets
* ------------------------------------------------------------------------------

* Settled slow-mode rail, from the throws bench (-1.07 V at tt)
.param vneg_settled = {-0.595*vdd}

* Body levels at t = 0, from a whole-circuit transient at tt. An off series
* body sits about 0.47 V above its gate and decays slowly through its diode.
* Series arm 1 is off until the sequencer connects it, and its floating
* bodies then keep their preset plus a turn-on step of about 0.48 V. The on
* shunt bodies reach +0.2 to +0.3 V within 50 ns, as the reset state flips
* the shunt gates up.
*
* The large tone meets the on-arm bodies at their no-RF level. At tt a 20 dBm
* tone raised them from -0.16 V to -0.03 V over 800 ns without settling, and
* a higher preset cannot pass through the off state, where the body diode
* discharges it within tens of nanoseconds.
.param body_off     = {vneg_settled + 0.47}
.param body_shunt   = 0.05

.ic v(xdut.vneg)  = {vneg_settled}
.ic v(xdut.bs1_1) = {body_off}    v(xdut.bs1_2) = {body_off}    v(xdut.bs1_3) = {body_off}    v(xdut.bs1_4) = {body_off}
.ic v(xdut.bs2_1) = {body_off}    v(xdut.bs2_2) = {body_off}    v(xdut.bs2_3) = {body_off}    v(xdut.bs2_4) = {body_off}
.ic v(xdut.bs3_1) = {body_off}    v(xdut.bs3_2) = {body_off}    v(xdut.bs3_3) = {body_off}    v(xdut.bs3_4) = {body_off}
.ic v(xdut.bs4_1) = {body_off}    v(xdut.bs4_2) = {body_off}    v(xdut.bs4_3) = {body_off}    v(xdut.bs4_4) = {body_off}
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

venv   env 0 pwl(0 0 {t_tone} 0 {t_tone+t_edge} {a_first} {t_change} {a_first} {t_change+t_edge} {a_second})
brf    src 0 v = v(env)*sin(2*pi*{f_rf}*time)
rant   src ant 50

rrf1   out vss 50
rrf2   rf2 vss 50
rrf3   rf3 vss 50
rrf4   rf4 vss 50

* ngspice keeps one maximum step for a whole run. This silent source puts a
* breakpoint every third of t_max from the first tone onwards, which bounds
* the step while the tones are on and leaves the settling part at its own
* pace. A third, because ngspice drops a breakpoint that falls just after a
* CLK or co-simulation event, and the step then spans two grid intervals.
* The grid sits half an interval away from the envelope corners, since a
* tick that lands on a corner stops the run with "timestep too small".
vtick  tick 0 pwl(0 0 {t_tone+t_max/6} 0 {t_tone+t_max/2} 0) r={t_tone+t_max/6}
rtick  tick 0 1meg

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut ant out rf2 rf3 rf4 vdd vss clk en fast ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4
+ gemthrow
xcontrol clk rst_n throw_en sel1 sel0 ctl_s1 ctl_s2 ctl_s3 ctl_s4 ctl_h1 ctl_h2 ctl_h3 ctl_h4 vdd vss
+ throw_control

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save v(src) v(out) v(vss) v(xdut.ant_core) v(xdut.gs1) v(xdut.gh1)
+ v(xdut.rf1_core) v(xdut.rf2_core) v(xdut.rf3_core) v(xdut.rf4_core)
+ v(xdut.xcore.xs1.g1) v(xdut.xcore.xs1.g2) v(xdut.xcore.xs1.g3) v(xdut.xcore.xs1.g4)
+ v(xdut.xcore.xs1.n1) v(xdut.xcore.xs1.n2) v(xdut.xcore.xs1.n3)
+ v(xdut.xcore.xs2.g1) v(xdut.xcore.xs2.g2) v(xdut.xcore.xs2.g3) v(xdut.xcore.xs2.g4)
+ v(xdut.xcore.xs2.n1) v(xdut.xcore.xs2.n2) v(xdut.xcore.xs2.n3)
+ v(xdut.xcore.xs3.g1) v(xdut.xcore.xs3.g2) v(xdut.xcore.xs3.g3) v(xdut.xcore.xs3.g4)
+ v(xdut.xcore.xs3.n1) v(xdut.xcore.xs3.n2) v(xdut.xcore.xs3.n3)
+ v(xdut.xcore.xs4.g1) v(xdut.xcore.xs4.g2) v(xdut.xcore.xs4.g3) v(xdut.xcore.xs4.g4)
+ v(xdut.xcore.xs4.n1) v(xdut.xcore.xs4.n2) v(xdut.xcore.xs4.n3)
+ v(xdut.xcore.xh1.g1) v(xdut.xcore.xh1.g2) v(xdut.xcore.xh1.g3) v(xdut.xcore.xh1.g4)
+ v(xdut.xcore.xh1.n1) v(xdut.xcore.xh1.n2) v(xdut.xcore.xh1.n3)
+ v(xdut.xcore.xh2.g1) v(xdut.xcore.xh2.g2) v(xdut.xcore.xh2.g3) v(xdut.xcore.xh2.g4)
+ v(xdut.xcore.xh2.n1) v(xdut.xcore.xh2.n2) v(xdut.xcore.xh2.n3)
+ v(xdut.xcore.xh3.g1) v(xdut.xcore.xh3.g2) v(xdut.xcore.xh3.g3) v(xdut.xcore.xh3.g4)
+ v(xdut.xcore.xh3.n1) v(xdut.xcore.xh3.n2) v(xdut.xcore.xh3.n3)
+ v(xdut.xcore.xh4.g1) v(xdut.xcore.xh4.g2) v(xdut.xcore.xh4.g3) v(xdut.xcore.xh4.g4)
+ v(xdut.xcore.xh4.n1) v(xdut.xcore.xh4.n2) v(xdut.xcore.xh4.n3)
+ v(xdut.bs1_1) v(xdut.bs1_2) v(xdut.bs1_3) v(xdut.bs1_4)
+ v(xdut.bh1_1) v(xdut.bh1_2) v(xdut.bh1_3) v(xdut.bh1_4)

let period = 1/f_rf
let threshold = 0.4
let failed = 0

* ------------------------------------------------------------------------------
* Tones, first and second
* ------------------------------------------------------------------------------

* Every window is a slice of samples between two indices, and no figure
* comes from a measure, so none can keep a stale value. Each tone is checked
* for its length, its step and its window sizes instead, and writes its
* table only when every check so far has passed. The first tone's table is
* written while the run is stopped at its end.
stop when time gt $&t_first
foreach tone 1 2
  if $tone eq 1
    tran 1n $&t_end
  else
    delete all
    resume
    rusage trantime tranpoints
  end
  let large_now = (reverse eq 0)*($tone eq 2) + (reverse eq 1)*($tone eq 1)

  * Windows and steps
  let last = length(time) - 1
  let t_stop = time[last]
  let t_target = t_first*($tone eq 1) + t_end*($tone eq 2)
  let i_tone = length(time)*mean(time lt t_tone)
  let i_early = length(time)*mean(time lt (t_stop - 20*period))
  let i_late = length(time)*mean(time lt (t_stop - 10*period))
  let step = time[1, last] - time[0, last - 1]
  let tone_step = step[i_tone, last - 1]
  let step_max_ps = vecmax(tone_step)*1e12
  let t_step_max = vecmax((tone_step eq vecmax(tone_step))*time[i_tone, last - 1])
  let samples_early = i_late - i_early
  let samples_late = last - i_late
  if (t_stop lt t_target - period) or (t_stop gt t_target + t_max) or (step_max_ps gt t_max*1.001e12) or (samples_early lt 400) or (samples_late lt 400)
    echo "error: tone $tone ended at $&t_stop s, steps up to $&step_max_ps ps (at $&t_step_max s), $&samples_early and $&samples_late samples per window"
    let failed = failed + 1
  end

  * Throw 1 routed and settled before the first tone
  let i_check = i_tone - 1
  let gate_error = 0
  foreach fet 1 2 3 4
    let error_now = abs(v(xdut.xcore.xs1.g{$fet})[i_check] - v(xdut.gs1)[i_check])
    if error_now gt gate_error
      let gate_error = error_now
    end
  end
  let gate_error_mv = gate_error*1e3
  let gs1_tone = v(xdut.gs1)[i_check]
  let gh1_tone = v(xdut.gh1)[i_check]
  if (gs1_tone lt 0.95*supply) or (gh1_tone gt -0.5) or (gate_error_mv gt 5)
    echo "error: throw 1 not settled at the tone (gs1 $&gs1_tone V, gh1 $&gh1_tone V, gates $&gate_error_mv mV apart)"
    let failed = failed + 1
  end

  * On-arm bodies, time-weighted over each window
  let width_early = time[i_early + 1, i_late] - time[i_early, i_late - 1]
  let width_late = time[i_late + 1, last] - time[i_late, last - 1]
  let body_sum = 0
  let body_drift = 0
  foreach fet 1 2 3 4
    let body = v(xdut.bs1_{$fet})
    let early = mean(width_early*(body[i_early + 1, i_late] + body[i_early, i_late - 1])/2)/mean(width_early)
    let late = mean(width_late*(body[i_late + 1, last] + body[i_late, last - 1])/2)/mean(width_late)
    let body_sum = body_sum + late
    if abs(late - early) gt body_drift
      let body_drift = abs(late - early)
    end
    let body_tone = body[i_check]
    echo "tone $tone, on-arm body $fet: $&body_tone V before the tones, $&late V in the last window"
  end
  let body_mean = body_sum/4
  let body_drift_mv = body_drift*1e3
  echo "tone $tone: steps up to $&step_max_ps ps, throw 1 gates within $&gate_error_mv mV"

  if large_now eq 0
    set body_small = "$&body_mean"
    set drift_small = "$&body_drift_mv"
    if failed eq 0
      wrdata comp_small.txt v(src) v(out)
    end
  else
    set body_large = "$&body_mean"
    set drift_large = "$&body_drift_mv"
    if failed eq 0
      wrdata comp_large.txt v(src) v(out)
    end

    * Core FET stress over the last window. Drain is the terminal toward A,
    * source the one toward B. The off FETs are those of series arms 2 to 4
    * and of shunt arm 1, and their margin is the threshold (0.4 V) less
    * Vgs taken to the lower terminal.
    let vgs_max_v = 0
    let vgd_max_v = 0
    let vds_max_v = 0
    let vth_margin_min_v = 10
    let ant_swing = v(xdut.ant_core)[i_late, last] - v(xdut.rf2_core)[i_late, last]
    let ant_swing_pp = vecmax(ant_swing) - vecmin(ant_swing)
    foreach shunt 0 1
      foreach throw 1 2 3 4
        if $shunt eq 0
          set arm = "s{$throw}"
          let node0 = v(xdut.ant_core)[i_late, last]
          let node4 = v(xdut.rf{$throw}_core)[i_late, last]
        else
          set arm = "h{$throw}"
          let node0 = v(xdut.rf{$throw}_core)[i_late, last]
          let node4 = v(vss)[i_late, last]
        end
        let node1 = v(xdut.xcore.x{$arm}.n1)[i_late, last]
        let node2 = v(xdut.xcore.x{$arm}.n2)[i_late, last]
        let node3 = v(xdut.xcore.x{$arm}.n3)[i_late, last]
        let arm_off = ($shunt eq 0)*($throw gt 1) + ($shunt eq 1)*($throw eq 1)

        foreach fet 1 2 3 4
          let previous = $fet - 1
          let gate = v(xdut.xcore.x{$arm}.g{$fet})[i_late, last]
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
  end
end

echo "body_small_v = $body_small"
echo "body_large_v = $body_large"
echo "body_drift_mv = $drift_large"
echo "body_drift_small_mv = $drift_small"
echo "failed_checks = $&failed"
.endc

.end
