current_design wake

set clk_period 20.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]

# pd is asynchronous. It gates the clock and clears the flops directly, and
# the two-flop synchroniser takes care of its release.
set_false_path -from [get_ports pd]

set_input_delay  $io_delay -clock clk [get_ports cmp]
set_output_delay $io_delay -clock clk [get_ports {dout ready}]
