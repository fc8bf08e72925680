Gemthrow on-gate supply: VGON level and clamp current

* ------------------------------------------------------------------------------
* Supply and device under test
* ------------------------------------------------------------------------------

vdd    vdd      0     {vdd}
xdut vdd vgon 0 gate_supply

* The on gates draw no static current, so VGON is loaded by its clamp alone
.control
set num_threads=1
save v(vdd) v(vgon) i(vdd)
tran 10n 3u

* ------------------------------------------------------------------------------
* Level, once the 20 pF has settled from the operating point
* ------------------------------------------------------------------------------

meas tran supply avg v(vdd) from=2u to=3u
meas tran vgon avg v(vgon) from=2u to=3u
meas tran idd avg i(vdd) from=2u to=3u

let vgon_v = vgon
let vgon_drop_mv = (supply - vgon)*1e3
let clamp_current_ua = -idd*1e6
echo "vgon_v = $&vgon_v"
echo "vgon_drop_mv = $&vgon_drop_mv"
echo "clamp_current_ua = $&clamp_current_ua"
.endc

.end
