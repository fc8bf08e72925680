* ----------------------------------------------------------------------------
* cp_slice.spice    Cross-coupled negative charge-pump slice
* ----------------------------------------------------------------------------

.include junctions.spice

.subckt cp_slice VNEG PA PB VDD VSS

* ------------------------------------------------------------------------------
* Bottom-plate drivers
* ------------------------------------------------------------------------------

* 1 pF plate in about 1 ns at tt
xdrvan bota PA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xdrvap bota PA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625
xdrvbn botb PB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xdrvbp botb PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625

* ------------------------------------------------------------------------------
* Flying capacitors
* ------------------------------------------------------------------------------

* 1.0 pF each; with C_OUT near 80 pF one fast cycle of four slices stays
* under 4% of VNEG
xcfa topa bota sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcfb topb botb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ------------------------------------------------------------------------------
* Cross-coupled switches
* ------------------------------------------------------------------------------

* The PMOS n-well sits at VSS. A top plate never rises more than a diode
* above VSS, and every terminal stays within 1.8 V of the well.
xswap topa topb VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xswbp topb topa VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* Both NMOS share one isolated p-well at VNEG
xswan topa topb VNEG VNEG sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xswbn topb topa VNEG VNEG sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ------------------------------------------------------------------------------
* Isolated p-well
* ------------------------------------------------------------------------------

* Deep n-well of 14 x 12 um around the 8 x 6 um p-well
xpwell  VNEG VDD well_pw2dn area=48 perim=28
xdnwell VSS VDD well_ps2dn area=168 perim=52

.ends cp_slice
