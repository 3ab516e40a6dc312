#------------------------------------------------------------------------------
# constraint.sdc              timing of brisqm_ctrl at 10 MHz
#------------------------------------------------------------------------------
current_design brisqm_ctrl

# ---------------------------------------------------------------- clock
# CLK: 10 MHz bench clock, free-running
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 1.0  [get_clocks clk]
set_clock_uncertainty -hold  0.1  [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# ---------------------------------------------------------------- inputs
# comparator output
# valid 60 ns after the edge: STROBE out in 10 ns, decision in 50 ns
set_input_delay -max 60 -clock clk [get_ports cmp]
# SR latch holds until the next STROBE: 1 ns is the soonest it moves
set_input_delay -min 1  -clock clk [get_ports cmp]
set_input_transition 0.5 [get_ports cmp]

# EN and PORB: asynchronous levels, no clock relation
# assertion resets every flop and gates the outputs at once; release
# goes through the two-flop synchroniser, where every other flop holds;
# the input delay only keeps check_setup quiet
set_input_delay 0 -clock clk [get_ports {en porb}]
set_false_path -from [get_ports {en porb}]
set_input_transition 0.5 [get_ports {en porb}]

# ---------------------------------------------------------------- outputs
# STROBE out within 10 ns, so the comparator keeps its 50 ns
set_output_delay -max 90 -clock clk [get_ports strobe]
# PD, ISO, TRIM, RDY: analog settles over cycles; valid by half a cycle
set_output_delay -max 50 -clock clk [get_ports {pd iso trim[*] rdy}]
# no hold demand on the analog side
set_output_delay -min 0  -clock clk [all_outputs]
# switch gates and a wire into the analog area
set_load 0.02 [all_outputs]
