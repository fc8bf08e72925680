Gemthrow fet_ron: series-arm FET on-resistance
* ----------------------------------------------------------------------------
* fet_ron.sp    On-resistance of one series-arm FET, R x W
* ----------------------------------------------------------------------------

.param wfet = 520
.param nfin = {wfet/5}
.csparam wfet = {wfet}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

* Same geometry as one FET of sw_series_arm, so nrd and nrs follow its fingers.
xm1 d g 0 b sky130_fd_pr__nfet_01v8 l=0.15 w={wfet} nf={nfin}
+ ad={int((nfin+1)/2)*5*0.29} as={int((nfin+2)/2)*5*0.29}
+ pd={2*int((nfin+1)/2)*5.29} ps={2*int((nfin+2)/2)*5.29}
+ nrd={0.29/wfet} nrs={0.29/wfet}

vds d 0 0.05
vgs g 0 {vdd}
vbs b 0 0

.control
set num_threads=1

op
let ron_w_body0 = 0.05/abs(i(vds))*wfet
echo "ron_w_body0_ohm_um = $&ron_w_body0"

alter vbs dc=-0.5
op
let ron_w_body05 = 0.05/abs(i(vds))*wfet
echo "ron_w_body05_ohm_um = $&ron_w_body05"
.endc

.end
