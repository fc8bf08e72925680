Gemthrow on-gate supply: VGON level, clamp current and supply current

* ------------------------------------------------------------------------------
* Supply and device under test
* ------------------------------------------------------------------------------

vdd    vdd      0     {vdd}
xdut   vdd      vgon  0  gate_supply

* The on gates draw no static current, so VGON is loaded by the block alone.
* Each level is taken from a transient once the 20 pF has settled from the
* operating point.
.control
set num_threads=1
save v(vdd) v(vgon) i(vdd) @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8[id]

* ------------------------------------------------------------------------------
* Level at the corner's supply
* ------------------------------------------------------------------------------

tran 10n 10u
meas tran supply avg v(vdd) from=8u to=10u
meas tran vgon avg v(vgon) from=8u to=10u
meas tran idd avg i(vdd) from=8u to=10u
meas tran ishunt avg @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8[id] from=8u to=10u

let vgon_v = vgon
let vgon_drop_mv = (supply - vgon)*1e3
let clamp_current_ua = ishunt*1e6
let supply_current_ua = -idd*1e6
echo "vgon_v = $&vgon_v"
echo "vgon_drop_mv = $&vgon_drop_mv"
echo "clamp_current_ua = $&clamp_current_ua"
echo "supply_current_ua = $&supply_current_ua"

* ------------------------------------------------------------------------------
* Level at 1.98 V, at the corner's process and temperature
* ------------------------------------------------------------------------------

alter vdd dc=1.98
tran 10n 10u
meas tran vgon_hi avg v(vgon) from=8u to=10u
meas tran ishunt_hi avg @m.xdut.xrail.xshunt.msky130_fd_pr__nfet_01v8[id] from=8u to=10u

let vgon_hi_v = vgon_hi
let clamp_hi_ua = ishunt_hi*1e6
echo "vgon_hi_v = $&vgon_hi_v"
echo "clamp_hi_ua = $&clamp_hi_ua"
.endc

.end
