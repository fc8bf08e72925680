* ------------------------------------------------------------------------------
* gate_supply.spice    On-gate supply, clamped below VDD at high supply
* ------------------------------------------------------------------------------

.subckt gate_supply VDD VGON VSS

* ------------------------------------------------------------------------------
* Feed
* ------------------------------------------------------------------------------

* 11.7 kohm at tt. It sets the drop at 1.98 V together with the clamp, and
* with the decoupling it recharges the rail within about 1 us of a throw
* change.
xrfeed VDD VGON VSS sky130_fd_pr__res_high_po w=1 l=35

* ------------------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------------------

* Two diode-connected 5 V PMOS, each in its own n-well tied to its source,
* stay in subthreshold up to 1.9 V. Their current rises 23 times from 1.61 V
* at ss to 1.855 V at ff (both 85 C), against 18 for an NMOS pair, whose
* upper device has body effect. 240 um holds VGON at 1.76 V at ff_hot,
* where the on FETs of the drawn core reached 1.956 V gate to drain with
* 80 um (1.84 V), and costs 9 mV at tt and 10 mV at ss_hot.
xclamp1 clampx clampx VGON   VGON   sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.004 nrs=0.004
xclamp2 VSS    VSS    clampx clampx sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.004 nrs=0.004

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------

* 20 pF in 4 plates of 50 x 50 um against about 4 pF of series-arm gate
xcgon1 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon2 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon3 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon4 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends gate_supply
