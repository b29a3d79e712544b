#-------------------------------------------------------------------------------
# constraint.sdc   sar_ctrl timing at 16 MHz
#-------------------------------------------------------------------------------

current_design sar_ctrl

source /opt/signoff/sdc.tcl

# The platform reads the synthesis target from this line.
set clk_period 62.5

set chip_inputs    [get_ports {rst_n range_sel}]
set rising_analog  [get_ports {sample_n dac_p[*] dac_n[*] drv_off bias_en boost}]
set falling_analog [get_ports {trk_hi trk_lo cm_lo dum_n}]
set chip_outputs   [get_ports {data[*] drdy}]

#-------------------------------------------------------------------------------
# Clocks
#-------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# cmp_clk is ~clk gated by cmp_en. Its rising edge, at the falling edge of clk,
# starts the comparator decision that returns on cmp.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert \
    [get_ports cmp_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter, and duty cycle on half-cycle paths
# CLK may run at 45 to 55 % duty, which takes 3.125 ns from every transfer
# between the two edges of clk, the comparator's included.
set_clock_uncertainty -setup 0.1  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_uncertainty -setup 3.225 -rise_from clk     -fall_to clk
set_clock_uncertainty -setup 3.225 -fall_from clk     -rise_to clk
set_clock_uncertainty -setup 3.225 -rise_from cmp_clk -rise_to clk

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#-------------------------------------------------------------------------------
# Drivers and loads
#-------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd range_sel}]

# The comparator's SR latch is a minimum 1.2 V gate, about a buf_1.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]

# Analog outputs drive a 200 um route into phase_drive, bbm or the comparator.
set_load 0.020 [concat $rising_analog $falling_analog [get_ports cmp_clk]]
set_load 0.010 $chip_outputs

#-------------------------------------------------------------------------------
# Inputs
#-------------------------------------------------------------------------------

set outside [at_mean_arrival clk]

# chip logic launches on the rising edge of CLK
set_input_delay {*}$outside -max 12.5 $chip_inputs
set_input_delay {*}$outside -min 0.0  $chip_inputs

# comparator decision and SR latch, 15 ns at 0.25 LSB
set_input_delay -clock cmp_clk -reference_pin [get_ports cmp_clk] -max 15.0 [get_ports cmp]
set_input_delay -clock cmp_clk -reference_pin [get_ports cmp_clk] -min 0.5  [get_ports cmp]

# PD is asynchronous and has its own two-stage synchroniser, so only its
# route to the first stage is bounded.
set_input_delay {*}$outside 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

#-------------------------------------------------------------------------------
# Outputs
#-------------------------------------------------------------------------------

# Clock to output and boundary buffer get 1 ns of the CLK-high phase, the rest
# goes to bbm, ls_hv and DAC settling.
set_output_delay {*}$outside -max [expr {$clk_period - 1.0}] $rising_analog
set_output_delay {*}$outside -min 0.0                         $rising_analog
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - 1.0}] $falling_analog
set_output_delay {*}$outside -clock_fall -min 0.0                         $falling_analog

# DATA and DRDY are read by chip logic on the next rising edge of CLK.
set_output_delay {*}$outside -max 12.5 $chip_outputs
set_output_delay {*}$outside -min 0.0  $chip_outputs
