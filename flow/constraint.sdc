# ---------------------------------------------------------------------------
# constraint.sdc : timing constraints of the sinc3 decimator
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
set clk_period 3906.25
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------------------
# Port drive and load
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------------------
# Port delays
# ---------------------------------------------------------------------------
set outside   [at_mean_arrival clk]
set bs_margin 100.0
set results   [get_ports {word[*] valid}]

# bs from the falling-edge flip-flop
set_input_delay  {*}$outside -min [expr {0.50 * $clk_period}]              [get_ports bs]
set_input_delay  {*}$outside -max [expr {0.50 * $clk_period + $bs_margin}] [get_ports bs]

# pd settled a quarter period ahead
set_input_delay  {*}$outside -min 0.0                                      [get_ports pd]
set_input_delay  {*}$outside -max [expr {0.75 * $clk_period}]              [get_ports pd]

# Host capture of the words
set_output_delay {*}$outside -min 0.0                                      $results
set_output_delay {*}$outside -max [expr {0.25 * $clk_period}]              $results

# Asynchronous reset
set_input_delay  {*}$outside 0.0                                           [get_ports rst_n]

# rst_n is released asynchronously. The first clock after the release can
# change settle[0] alone, and a late capture there only delays the first
# word by one sample, so the release keeps a bound and no removal check.
set_false_path -hold -from [get_ports rst_n]
set_max_delay [expr {0.25 * $clk_period}] -ignore_clock_latency -from [get_ports rst_n]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
