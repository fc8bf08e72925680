* ----------------------------------------------------------------------------
* sw_wells.spice    Well junctions of the eight switch arms
* ----------------------------------------------------------------------------

.include junctions.spice

.subckt sw_wells VSS WS1 BS1_1 BS1_2 BS1_3 BS1_4 WS2 BS2_1 BS2_2 BS2_3 BS2_4 WS3 BS3_1 BS3_2 BS3_3
+ BS3_4 WS4 BS4_1 BS4_2 BS4_3 BS4_4 WH1 BH1_1 BH1_2 BH1_3 BH1_4 BH1_5 BH1_6 WH2 BH2_1 BH2_2 BH2_3
+ BH2_4 BH2_5 BH2_6 WH3 BH3_1 BH3_2 BH3_3 BH3_4 BH3_5 BH3_6 WH4 BH4_1 BH4_2 BH4_3 BH4_4 BH4_5 BH4_6
+ wseries=520

* ----------------------------------------------------------------------------
* Drawn well sizes
* ----------------------------------------------------------------------------

* Areas and perimeters as layout/sw_core.tcl draws them (its report
* build/layout/sw_core_wells.txt). Each series FET is one row of 5 um fingers
* at 0.48 um pitch in its own p-well, and the four p-wells sit one above the
* other in one deep n-well. wseries must equal the series arm's own wfet; it
* is a parameter here only so that the width sweep can follow it, and the
* offsets were read from the drawing at 520 um.

.param lpws  = {wseries/5*0.48 + 4.70}     $ 54.62 um at 520 um
.param hpws  = 7.5
.param apws  = {lpws*hpws}                  $ 409.65 um2
.param ppws  = {2*(lpws + hpws)}            $ 124.24 um
.param adns  = {(lpws + 2.06)*35.06}        $ 56.68 x 35.06 um, 1987.2 um2
.param pdns  = {2*(lpws + 2.06 + 35.06)}    $ 183.48 um

* Shunt FETs, 80 um in one row of 16 fingers, six p-wells in one deep n-well
.param apwh  = 92.85    $ 12.38 x 7.5 um
.param ppwh  = 39.76
.param adnh  = 751.75
.param pdnh  = 133.00

* ----------------------------------------------------------------------------
* Series arm 1
* ----------------------------------------------------------------------------

xdpws1_1 BS1_1   WS1  well_pw2dn area={apws} perim={ppws}
xdpws1_2 BS1_2   WS1  well_pw2dn area={apws} perim={ppws}
xdpws1_3 BS1_3   WS1  well_pw2dn area={apws} perim={ppws}
xdpws1_4 BS1_4   WS1  well_pw2dn area={apws} perim={ppws}
xddns1   VSS     WS1  well_ps2dn area={adns} perim={pdns}

* ----------------------------------------------------------------------------
* Series arm 2
* ----------------------------------------------------------------------------

xdpws2_1 BS2_1   WS2  well_pw2dn area={apws} perim={ppws}
xdpws2_2 BS2_2   WS2  well_pw2dn area={apws} perim={ppws}
xdpws2_3 BS2_3   WS2  well_pw2dn area={apws} perim={ppws}
xdpws2_4 BS2_4   WS2  well_pw2dn area={apws} perim={ppws}
xddns2   VSS     WS2  well_ps2dn area={adns} perim={pdns}

* ----------------------------------------------------------------------------
* Series arm 3
* ----------------------------------------------------------------------------

xdpws3_1 BS3_1   WS3  well_pw2dn area={apws} perim={ppws}
xdpws3_2 BS3_2   WS3  well_pw2dn area={apws} perim={ppws}
xdpws3_3 BS3_3   WS3  well_pw2dn area={apws} perim={ppws}
xdpws3_4 BS3_4   WS3  well_pw2dn area={apws} perim={ppws}
xddns3   VSS     WS3  well_ps2dn area={adns} perim={pdns}

