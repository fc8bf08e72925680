* ------------------------------------------------------------------------------
* gate_supply.spice    On-gate supply with a bandgap-referenced clamp
* ------------------------------------------------------------------------------

* The clamp level comes from a Kuijk bandgap cell hung from VGON itself, with
* its resistors scaled so that it balances at 1.81 V instead of 1.2 V. The
* cell is both reference and divider, so there is no reference loop to start
* and no divider current on top of the cell's own. Below the clamp level the
* amplifier holds the shunt off. The sense and rail halves are subcircuits of
* their own so that the loop bench can break the wire between them.

* ------------------------------------------------------------------------------
* Sense: bandgap cell and error amplifier
* ------------------------------------------------------------------------------

.subckt gate_supply_sense VDD VGON GATE VSS

* Bandgap cell
* VGON balances at VEB (1 + R_A/R_D) + (R_A/R_1) VT ln 24. The branches take
* 1.1 uA from VGON, which drops 13 mV across the feed at 1.8 V. R_D sets the
* 1.5 times scale and R_1 the temperature slope.
xra  VGON     sense_a  VSS sky130_fd_pr__res_high_po w=0.35 l=2138
xrb  VGON     sense_b  VSS sky130_fd_pr__res_high_po w=0.35 l=2138
xrda sense_a  VSS      VSS sky130_fd_pr__res_high_po w=0.35 l=4690
xrdb sense_b  VSS      VSS sky130_fd_pr__res_high_po w=0.35 l=4690
xr1  sense_b  emitter  VSS sky130_fd_pr__res_high_po w=0.35 l=208.7

* One unit against 24, a 5 x 5 common-centroid array. An offset at the
* amplifier reaches VGON multiplied by about R_A/R_1, which ln 24 brings
* to 10 from the 16 of one against eight.
xq1  VSS VSS sense_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_01 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 VSS VSS emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* The long cell resistors delay sense_b by their own capacitance above
* 100 kHz, which left 37 degrees of margin at 1.98 V. 130 fF across R_B
* restores sense_b's share of VGON at high frequency.
xcb  VGON sense_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* Error amplifier
* A resistor tail needs no bias branch and no start-up. It gives 0.9 uA at
* 1.8 V and falls to 0.2 uA at 1.62 V, sf and -40 C, still enough to hold
* the shunt off.
xrt  VDD  tail VSS sky130_fd_pr__res_high_po w=0.35 l=561

* Low-threshold pair in an n-well at the tail, because the inputs sit at VEB
* (0.54 to 0.78 V) and pfet_01v8 at this length needs 1.2 V of gate at
* -40 C. 256 um2 a device, and 128 um2 for the mirror, because the pair
* and mirror set most of the spread of VGON (33 mV sigma at 64 and 32 um2,
* 16 mV at four times that, over 32 samples at ff_hot). L = 8 um doubles the
* gain of 4 um and takes 6 to 13 mV off the level at 1.98 V.
xm1  mirror sense_b tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm2  GATE   sense_a tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009
xm3  mirror mirror  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018
xm4  GATE   mirror  VSS  VSS  sky130_fd_pr__nfet_01v8     w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018 nrs=0.018

* Dominant pole, about 460 fF, which puts unity gain at 0.19 to 0.56 MHz,
* under the pole of VGON on its 20 pF. The pair's larger gates need it, and
* with 250 fF a supply ramp at ss_cold let the shunt pull VGON down to 0.9 V.
xcc  GATE VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends gate_supply_sense

* ------------------------------------------------------------------------------
* Rail: feed, shunt and decoupling
* ------------------------------------------------------------------------------

.subckt gate_supply_rail VDD VGON GATE VSS

* 11.7 kohm at tt. With the decoupling it recharges the rail within about
* 1 us of a throw change.
xrfeed VDD VGON VSS sky130_fd_pr__res_high_po w=1 l=35

* Shunt
* Sinks the feed's current above the clamp level, 16 uA at ff_hot with the
* low res. 32/1 um works on about 0.56 V of gate, which leaves the
* amplifier's output device its drain headroom at fs and 85 C.
xshunt VGON GATE VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009 nrs=0.009

* Decoupling
* 20 pF in 4 plates of 50 x 50 um against about 4 pF of series-arm gate
xcgon1 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon2 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon3 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcgon4 VGON VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends gate_supply_rail

* ------------------------------------------------------------------------------
* On-gate supply
* ------------------------------------------------------------------------------

.subckt gate_supply VDD VGON VSS
xsense VDD VGON gate VSS gate_supply_sense
xrail  VDD VGON gate VSS gate_supply_rail
.ends gate_supply
