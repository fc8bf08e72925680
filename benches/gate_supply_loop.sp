Gemthrow on-gate supply: loop gain of the clamp

* ------------------------------------------------------------------------------
* Supply, broken loop and load
* ------------------------------------------------------------------------------

* The clamp only acts above about 1.8 V, so the loop is measured with VDD held
* at 1.98 V and at 1.88 V, at the corner's process and temperature, whatever
* the corner's own supply.
.param vloop=1.98
vdd    vdd      0     {vloop}

* Middlebrook's double injection at the wire from the amplifier to the shunt
* gate. vinj carries no DC, so the operating point is that of the closed loop.
xsense vdd      vgon  amp   0  gate_supply_sense
vinj   shunt    amp   dc 0  ac 1
iinj   0        shunt dc 0  ac 0
xrail  vdd      vgon  shunt 0  gate_supply_rail

* Level-shifter outputs on VGON, estimated from the arms. The on series arm
* is 4 gates of about 1 pF, each behind its 39 kohm res_high_po, the 3 on
* shunt arms 18 gates of about 0.15 pF behind 59 kohm. The 16 pull-up
* junctions and the wiring add about 0.5 pF.
rlseries  vgon   lseries  10k
clseries  lseries 0       4p
rlshunt   vgon   lshunt   3.3k
clshunt   lshunt 0        2.7p
clwiring  vgon   0        0.5p

* The whole block beside it, closed, to show that the break keeps the
* operating point
vclosed   vdd_closed 0    {vloop}
xclosed   vdd_closed vgon_closed 0 gate_supply

.control
set num_threads=1
save all @m.xrail.xshunt.msky130_fd_pr__nfet_01v8[id]

foreach vs 1.98 1.88
  alter vdd dc=$vs
  alter vclosed dc=$vs
  op
  let clamp = @m.xrail.xshunt.msky130_fd_pr__nfet_01v8[id]*1e6
  let offset = abs(v(vgon) - v(vgon_closed))*1e3
  echo "supply $vs: VGON $&v(vgon) V, closed $&v(vgon_closed) V, clamp $&clamp uA"
  set clamp_now = $&clamp
  set offset_now = $&offset

  * Voltage injection
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 100 1g
  let tv = -v(amp)/v(shunt)
  set voltplot = $curplot

  * Current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 100 1g
  let ti = i(vinj)/(1 - i(vinj))
  let tv = {$voltplot}.tv
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_deg when loop_db=0 fall=1
  meas ac dc_gain find loop_db at=100
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  if $vs = 1.98
    set pm_hi = $&pm
    set ugf_hi = $&ugf_mhz
    set gain_hi = $&dc_gain
    set clamp_hi = $clamp_now
    set offset_hi = $offset_now
  else
    set pm_lo = $&pm
    set ugf_lo = $&ugf_mhz
    set gain_lo = $&dc_gain
    set clamp_lo = $clamp_now
    set offset_lo = $offset_now
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let phase_margin_deg = min($pm_hi, $pm_lo)
let unity_gain_mhz = min($ugf_hi, $ugf_lo)
let break_offset_mv = max($offset_hi, $offset_lo)
echo "pm_198_deg = $pm_hi"
echo "ugf_198_mhz = $ugf_hi"
echo "loop_dc_198_db = $gain_hi"
echo "clamp_198_ua = $clamp_hi"
echo "pm_188_deg = $pm_lo"
echo "ugf_188_mhz = $ugf_lo"
echo "loop_dc_188_db = $gain_lo"
echo "clamp_188_ua = $clamp_lo"
echo "break_offset_mv = $&break_offset_mv"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc

.end