* ----------------------------------------------------------------------------
* Series arm 4
* ----------------------------------------------------------------------------

xdpws4_1 BS4_1   WS4  well_pw2dn area={apws} perim={ppws}
xdpws4_2 BS4_2   WS4  well_pw2dn area={apws} perim={ppws}
xdpws4_3 BS4_3   WS4  well_pw2dn area={apws} perim={ppws}
xdpws4_4 BS4_4   WS4  well_pw2dn area={apws} perim={ppws}
xddns4   VSS     WS4  well_ps2dn area={adns} perim={pdns}

* ----------------------------------------------------------------------------
* Shunt arm 1
* ----------------------------------------------------------------------------

xdpwh1_1 BH1_1   WH1  well_pw2dn area={apwh} perim={ppwh}
xdpwh1_2 BH1_2   WH1  well_pw2dn area={apwh} perim={ppwh}
xdpwh1_3 BH1_3   WH1  well_pw2dn area={apwh} perim={ppwh}
xdpwh1_4 BH1_4   WH1  well_pw2dn area={apwh} perim={ppwh}
xdpwh1_5 BH1_5   WH1  well_pw2dn area={apwh} perim={ppwh}
xdpwh1_6 BH1_6   WH1  well_pw2dn area={apwh} perim={ppwh}
xddnh1   VSS     WH1  well_ps2dn area={adnh} perim={pdnh}

* ----------------------------------------------------------------------------
* Shunt arm 2
* ----------------------------------------------------------------------------

xdpwh2_1 BH2_1   WH2  well_pw2dn area={apwh} perim={ppwh}
xdpwh2_2 BH2_2   WH2  well_pw2dn area={apwh} perim={ppwh}
xdpwh2_3 BH2_3   WH2  well_pw2dn area={apwh} perim={ppwh}
xdpwh2_4 BH2_4   WH2  well_pw2dn area={apwh} perim={ppwh}
xdpwh2_5 BH2_5   WH2  well_pw2dn area={apwh} perim={ppwh}
xdpwh2_6 BH2_6   WH2  well_pw2dn area={apwh} perim={ppwh}
xddnh2   VSS     WH2  well_ps2dn area={adnh} perim={pdnh}

* ----------------------------------------------------------------------------
* Shunt arm 3
* ----------------------------------------------------------------------------

xdpwh3_1 BH3_1   WH3  well_pw2dn area={apwh} perim={ppwh}
xdpwh3_2 BH3_2   WH3  well_pw2dn area={apwh} perim={ppwh}
xdpwh3_3 BH3_3   WH3  well_pw2dn area={apwh} perim={ppwh}
xdpwh3_4 BH3_4   WH3  well_pw2dn area={apwh} perim={ppwh}
xdpwh3_5 BH3_5   WH3  well_pw2dn area={apwh} perim={ppwh}
xdpwh3_6 BH3_6   WH3  well_pw2dn area={apwh} perim={ppwh}
xddnh3   VSS     WH3  well_ps2dn area={adnh} perim={pdnh}

* ----------------------------------------------------------------------------
* Shunt arm 4
* ----------------------------------------------------------------------------

xdpwh4_1 BH4_1   WH4  well_pw2dn area={apwh} perim={ppwh}
xdpwh4_2 BH4_2   WH4  well_pw2dn area={apwh} perim={ppwh}
xdpwh4_3 BH4_3   WH4  well_pw2dn area={apwh} perim={ppwh}
xdpwh4_4 BH4_4   WH4  well_pw2dn area={apwh} perim={ppwh}
xdpwh4_5 BH4_5   WH4  well_pw2dn area={apwh} perim={ppwh}
xdpwh4_6 BH4_6   WH4  well_pw2dn area={apwh} perim={ppwh}
xddnh4   VSS     WH4  well_ps2dn area={adnh} perim={pdnh}

.ends sw_wells
