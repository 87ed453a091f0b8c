# ----------------------------------------------------------------------------
# sk_averager.sdc -- clock, port budgets and derates
# ----------------------------------------------------------------------------

current_design sk_averager

set clk_period 1000

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Tree arrival
# ----------------------------------------------------------------------------
# Processor ports count from the registers' mean clock arrival. Every
# register is a rising-edge flop behind a clock inverter, which at_mean_arrival
# refuses as a reference pin, so the mean is added to the delays instead. One
# number must serve both corners in the flow's session, so each delay takes
# the corner that makes it tighter, and hold is repaired for the spread
# between the corners too. Both means are 0 before the tree is built.

source /opt/signoff/sdc.tcl

proc tree_arrival {pick} {
    set times [lmap scene [get_scenes] { mean_clock_arrival clk $scene }]
    return [tcl::mathfunc::$pick {*}$times]
}

set late  [tree_arrival max]
set early [tree_arrival min]

# ----------------------------------------------------------------------------
# Processor ports
# ----------------------------------------------------------------------------
# The processor launches and captures on the falling edge, as the registers
# here do, through a tree taken to match this one. Its logic is given a fifth
# of the period on either side, and its minimum delays are 0. The release of
# rst_n is timed the same way, for recovery and removal.

set processor_inputs  [get_ports {rst_n start enroll mask_in[*]}]
set processor_outputs [get_ports {key[*] mask[*] busy done}]
set budget [expr {0.2 * $clk_period}]

set_input_delay  -clock clk -clock_fall -max [expr {$budget + $late}] $processor_inputs
set_input_delay  -clock clk -clock_fall -min $early                   $processor_inputs
set_output_delay -clock clk -clock_fall -max [expr {$budget - $early}] $processor_outputs
set_output_delay -clock clk -clock_fall -min [expr {-$late}]          $processor_outputs

# ----------------------------------------------------------------------------
# Macro ports
# ----------------------------------------------------------------------------
# The macro is clocked from the clk pin, not through this tree, so its ports
# count from the ideal edge. The addressed cell decides in the high phase and
# BIT is valid at most 250 ns after the rising edge at slow, then held until
# the next one. ADDR and PD leave on the falling edge and must settle before
# the rising edge, with a fifth of the period left for the macro's level
# shifters and clock gates.

set macro_inputs  [get_ports bit_in]
set macro_outputs [get_ports {addr[*] pd}]

set_input_delay  -clock clk -max 250 $macro_inputs
set_input_delay  -clock clk -min 0   $macro_inputs
set_output_delay -clock clk -max $budget $macro_outputs
set_output_delay -clock clk -min 0       $macro_outputs
