v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -260 -120 760 -120 {}
T {sw_shunt_arm.sch    Shunt switch arm, six stacked FETs} -260 -110 0 0 0.4 0.4 {}
L 4 -260 -80 760 -80 {}
C {devices/iopin.sym} -220 0 0 1 {name=p1 lab=A}
C {devices/iopin.sym} -220 30 0 1 {name=p2 lab=B}
C {devices/ipin.sym} -220 60 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -220 90 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -220 120 0 1 {name=p5 lab=VSS}
C {devices/iopin.sym} -220 150 0 1 {name=p6 lab=W}
C {devices/iopin.sym} -220 180 0 1 {name=p7 lab=B1}
C {devices/iopin.sym} -220 210 0 1 {name=p8 lab=B2}
C {devices/iopin.sym} -220 240 0 1 {name=p9 lab=B3}
C {devices/iopin.sym} -220 270 0 1 {name=p10 lab=B4}
C {devices/iopin.sym} -220 300 0 1 {name=p11 lab=B5}
C {devices/iopin.sym} -220 330 0 1 {name=p12 lab=B6}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RG1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 170 100 150 {lab=G}
C {devices/lab_pin.sym} 100 150 1 0 {name=lg1 lab=G}
N 100 230 100 250 {lab=g1}
C {devices/lab_pin.sym} 100 250 3 0 {name=lgr1 lab=g1}
N 80 200 60 200 {lab=VSS}
C {devices/lab_pin.sym} 60 200 0 0 {name=lrg1 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 200 0 0 {name=MB1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 170 270 150 {lab=B1}
C {devices/lab_pin.sym} 270 150 1 0 {name=lbd1 lab=B1}
N 230 200 210 200 {lab=B1}
C {devices/lab_pin.sym} 210 200 0 0 {name=lbg1 lab=B1}
N 270 200 290 200 {lab=B1}
C {devices/lab_pin.sym} 290 200 2 0 {name=lbb1 lab=B1}
N 270 230 270 250 {lab=g1}
C {devices/lab_pin.sym} 270 250 3 0 {name=lbs1 lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M1 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 200 360 200 {lab=g1}
C {devices/lab_pin.sym} 360 200 0 0 {name=lmg1 lab=g1}
N 420 170 420 150 {lab=A}
C {devices/lab_pin.sym} 420 150 1 0 {name=lmd1 lab=A}
N 420 230 420 250 {lab=n1}
C {devices/lab_pin.sym} 420 250 3 0 {name=lms1 lab=n1}
N 420 200 460 200 {lab=B1}
C {devices/lab_pin.sym} 460 200 2 0 {name=lmb1 lab=B1}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 170 600 150 {lab=A}
C {devices/lab_pin.sym} 600 150 1 0 {name=lrd1 lab=A}
N 600 230 600 250 {lab=n1}
C {devices/lab_pin.sym} 600 250 3 0 {name=lrs1 lab=n1}
N 580 200 560 200 {lab=VSS}
C {devices/lab_pin.sym} 560 200 0 0 {name=lrb1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RG2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 370 100 350 {lab=G}
C {devices/lab_pin.sym} 100 350 1 0 {name=lg2 lab=G}
N 100 430 100 450 {lab=g2}
C {devices/lab_pin.sym} 100 450 3 0 {name=lgr2 lab=g2}
N 80 400 60 400 {lab=VSS}
C {devices/lab_pin.sym} 60 400 0 0 {name=lrg2 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 400 0 0 {name=MB2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 370 270 350 {lab=B2}
C {devices/lab_pin.sym} 270 350 1 0 {name=lbd2 lab=B2}
N 230 400 210 400 {lab=B2}
C {devices/lab_pin.sym} 210 400 0 0 {name=lbg2 lab=B2}
N 270 400 290 400 {lab=B2}
C {devices/lab_pin.sym} 290 400 2 0 {name=lbb2 lab=B2}
N 270 430 270 450 {lab=g2}
C {devices/lab_pin.sym} 270 450 3 0 {name=lbs2 lab=g2}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 400 360 400 {lab=g2}
C {devices/lab_pin.sym} 360 400 0 0 {name=lmg2 lab=g2}
N 420 370 420 350 {lab=n1}
C {devices/lab_pin.sym} 420 350 1 0 {name=lmd2 lab=n1}
N 420 430 420 450 {lab=n2}
C {devices/lab_pin.sym} 420 450 3 0 {name=lms2 lab=n2}
N 420 400 460 400 {lab=B2}
C {devices/lab_pin.sym} 460 400 2 0 {name=lmb2 lab=B2}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=RD2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 370 600 350 {lab=n1}
C {devices/lab_pin.sym} 600 350 1 0 {name=lrd2 lab=n1}
N 600 430 600 450 {lab=n2}
C {devices/lab_pin.sym} 600 450 3 0 {name=lrs2 lab=n2}
N 580 400 560 400 {lab=VSS}
C {devices/lab_pin.sym} 560 400 0 0 {name=lrb2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 600 0 0 {name=RG3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 570 100 550 {lab=G}
C {devices/lab_pin.sym} 100 550 1 0 {name=lg3 lab=G}
N 100 630 100 650 {lab=g3}
C {devices/lab_pin.sym} 100 650 3 0 {name=lgr3 lab=g3}
N 80 600 60 600 {lab=VSS}
C {devices/lab_pin.sym} 60 600 0 0 {name=lrg3 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 600 0 0 {name=MB3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 570 270 550 {lab=B3}
C {devices/lab_pin.sym} 270 550 1 0 {name=lbd3 lab=B3}
N 230 600 210 600 {lab=B3}
C {devices/lab_pin.sym} 210 600 0 0 {name=lbg3 lab=B3}
N 270 600 290 600 {lab=B3}
C {devices/lab_pin.sym} 290 600 2 0 {name=lbb3 lab=B3}
N 270 630 270 650 {lab=g3}
C {devices/lab_pin.sym} 270 650 3 0 {name=lbs3 lab=g3}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M3 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 600 360 600 {lab=g3}
C {devices/lab_pin.sym} 360 600 0 0 {name=lmg3 lab=g3}
N 420 570 420 550 {lab=n2}
C {devices/lab_pin.sym} 420 550 1 0 {name=lmd3 lab=n2}
N 420 630 420 650 {lab=n3}
C {devices/lab_pin.sym} 420 650 3 0 {name=lms3 lab=n3}
N 420 600 460 600 {lab=B3}
C {devices/lab_pin.sym} 460 600 2 0 {name=lmb3 lab=B3}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=RD3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 570 600 550 {lab=n2}
C {devices/lab_pin.sym} 600 550 1 0 {name=lrd3 lab=n2}
N 600 630 600 650 {lab=n3}
C {devices/lab_pin.sym} 600 650 3 0 {name=lrs3 lab=n3}
N 580 600 560 600 {lab=VSS}
C {devices/lab_pin.sym} 560 600 0 0 {name=lrb3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=RG4 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 770 100 750 {lab=G}
C {devices/lab_pin.sym} 100 750 1 0 {name=lg4 lab=G}
N 100 830 100 850 {lab=g4}
C {devices/lab_pin.sym} 100 850 3 0 {name=lgr4 lab=g4}
N 80 800 60 800 {lab=VSS}
C {devices/lab_pin.sym} 60 800 0 0 {name=lrg4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 800 0 0 {name=MB4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 770 270 750 {lab=B4}
C {devices/lab_pin.sym} 270 750 1 0 {name=lbd4 lab=B4}
N 230 800 210 800 {lab=B4}
C {devices/lab_pin.sym} 210 800 0 0 {name=lbg4 lab=B4}
N 270 800 290 800 {lab=B4}
C {devices/lab_pin.sym} 290 800 2 0 {name=lbb4 lab=B4}
N 270 830 270 850 {lab=g4}
C {devices/lab_pin.sym} 270 850 3 0 {name=lbs4 lab=g4}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M4 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 800 360 800 {lab=g4}
C {devices/lab_pin.sym} 360 800 0 0 {name=lmg4 lab=g4}
N 420 770 420 750 {lab=n3}
C {devices/lab_pin.sym} 420 750 1 0 {name=lmd4 lab=n3}
N 420 830 420 850 {lab=n4}
C {devices/lab_pin.sym} 420 850 3 0 {name=lms4 lab=n4}
N 420 800 460 800 {lab=B4}
C {devices/lab_pin.sym} 460 800 2 0 {name=lmb4 lab=B4}
C {sky130_fd_pr/res_high_po.sym} 600 800 0 0 {name=RD4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 770 600 750 {lab=n3}
C {devices/lab_pin.sym} 600 750 1 0 {name=lrd4 lab=n3}
N 600 830 600 850 {lab=n4}
C {devices/lab_pin.sym} 600 850 3 0 {name=lrs4 lab=n4}
N 580 800 560 800 {lab=VSS}
C {devices/lab_pin.sym} 560 800 0 0 {name=lrb4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1000 0 0 {name=RG5 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 970 100 950 {lab=G}
C {devices/lab_pin.sym} 100 950 1 0 {name=lg5 lab=G}
N 100 1030 100 1050 {lab=g5}
C {devices/lab_pin.sym} 100 1050 3 0 {name=lgr5 lab=g5}
N 80 1000 60 1000 {lab=VSS}
C {devices/lab_pin.sym} 60 1000 0 0 {name=lrg5 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 1000 0 0 {name=MB5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 970 270 950 {lab=B5}
C {devices/lab_pin.sym} 270 950 1 0 {name=lbd5 lab=B5}
N 230 1000 210 1000 {lab=B5}
C {devices/lab_pin.sym} 210 1000 0 0 {name=lbg5 lab=B5}
N 270 1000 290 1000 {lab=B5}
C {devices/lab_pin.sym} 290 1000 2 0 {name=lbb5 lab=B5}
N 270 1030 270 1050 {lab=g5}
C {devices/lab_pin.sym} 270 1050 3 0 {name=lbs5 lab=g5}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M5 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 1000 360 1000 {lab=g5}
C {devices/lab_pin.sym} 360 1000 0 0 {name=lmg5 lab=g5}
N 420 970 420 950 {lab=n4}
C {devices/lab_pin.sym} 420 950 1 0 {name=lmd5 lab=n4}
N 420 1030 420 1050 {lab=n5}
C {devices/lab_pin.sym} 420 1050 3 0 {name=lms5 lab=n5}
N 420 1000 460 1000 {lab=B5}
C {devices/lab_pin.sym} 460 1000 2 0 {name=lmb5 lab=B5}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=RD5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 970 600 950 {lab=n4}
C {devices/lab_pin.sym} 600 950 1 0 {name=lrd5 lab=n4}
N 600 1030 600 1050 {lab=n5}
C {devices/lab_pin.sym} 600 1050 3 0 {name=lrs5 lab=n5}
N 580 1000 560 1000 {lab=VSS}
C {devices/lab_pin.sym} 560 1000 0 0 {name=lrb5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 1200 0 0 {name=RG6 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
N 100 1170 100 1150 {lab=G}
C {devices/lab_pin.sym} 100 1150 1 0 {name=lg6 lab=G}
N 100 1230 100 1250 {lab=g6}
C {devices/lab_pin.sym} 100 1250 3 0 {name=lgr6 lab=g6}
N 80 1200 60 1200 {lab=VSS}
C {devices/lab_pin.sym} 60 1200 0 0 {name=lrg6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 1200 0 0 {name=MB6 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 270 1170 270 1150 {lab=B6}
C {devices/lab_pin.sym} 270 1150 1 0 {name=lbd6 lab=B6}
N 230 1200 210 1200 {lab=B6}
C {devices/lab_pin.sym} 210 1200 0 0 {name=lbg6 lab=B6}
N 270 1200 290 1200 {lab=B6}
C {devices/lab_pin.sym} 290 1200 2 0 {name=lbb6 lab=B6}
N 270 1230 270 1250 {lab=g6}
C {devices/lab_pin.sym} 270 1250 3 0 {name=lbs6 lab=g6}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M6 L=0.15 W=80 nf=16 ad=11.60 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 1200 360 1200 {lab=g6}
C {devices/lab_pin.sym} 360 1200 0 0 {name=lmg6 lab=g6}
N 420 1170 420 1150 {lab=n5}
C {devices/lab_pin.sym} 420 1150 1 0 {name=lmd6 lab=n5}
N 420 1230 420 1250 {lab=B}
C {devices/lab_pin.sym} 420 1250 3 0 {name=lms6 lab=B}
N 420 1200 460 1200 {lab=B6}
C {devices/lab_pin.sym} 460 1200 2 0 {name=lmb6 lab=B6}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RD6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
N 600 1170 600 1150 {lab=n5}
C {devices/lab_pin.sym} 600 1150 1 0 {name=lrd6 lab=n5}
N 600 1230 600 1250 {lab=B}
C {devices/lab_pin.sym} 600 1250 3 0 {name=lrs6 lab=B}
N 580 1200 560 1200 {lab=VSS}
C {devices/lab_pin.sym} 560 1200 0 0 {name=lrb6 lab=VSS}
T {R_gate 60.7k: 10x |Z(Cgs on)| at 0.5 GHz,
RC 7 ns with Cgg 0.12 pF} 20 1330 0 0 0.2 0.2 {}
T {Body to gate, diode-connected
5 V NMOS 1/0.5: the body follows
the gate down within the dead
time. A 5 V device, since an on
arm holds 2.3 V from its gate to
the floating body. The kit's
level-3 diode stops transients.} 200 1330 0 0 0.2 0.2 {}
T {W=80, 5 um fingers: 6 x 0.72k/80 = 54 ohm
to ground on an off throw. Six FETs
split the off-throw swing below 1.95 V} 340 1410 0 0 0.2 0.2 {}
T {R_ds 40.8k: holds n1..n5 at the
ports' 0 V, 245k across an off arm} 560 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CM1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
N 700 170 700 150 {lab=g1}
C {devices/lab_pin.sym} 700 150 1 0 {name=lcmt lab=g1}
N 700 230 700 250 {lab=A}
C {devices/lab_pin.sym} 700 250 3 0 {name=lcmb lab=A}
T {C_dg 3.5x3.5 um MIM on FET 1, bottom
plate on A: balances the off gate
between drain and source} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=RW W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
N 800 170 800 150 {lab=VDD}
C {devices/lab_pin.sym} 800 150 1 0 {name=lwp lab=VDD}
N 800 230 800 250 {lab=W}
C {devices/lab_pin.sym} 800 250 3 0 {name=lwm lab=W}
N 780 200 760 200 {lab=VSS}
C {devices/lab_pin.sym} 760 200 0 0 {name=lwb lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 200 0 0 {name=MW L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 170 1120 150 {lab=VDD}
C {devices/lab_pin.sym} 1120 150 1 0 {name=lcd lab=VDD}
N 1080 200 1060 200 {lab=VDD}
C {devices/lab_pin.sym} 1060 200 0 0 {name=lcg lab=VDD}
N 1120 200 1140 200 {lab=VSS}
C {devices/lab_pin.sym} 1140 200 2 0 {name=lcb lab=VSS}
N 1120 230 1120 250 {lab=W}
C {devices/lab_pin.sym} 1120 250 3 0 {name=lcs lab=W}
T {Well clamp 5/0.5 um: turns on
when the bootstrapped well falls
a threshold below VDD, so the
well stays reverse biased to the
substrate at 20 dBm} 1060 280 0 0 0.2 0.2 {}
T {Well tie 50.7k: 28x |Z| of the
well-to-substrate junction at
0.5 GHz, so the well is
bootstrapped at RF} 830 260 0 0 0.2 0.2 {}
