* ----------------------------------------------------------------------------
* sw_core.spice    SP4T switch core, four series and four shunt arms
* ----------------------------------------------------------------------------

.subckt sw_core ANT RF1 RF2 RF3 RF4 GS1 GS2 GS3 GS4 GH1 GH2 GH3 GH4 VDD VSS WS1 BS1_1 BS1_2 BS1_3
+ BS1_4 WS2 BS2_1 BS2_2 BS2_3 BS2_4 WS3 BS3_1 BS3_2 BS3_3 BS3_4 WS4 BS4_1 BS4_2 BS4_3 BS4_4 WH1
+ BH1_1 BH1_2 BH1_3 BH1_4 BH1_5 BH1_6 WH2 BH2_1 BH2_2 BH2_3 BH2_4 BH2_5 BH2_6 WH3 BH3_1 BH3_2 BH3_3
+ BH3_4 BH3_5 BH3_6 WH4 BH4_1 BH4_2 BH4_3 BH4_4 BH4_5 BH4_6

* ----------------------------------------------------------------------------
* Series arms, ANT to each throw
* ----------------------------------------------------------------------------

xs1 ANT RF1 GS1 VDD VSS WS1 BS1_1 BS1_2 BS1_3 BS1_4 sw_series_arm
xs2 ANT RF2 GS2 VDD VSS WS2 BS2_1 BS2_2 BS2_3 BS2_4 sw_series_arm
xs3 ANT RF3 GS3 VDD VSS WS3 BS3_1 BS3_2 BS3_3 BS3_4 sw_series_arm
xs4 ANT RF4 GS4 VDD VSS WS4 BS4_1 BS4_2 BS4_3 BS4_4 sw_series_arm

* ----------------------------------------------------------------------------
* Shunt arms, each throw to ground
* ----------------------------------------------------------------------------

xh1 RF1 VSS GH1 VDD VSS WH1 BH1_1 BH1_2 BH1_3 BH1_4 BH1_5 BH1_6 sw_shunt_arm
xh2 RF2 VSS GH2 VDD VSS WH2 BH2_1 BH2_2 BH2_3 BH2_4 BH2_5 BH2_6 sw_shunt_arm
xh3 RF3 VSS GH3 VDD VSS WH3 BH3_1 BH3_2 BH3_3 BH3_4 BH3_5 BH3_6 sw_shunt_arm
xh4 RF4 VSS GH4 VDD VSS WH4 BH4_1 BH4_2 BH4_3 BH4_4 BH4_5 BH4_6 sw_shunt_arm

.ends sw_core
