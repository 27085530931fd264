* Sequencer co-simulation

.subckt sequencer clk rst_n test qtop qbot amp samp s1 trk strobe eoc
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 vdd vss

* Sense the inputs
ainputs [clk rst_n test qtop qbot] [dclk drst_n dtest dqtop dqbot] sequencer_in

* Run the RTL in Icarus
* Outputs follow the module's port order, with dout from bit 9 down to bit 0.
alogic [dclk drst_n dtest dqtop dqbot]
+ [damp dsamp ds1 dtrk dstrobe ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0 deoc]
+ sequencer_rtl

* Drive the outputs
aoutputs [damp dsamp ds1 dtrk dstrobe deoc ddout0 ddout1 ddout2 ddout3 ddout4 ddout5 ddout6 ddout7 ddout8 ddout9]
+ [amp samp s1 trk strobe eoc dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9] sequencer_out

.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* The model's delay stands for the clock-to-output time of the kit's flip-flops.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=0.2n

* Edges of 0.2 ns match the kit's standard cells, well below the 1 ns default.
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

.ends sequencer
