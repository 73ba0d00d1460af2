# Constraints of designs/paths.v at V_nom with the kit's typical Liberty

create_clock -name clk -period 10 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports {d rst_n one zero}]
set_input_delay 0 -clock clk [get_ports d]

# Hold the reset inactive and the side inputs at their non-controlling values.
set_case_analysis 1 [get_ports rst_n]
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]

# Wire capacitance of each path net, in pF
set_load 0.002 [get_nets {l_nand2 l_a21oi l_mux2 l_xor2 l_buf8 l_chain}]
set_load 0.004 [get_nets {y_nand2 y_a21oi x_mux2 x_xor2}]
set_load 0.003 [get_nets {c_nand2 c_a21oi c_mux2 c_xor2 c_inv}]
set_load 0.040 [get_nets {x_buf8 c_buf8}]
