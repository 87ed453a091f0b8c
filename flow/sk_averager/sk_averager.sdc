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
# Macro delays (ns)
# ----------------------------------------------------------------------------
# The late_cell row bounds the addressed cell's decision after its clock edge
# at slow. The path from the decision to the BIT pin takes the macro bench's
# longest ADDR to BIT at slow (3.73 ns over 29 address changes, extracted
# cells), which crosses the same multiplexer and output shifter; the delay
# from the CLK pin to the cell's own clock is not measured apart and is not
# added. The earliest change of BIT after a new address takes ADDR5 at fast
# on sk_gating alone (0.60 ns, design review R3-3), below the macro bench's
# least at fast (0.67 ns over 33 changes), so that hold is judged on the
# shorter of the two.

set macro_decision_max     450.00
set macro_decision_to_bit    3.73
set macro_addr_to_bit_min    0.60

# ----------------------------------------------------------------------------
# Macro ports
# ----------------------------------------------------------------------------
# The macro is clocked from the clk pin, not through this tree, so its ports
# count from the ideal edge. ADDR and PD leave on the falling edge and must
# settle before the rising edge, with a fifth of the period left for the
# macro's level shifters and clock gates.

set macro_outputs [get_ports {addr[*] pd}]

set_output_delay -clock clk -max $budget $macro_outputs
set_output_delay -clock clk -min 0       $macro_outputs

# BIT is captured on the falling edge at which ADDR moves, so both of its
# delays count from that edge. It is valid from the addressed cell's decision
# in the high phase before the edge, and it may change as soon as the new
# ADDR has left this tree and crossed the macro's multiplexer. ADDR is taken
# to leave at the tree's mean arrival at the faster corner, without the
# register's clock-to-output delay, which can only hold BIT longer.

set bit_valid  [expr {$clk_period / 2.0 + $macro_decision_max + $macro_decision_to_bit}]
set bit_change [expr {$early + $macro_addr_to_bit_min}]

set_input_delay -clock clk -clock_fall -max $bit_valid  [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min $bit_change [get_ports bit_in]
