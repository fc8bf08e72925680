* ----------------------------------------------------------------------------
* wires.spice    Estimated pad-to-core wire loads
* ----------------------------------------------------------------------------

.subckt wires ANT ANT_CORE RF1 RF1_CORE RF2 RF2_CORE RF3 RF3_CORE RF4 RF4_CORE VSS

* Each route is metal 4, 20 um wide and 120 um long (0.28 ohm), so ANT and one
* throw together lose about 0.05 dB. The 50 fF of each route to the substrate
* is an estimate, half at each end, until the core is drawn and extracted.

rant  ANT  ANT_CORE sky130_fd_pr__res_generic_m4 w=20 l=120
cantp ANT  VSS      25f
cantc ANT_CORE VSS  25f

rrf1  RF1  RF1_CORE sky130_fd_pr__res_generic_m4 w=20 l=120
crf1p RF1  VSS      25f
crf1c RF1_CORE VSS  25f

rrf2  RF2  RF2_CORE sky130_fd_pr__res_generic_m4 w=20 l=120
crf2p RF2  VSS      25f
crf2c RF2_CORE VSS  25f

rrf3  RF3  RF3_CORE sky130_fd_pr__res_generic_m4 w=20 l=120
crf3p RF3  VSS      25f
crf3c RF3_CORE VSS  25f

rrf4  RF4  RF4_CORE sky130_fd_pr__res_generic_m4 w=20 l=120
crf4p RF4  VSS      25f
crf4c RF4_CORE VSS  25f

.ends wires
