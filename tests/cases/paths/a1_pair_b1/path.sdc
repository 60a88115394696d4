# obtrace path constraints (obtrace specification, §8.2), from limits.toml [sdc]; written by
# obtrace.sta. A virtual clock with zero input and output delay times the combinational path.
# No timing derate is set.
set_units -time ns -capacitance pF
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [get_ports {in}]
set_output_delay 0.0 -clock vclk [get_ports {out}]
set_input_transition 0.08 [all_inputs]
set_load 0.005 [get_ports {out}]
