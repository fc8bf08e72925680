Gemthrow arm_nodes: stack and body levels of an off series arm
* ----------------------------------------------------------------------------
* arm_nodes.sp    Stack and body levels of an off series arm
* ----------------------------------------------------------------------------

.include ../spice/sw_wells.spice

.param vneg = {-0.545*vdd}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xarm ant rf g vdd 0 w b1 b2 b3 b4 sw_series_arm

* Arm s1 takes the first slot. The other arms' wells sit at VDD and their
* bodies at ground, so that their junctions stay reverse biased.
xwells 0 w b1 b2 b3 b4
+ vdd 0 0 0 0  vdd 0 0 0 0  vdd 0 0 0 0
+ vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0  vdd 0 0 0 0 0 0 sw_wells

* ----------------------------------------------------------------------------
* Ports and supplies
* ----------------------------------------------------------------------------

rant ant 0 50
rrf  rf  0 50
vsup vdd 0 {vdd}
vgate g 0 {vneg}

.control
set num_threads=1


op

let n1_v = v(xarm.n1)
let n2_v = v(xarm.n2)
let n3_v = v(xarm.n3)
let b1_v = v(b1)
let b2_v = v(b2)
let b3_v = v(b3)
let b4_v = v(b4)
let g1_v = v(xarm.g1)
let well_v = v(w)
echo "n1_v = $&n1_v"
echo "n2_v = $&n2_v"
echo "n3_v = $&n3_v"
echo "b1_v = $&b1_v"
echo "b2_v = $&b2_v"
echo "b3_v = $&b3_v"
echo "b4_v = $&b4_v"
echo "g1_v = $&g1_v"
echo "well_v = $&well_v"
.endc

.end
