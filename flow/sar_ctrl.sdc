# Controller constraints

# Clock
set clk_period 833.333
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator clock
# cmp_clk is made in logic as convert_q & ~clk and leaves through an output
# port, so a combinational generated clock on that port carries its latency.
# The kit's gating cell would need the RTL to instantiate it. Like clk,
# cmp_clk carries a clock and takes no port delay.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# Propagate clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Find the comparator clock's gate behind any output buffers
proc comparator_clock_gate {} {
  set net [get_nets cmp_clk]
  while {1} {
    set driver [get_pins -of_objects $net -filter "direction == output"]
    set inputs [get_pins -of_objects [get_cells -of_objects $driver] -filter "direction == input"]
    if {[llength $inputs] != 1} {
      break
    }
    set net [get_nets -of_objects $inputs]
  }
  if {[llength $inputs] != 2} {
    error "cmp_clk does not come from a two-input gate"
  }
  foreach pin $inputs {
    set starts {}
    foreach start [get_fanin -to $pin -startpoints_only -flat] {
      lappend starts [get_full_name $start]
    }
    if {"clk" in $starts} {
      set clock_pin $pin
    } else {
      set enable_pin $pin
    }
  }
  return [list $clock_pin $enable_pin]
}

# Check the comparator clock's gate
# OpenSTA infers gating checks only where the gated clock reaches a register,
# and this one leaves the block, so the checks are written as data checks.
# The enable must move after clk rises at the gate and settle before clk falls.
# The multicycles put both checks on the cycle that launches the enable.
# OpenSTA warns (STA-1551) that the enable pin is no valid endpoint while it
# reads them, yet applies both, as the data check paths show.
lassign [comparator_clock_gate] gate_clock_pin gate_enable_pin
set_data_check -rise_from $gate_clock_pin -to $gate_enable_pin -hold 0.1
set_data_check -fall_from $gate_clock_pin -to $gate_enable_pin -setup 1.0
set_multicycle_path -setup 1 -to $gate_enable_pin
set_multicycle_path -hold -1 -to $gate_enable_pin

# Drivers
# The sg13g2_buf_1 is the macro's own buffer on the SR latch output.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd rate[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports cmp]

# Loads of one sg13g2_buf_2 input (2.5 fF) and about 7.5 fF of wiring
set_load 0.010 [all_outputs]

# Comparator decision
# cmp follows the rising cmp_clk within the specification's 20 ns decision
# time, plus under 5 ns through the SR latch and its buffer. It never moves
# before cmp_clk rises, because the SR latch holds through the reset.
set_input_delay -clock cmp_clk -max 25.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 0.0 [get_ports cmp]

# Asynchronous set and reset
# rst_n and pd are timed as if launched by the rising clk, so that their
# recovery and removal checks at the synchroniser and the registers are made.
# pd also reaches vcm_pd through one gate, which fits in the controls' 40 ns.
set_input_delay -clock clk -max 10.0 [get_ports {rst_n pd}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n pd}]

# Rate
# RATE is asynchronous and reaches only the first stage of its synchroniser,
# so it takes no clocked setup or hold check. The controls' 40 ns bound keeps
# the skew between its bits far below a cycle, so a mix of old and new bits
# never lasts the two samples that must agree before a new rate is taken.
set_max_delay 40.0 -from [get_ports rate[*]]
set_false_path -hold -from [get_ports rate[*]]

# Analog controls
# Every control must switch within 40 ns of its clock edge, a tenth of the
# half cycle in which the switches and the array settle. The analog core
# holds no control in a register, so no hold time is asked of them.
set controls [get_ports {top_en top_en_b drv_en drv_en_b drv_p[*] drv_n[*] vcm_pd vcm_pd_b}]
set_output_delay -clock clk -max [expr {$clk_period - 40.0}] $controls
set_output_delay -clock clk -min 0.0 $controls

# Bottom switches
# bp_en is launched by the falling edge after the sampling instant and by
# rising edges at cycle 0 and in power-down, so the 40 ns bound is put on
# the paths themselves. An output delay counts from one edge only and gave
# the rising-edge launches 457 ns.
set bottom_switches [get_ports {bp_en bp_en_b}]
set_max_delay 40.0 -to $bottom_switches
set_min_delay 0.0 -to $bottom_switches

# Result
# The chip's logic takes DOUT and VALID at the next rising edge, and half the
# period is left to its routing. Its registers' hold time is its own.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {dout[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] valid}]

# On-chip variation
# OpenSTA takes one of -early and -late a command.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
