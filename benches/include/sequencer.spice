* Sequencer through d_cosim

* Sample the digital inputs
* The d_cosim vectors are MSB first, so each list runs from the top bit down.
aseq_in [GAP5 GAP4 GAP3 GAP2 GAP1 GAP0 START PD CLK]
+ [seq_gap5 seq_gap4 seq_gap3 seq_gap2 seq_gap1 seq_gap0 seq_start seq_pd seq_clk] seq_adc
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)

* Run the compiled sequencer
aseq_core [seq_gap5 seq_gap4 seq_gap3 seq_gap2 seq_gap1 seq_gap0 seq_start seq_pd seq_clk]
+ [seq_clken seq_bitvalid seq_pwin seq_swin seq_fwin seq_rst23 seq_rst1] seq_cosim
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p)

* Drive the mode levels
aseq_out [seq_rst1 seq_rst23 seq_fwin seq_swin seq_pwin seq_bitvalid seq_clken]
+ [RST1 RST23 FWIN SWIN PWIN BITVALID CLKEN] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.3n t_fall=0.3n)
