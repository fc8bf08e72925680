Gemthrow on-gate supply: loop gain of the clamp

* ------------------------------------------------------------------------------
* Supply, feed, broken loop and load
* ------------------------------------------------------------------------------

* The doubler cannot sit in an AC analysis, so a bench current source feeds
* VGON in its place, 12 uA against the load of about 1.4 uA from the cell
* and preamplifier, about the boost doubler's whole current, and the clamp
* sinks the rest. The loop is measured with VDD at 1.62, 1.80 and 1.98 V at
* the corner's process and temperature.
.param vloop=1.98
vdd    vdd      0     {vloop}
ifeed  vdd      vgon  12u

* Middlebrook's double injection at the wire from the amplifier to the shunt
* gate. vinj carries no DC, so the operating point is that of the closed loop.
xsense vdd      vgon  amp   outa  outb  0  gate_supply_sense
vinj   shunt    amp   dc 0  ac 1
iinj   0        shunt dc 0  ac 0
xrail  vdd      vgon  shunt 0  gate_supply_rail

* Level-shifter outputs on VGON, estimated from the arms. The on series arm
* is 4 gates of about 1 pF, each behind its 39 kohm res_high_po, the 3 on
* shunt arms 18 gates of about 0.15 pF behind 59 kohm. The 16 pull-up
* junctions and the wiring add about 0.5 pF.
rlseries  vgon   lseries 10k
clseries  lseries 0       4p
rlshunt   vgon   lshunt   3.3k
clshunt   lshunt 0        2.7p
clwiring  vgon   0        0.5p

* The whole block beside it, closed, with its clock stopped, to show that
* the break keeps the operating point
vclosed   vdd_closed 0    {vloop}
ifeedc    vdd_closed vgon_closed 12u
xclosed   0 0 vdd_closed vgon_closed 0 gate_supply

.control
set num_threads=1
save all @m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id]

set pm_all = 180
set ugf_all = 1e3
set offset_all = 0
foreach vs 1.62 1.80 1.98
  alter vdd dc=$vs
  alter vclosed dc=$vs
  op
  let clamp = @m.xrail.xshunt.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let offset = abs(v(vgon) - v(vgon_closed))*1e3
  echo "supply $vs: VGON $&v(vgon) V, closed $&v(vgon_closed) V, clamp $&clamp uA"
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
  echo "supply $vs: phase margin $&pm deg, unity gain $&ugf_mhz MHz, gain at 100 Hz $&dc_gain dB"
  if pm lt $pm_all
    set pm_all = $&pm
  end
  if ugf_mhz lt $ugf_all
    set ugf_all = $&ugf_mhz
  end
  if $offset_now gt $offset_all
    set offset_all = $offset_now
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

setplot const
let phase_margin_deg = $pm_all
let unity_gain_mhz = $ugf_all
let break_offset_mv = $offset_all
echo "break_offset_mv = $&break_offset_mv"
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc

.end
