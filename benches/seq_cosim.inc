.subckt perlow_seq_cosim clk rst_n en pgood ref_en pass_en ready vlogic vss

* INPUT GATES
* A kit buffer on every input but the clock: a real gate load on the pin,
* and a fast edge into the threshold whatever the pin's own slope.
* The clock goes straight to the bridge, with 5 fF for its gate: it reaches
* only the Verilog, and a buffer switching at every edge held SPICE to steps
* under 10 ns, three quarters of a burst's time points.
cclk      clk            vss   5f
xin_rst_n rst_n_buffered rst_n vlogic vss sg13g2_buf_1
xin_en    en_buffered    en    vlogic vss sg13g2_buf_1
xin_pgood pgood_buffered pgood vlogic vss sg13g2_buf_1

* TO DIGITAL
* in_low equal to in_high: an unknown band would clock the Verilog twice
* on one edge (0 to x and x to 1 are both rising edges).
ato_digital [clk rst_n_buffered en_buffered pgood_buffered start]
+ [clk_digital rst_n_bridged en_digital pgood_digital start_digital] to_digital
.model to_digital adc_bridge in_low={vlogic/2} in_high={vlogic/2}

* START-UP EDGE
* vvp starts with rst_n already 0, so a reset held from time 0 gives the
* flops no falling edge and they stay unknown: raise it for 1 ns after start.
vstart start vss pwl(0 0 1n 0 1.1n {vlogic} 2n {vlogic} 2.1n 0)
astart [rst_n_bridged start_digital] rst_n_digital start_edge
.model start_edge d_or rise_delay=1p fall_delay=1p

* SEQUENCER
* Ports in the module's order, inputs then outputs.
* delay 10 ns: room for SPICE to land past the Verilog time when it cuts a
* step for an output; at the default 1 ns it lands short (time reversal).
asequencer [clk_digital rst_n_digital en_digital pgood_digital]
+ [ref_en_digital pass_en_digital ready_digital] sequencer
.model sequencer d_cosim simulation="ivlng" delay=10n
+ sim_args=["$ROOT/build/rtl/perlow_seq.vvp"]

* TO ANALOG
ato_analog [ref_en_digital pass_en_digital ready_digital]
+ [ref_en_bridged pass_en_bridged ready_bridged] to_analog
.model to_analog dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic/2}
+ t_rise=100p t_fall=100p

* OUTPUT DRIVERS
* The edges the macro sees are a kit cell's, not the bridge's.
xout_ref_en  ref_en  ref_en_bridged  vlogic vss sg13g2_buf_1
xout_pass_en pass_en pass_en_bridged vlogic vss sg13g2_buf_1
xout_ready   ready   ready_bridged   vlogic vss sg13g2_buf_1

.ends perlow_seq_cosim
