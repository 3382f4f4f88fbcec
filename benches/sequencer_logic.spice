* SEQUENCER AS ITS SYNTHESISED GATES
* The loop bench runs the synthesised sequencer netlist in Icarus through d_cosim, so its 300 transistors do not
* cost every time point of the analog run. Its outputs leave through the kit's own cells as in the netlist, where
* ready comes from a two-input gate and rst from sg13g2_inv_1. One threshold at half the supply keeps the
* bridges from passing an unknown level into the flip-flops.
.subckt sequencer clk enable rst ready vdd vss
Ain [clk enable] [clk_logic enable_logic] sequencer_in
Alogic [clk_logic enable_logic] [rst_logic ready_logic] sequencer_gates
Aout [ready_logic] [ready_drive] sequencer_out
Xready ready ready_drive vdd vss sg13g2_buf_1
Xrst rst ready vdd vss sg13g2_inv_1
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model sequencer_gates d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ends sequencer
