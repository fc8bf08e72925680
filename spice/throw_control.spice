* ----------------------------------------------------------------------------
* throw_control.spice    Throw sequencer co-simulated through d_cosim
* ----------------------------------------------------------------------------

.subckt throw_control CLK RST_N THROW_EN SEL1 SEL0 CTL_S1 CTL_S2 CTL_S3 CTL_S4 CTL_H1 CTL_H2
+ CTL_H3 CTL_H4 BOOST VDD VSS

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* One threshold at mid-supply, with no unknown band between in_low and
* in_high. A clock passing through an unknown level would give Icarus two
* rising edges (0 to x, then x to 1) on every cycle.
ain [CLK RST_N THROW_EN SEL1 SEL0] [clk_d rst_n_d throw_en_d sel1_d sel0_d] throw_adc
.model throw_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

aseq [clk_d rst_n_d throw_en_d sel1_d sel0_d]
+ [series1_d series2_d series3_d series4_d shunt1_d shunt2_d shunt3_d shunt4_d boost_d] throw_sequencer
.model throw_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/throw_sequencer.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

aout [series1_d series2_d series3_d series4_d shunt1_d shunt2_d shunt3_d shunt4_d boost_d]
+ [CTL_S1 CTL_S2 CTL_S3 CTL_S4 CTL_H1 CTL_H2 CTL_H3 CTL_H4 BOOST] throw_dac
.model throw_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)

.ends throw_control
