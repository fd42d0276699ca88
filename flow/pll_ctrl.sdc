# pll_ctrl: the reference clock, the divided oscillator's domain, and the crossing between them

# 31.25 MHz reference; fb reaches 80 MHz in the highest band at the fast corner, so its domain is timed at 100 MHz
create_clock -name clk_ref -period 32.0 -waveform {0 16.0} [get_ports clk_ref]
create_clock -name fb -period 10.0 [get_ports fb]

# the fb count crosses to clk_ref as a Gray code through two flip-flops: each bit reaches the first
# stage within one fb period, so a sample is never more than one count old, and hold across the
# unrelated clocks means nothing
# (synthesis renames some of the Gray counter's registers, so the paths are taken from the fb clock,
# whose only registers that reach clk_ref are that counter's)
set gray_to [get_cells {monitor.gray_meta*}]
set_max_delay 10.0 -from [get_clocks fb] -to $gray_to -ignore_clock_latency
set_false_path -hold -from [get_clocks fb] -to $gray_to
set_false_path -from [get_clocks clk_ref] -to [get_clocks fb]

# gray_meta samples on the falling edge of clk_ref, so its path to gray_sync and the recovery of its
# reset are timed over half a period; no exception may cover them

# low and high come from the rail monitor's comparators and change at any time: each is bounded into
# the first flip-flop of its synchroniser, which then has the rest of the period to resolve
set rail_to [get_cells {low_meta* high_meta*}]
set_input_delay 0 -clock clk_ref [get_ports {low high}]
set_max_delay 10.0 -from [get_ports {low high}] -to $rail_to -ignore_clock_latency
set_false_path -hold -from [get_ports {low high}] -to $rail_to

# the register port and the control outputs are timed against clk_ref with a fifth of its period
# outside the block; rst_n asserts asynchronously and is released through a synchroniser in each domain
set_input_delay 6.4 -clock clk_ref [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay 6.4 -clock clk_ref [get_ports {bias_en preset cp_en band* lock lol reg_rdata*}]
set_input_delay 0 -clock clk_ref [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# 5% on every cell and net delay, late paths slower and early ones faster
set_timing_derate -early 0.95
set_timing_derate -late 1.05
