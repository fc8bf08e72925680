* ----------------------------------------------------------------------------
* neg_level_shifter.spice    Level shifter from 0/VDD to VNEG/VDD
* ----------------------------------------------------------------------------

.include junctions.spice

.subckt neg_level_shifter IN OUT OUTB VDD VGON VNEG VSS

* ------------------------------------------------------------------------------
* Input inverters, 1.8 V
* ------------------------------------------------------------------------------

* Minimum inverter, the only load on the logic bridge
xin1n in_b IN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xin1p in_b IN   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* Drives one 6 um pull-up gate within a nanosecond
xin2n in_d in_b VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xin2p in_d in_b VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 nrd=0.15 nrs=0.15

* ------------------------------------------------------------------------------
* Latch, VNEG to VDD
* ------------------------------------------------------------------------------

* Pull-ups must beat a latch NMOS with 2.6 V of gate drive while their own is
* VDD alone. At sf, -40 C and 1.62 V a 2.2 um pull-up just flips in 50 ns, so
* 6 um gives 2.7 times the needed current. The long, narrow NMOS keeps that
* ratio and limits the crowbar current into VNEG.
xlpa latch_a in_d    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
xlpb latch_b in_b    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58 nrd=0.048 nrs=0.048
xlna latch_a latch_b VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69
xlnb latch_b latch_a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42  nrd=0.69  nrs=0.69

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

* Under 1 kohm at sf, -40 C against the arm's 10 kohm of gate resistors, so the
* arm gates settle on their own RC. OUTB is buffered alike to keep the latch
* nodes equally loaded. The pull-ups take their source from VGON, which sits
* up to 0.14 V below VDD at 1.98 V, so the latch's VDD high level holds them
* off. Their n-well stays on VDD.
xopa OUT  latch_a VGON VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xona OUT  latch_a VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58  nrd=0.097 nrs=0.097
xopb OUTB latch_b VGON VDD  sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036
xonb OUTB latch_b VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58  ps=6.58  nrd=0.097 nrs=0.097

* ------------------------------------------------------------------------------
* Isolated p-well
* ------------------------------------------------------------------------------

* The four NMOS and a 1.5 um tap ring fill a 9 x 7 um p-well at VNEG. Its
* deep n-well, tied to VDD, adds 3 um n-well walls and a 2 um margin on
* every side (19 x 17 um).
xpwell  VNEG VDD well_pw2dn area=63  perim=32
xdnwell VSS  VDD well_ps2dn area=323 perim=72

.ends neg_level_shifter
