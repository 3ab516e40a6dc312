*------------------------------------------------------------------------------
* brisqm.spice              the macro: brisqm_analog with its logic
*------------------------------------------------------------------------------
* logic in Icarus (d_cosim): transient benches only (R8)
* logic compiled by make logic-sim: build/logic/brisqm_ctrl.vvp
.include netlist/brisqm_analog.spice

* inputs: one threshold, no undefined band (a clock counted twice, design notes)
* The threshold is vddd/2 of the parameter, not of the VDDD node: this assumes VDDD at
* its nominal whenever the logic acts on an input. PORB holds the logic in reset until
* VDDD is over the monitor's threshold, so a ramping VDDD is never read.
.model brisqm_in_bridge adc_bridge (in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1n fall_delay=1n)
* outputs: an unknown takes the safe level (PD, ISO high; the rest low)
.model brisqm_out_safe1 dac_bridge (out_low=0 out_high={vddd} out_undef={vddd}
+ input_load=1f t_rise=1n t_fall=1n)
.model brisqm_out_safe0 dac_bridge (out_low=0 out_high={vddd} out_undef=0
+ input_load=1f t_rise=1n t_fall=1n)
.model brisqm_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/brisqm_ctrl.vvp"]

* ---------------------------------------------------------------- output buffer
* Two inverters on VDDD, so VDDD at 0 V gives 0 V at the analog input whatever the
* logic holds. The second stage drives up to about 0.3 pF (PD, ISO) in about 1 ns.
.subckt brisqm_buf A Y VDDD VSSD
XP1 YB A VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1
XN1 YB A VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1
XP2 Y YB VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XN2 Y YB VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
.ends brisqm_buf

.subckt brisqm VDDA VSSA VDDD VSSD XP XN YP YN VO VREF IREF EN CLK RDY
* analog: powered down by PDA = PD or not PORB, formed on VDDA by the monitor
xana VDDA VSSA XP XN YP YN VO VREF IREF pda iso strobe cmp t0 t1 t2 t3 t4 t5 t6
+ brisqm_analog
* supply monitor, always on
xpor VDDA VSSA VDDD pd porb pda brisqm_por
* logic inputs: brisqm_ctrl ports clk, en, porb, cmp
ain [CLK EN porb cmp] [d_clk d_en d_porb d_cmp] brisqm_in_bridge
* logic: inputs clk en porb cmp; outputs pd iso strobe trim[6:0] rdy, in declaration order
actrl [d_clk d_en d_porb d_cmp] [d_pd d_iso d_strobe d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_rdy]
+ brisqm_ctrl_cosim
aout1 [d_pd d_iso] [lpd liso] brisqm_out_safe1
aout0 [d_strobe d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_rdy] [lstrobe lt6 lt5 lt4 lt3 lt2 lt1 lt0 lrdy]
+ brisqm_out_safe0
* outputs to the analog and the RDY pin through buffers on VDDD
xbpd lpd pd VDDD VSSD brisqm_buf
xbiso liso iso VDDD VSSD brisqm_buf
xbstb lstrobe strobe VDDD VSSD brisqm_buf
xbt0 lt0 t0 VDDD VSSD brisqm_buf
xbt1 lt1 t1 VDDD VSSD brisqm_buf
xbt2 lt2 t2 VDDD VSSD brisqm_buf
xbt3 lt3 t3 VDDD VSSD brisqm_buf
xbt4 lt4 t4 VDDD VSSD brisqm_buf
xbt5 lt5 t5 VDDD VSSD brisqm_buf
xbt6 lt6 t6 VDDD VSSD brisqm_buf
xbrdy lrdy RDY VDDD VSSD brisqm_buf
.ends brisqm
