*------------------------------------------------------------------------------
* brisqm.spice              the macro: brisqm_analog with its logic
*------------------------------------------------------------------------------
* logic in Icarus (d_cosim): transient benches only (R8)
* logic compiled by make logic-sim: build/logic/brisqm_ctrl.vvp
.include netlist/brisqm_analog.spice

* inputs: one threshold, no undefined band (a clock counted twice, design notes)
.model brisqm_in_bridge adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1n fall_delay=1n)
* outputs: an unknown takes the safe level (PD, ISO high; the rest low)
.model brisqm_out_safe1 dac_bridge (out_low=0 out_high={vddd} out_undef={vddd}
+ input_load=1f t_rise=1n t_fall=1n)
.model brisqm_out_safe0 dac_bridge (out_low=0 out_high={vddd} out_undef=0
+ input_load=1f t_rise=1n t_fall=1n)
.model brisqm_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/brisqm_ctrl.vvp"]

.subckt brisqm VDDA VSSA VDDD VSSD XP XN YP YN VO VREF IREF EN CLK RDY
xana VDDA VSSA XP XN YP YN VO VREF IREF pd iso strobe cmp t0 t1 t2 t3 t4 t5 t6
+ brisqm_analog
* logic inputs: brisqm_ctrl ports clk, en, porb, cmp
* porb from the VDDD pin until the supply monitor is in
ain [CLK EN VDDD cmp] [d_clk d_en d_porb d_cmp] brisqm_in_bridge
* logic: inputs clk en porb cmp; outputs pd iso strobe trim[6:0] rdy, in declaration order
actrl [d_clk d_en d_porb d_cmp] [d_pd d_iso d_strobe d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_rdy]
+ brisqm_ctrl_cosim
aout1 [d_pd d_iso] [pd iso] brisqm_out_safe1
aout0 [d_strobe d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_rdy] [strobe t6 t5 t4 t3 t2 t1 t0 RDY]
+ brisqm_out_safe0
.ends brisqm
