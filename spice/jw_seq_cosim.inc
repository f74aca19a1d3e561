* Wake sequencer through d_cosim

* The logic is the Verilator build of rtl/jw_seq.sv (make seq-cosim). It draws no supply
* current, so VDD only names the rail. The bench must set .param vdd, which sets the levels.
.subckt jw_seq_ngspice CLK RST_N EN CNT0 CNT1 CNT2 CNT3 BIAS_EN CLAMP READY VDD VSS

* Sense the inputs at half the supply
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(CNT0 VSS) %vd(CNT1 VSS) %vd(CNT2 VSS)
+ %vd(CNT3 VSS)] [clk_d rst_n_d en_d cnt0_d cnt1_d cnt2_d cnt3_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the sequencer
* Delay is about a sky130_fd_sc_hd flop's clock-to-Q, in place of d_cosim's 1 ns default.
asequencer [cnt3_d cnt2_d cnt1_d cnt0_d en_d rst_n_d clk_d] [ready_d clamp_d bias_en_d]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/seq/jw_seq_cosim.so" delay=350p

* Drive the outputs like a standard cell
aoutputs [bias_en_d clamp_d ready_d] [%vd(bias_en_q VSS) %vd(clamp_q VSS) %vd(ready_q VSS)]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=150p t_fall=150p
rbias_en bias_en_q BIAS_EN 1k
rclamp clamp_q CLAMP 1k
rready ready_q READY 1k

.ends jw_seq_ngspice
