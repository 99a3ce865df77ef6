# suhold_block: clk clocks the flops; phi opens the latches from P/4 to P/2 of each cycle.
current_design suhold_block

set clk_period 5.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name phi -period $clk_period \
  -waveform [list [expr $clk_period * 0.25] [expr $clk_period * 0.5]] [get_ports phi]

set_input_delay  [expr $clk_period * $clk_io_pct] -clock clk [get_ports {rst_n din[*]}]
set_output_delay [expr $clk_period * $clk_io_pct] -clock clk [get_ports {dout[*]}]
