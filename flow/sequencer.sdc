# Sequencer timing at a 10 ns clock

set clk_period 10.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Client side, launched and captured at CLK rising
set client_inputs [get_ports {rst_n req_valid req_write req_addr* req_wdata* sleep_req}]
set_input_delay -max 2.0 -clock CLK $client_inputs
set_input_delay -min 0.0 -clock CLK $client_inputs
set_output_delay -max 2.0 -clock CLK [get_ports {req_ready rdata* rdata_valid asleep}]
set_output_delay -min 0.0 -clock CLK [get_ports {req_ready rdata* rdata_valid asleep}]

# Macro side
# Q settles within the high phase of a read and changes no sooner than 1 ns after a rising edge.
set_input_delay -max 5.0 -clock CLK [get_ports Q*]
set_input_delay -min 1.0 -clock CLK [get_ports Q*]
# The input latches close at CLK rising through a short OR gate, so the pins need setup and hold there.
set macro_pins [get_ports {CE WE A* D* PD}]
set_output_delay -max 1.0 -clock CLK $macro_pins
set_output_delay -min -0.5 -clock CLK $macro_pins

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
