# counter4_mix: written from blocks/counter4_mix/spec.yaml by `python -m nudgeflops sdc`;
# edit the spec and rerun (tests/test_blocks.py fails when the two differ).
current_design counter4_mix
create_clock -name core_clock -period 10.0000 [get_ports clk]
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay 2.0000 -clock core_clock $non_clk_inputs
set_output_delay 2.0000 -clock core_clock [all_outputs]
set_input_transition 0.1000 [all_inputs]
set_load 0.0050 [all_outputs]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_transition 1.5000 [current_design]
set_max_capacitance 0.2000 [current_design]
set_max_fanout 10 [current_design]
