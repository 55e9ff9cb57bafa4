# ============================================================================
# rx_logic.sdc : timing constraints of rx_logic (ps, fF)
# ============================================================================

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk_2g -period 500 [get_ports clk_2g_i]
set_clock_uncertainty -setup 10 [get_clocks clk_2g]

# clk_word is bit 1 of the clk_2g count. Right after synthesis the flow puts
# a buffer, clk_word_root (its name takes a suffix), in front of the
# registers' clock pins alone, and the generated clock sits on it. Until then
# it sits on the gate after the divider register that drives the clock
# pins, because one on the register's own output stops the tree builder.
set word_root [get_cells -quiet clk_word_root*]
if {[llength $word_root] > 1} {
  error "rx_logic.sdc: [llength $word_root] cells named clk_word_root*"
} elseif {[llength $word_root] == 1} {
  set word_pin [get_pins -of_objects $word_root -filter "direction==output"]
} else {
  set divider [get_cells {beat_phase_q\[1\]$_DFF_PN0_}]
  set divider_out [get_nets -of_objects [get_pins -of_objects $divider -filter "direction==output"]]
  set word_pin {}
  foreach gate [get_cells -of_objects [get_pins -of_objects $divider_out -filter "direction==input"]] {
    set gate_out [get_pins -of_objects $gate -filter "direction==output"]
    foreach load [get_pins -quiet -of_objects [get_nets -of_objects $gate_out] -filter "direction==input"] {
      if {[get_property $load is_register_clock]} {
        lappend word_pin $gate_out
        break
      }
    }
  }
  if {[llength $word_pin] != 1} {
    error "rx_logic.sdc: [llength $word_pin] gates after the divider drive clock pins, expected one"
  }
}
create_generated_clock -name clk_word -source [get_ports clk_2g_i] -divide_by 4 $word_pin

# The same clock at the clk_word_o pin, which the word clock's ports are
# timed against
create_generated_clock -name clk_word_out -source $word_pin -master_clock clk_word \
  -divide_by 1 [get_ports clk_word_o]

# clk_word is also data: the divider's next state and the beat decode read
# it. The clock is stopped at those pins, so that it does not spread through
# them and the tree builder does not take their nets for clock nets.
proc clock_data_pins {root} {
  set found {}
  set todo [list $root]
  while {[llength $todo] > 0} {
    set todo [lassign $todo pin]
    foreach load [get_pins -quiet -of_objects [get_nets -of_objects $pin] -filter "direction==input"] {
      set cell [get_cells -of_objects $load]
      set lib_cell [get_lib_cells -of_objects $cell]
      if {[get_property $load is_register_clock]} {
        continue
      }
      if {[get_property $lib_cell is_buffer] || [get_property $lib_cell is_inverter]} {
        lappend todo [get_pins -of_objects $cell -filter "direction==output"]
      } else {
        lappend found $load
      }
    }
  }
  return $found
}

set word_data_pins [clock_data_pins $word_pin]
if {[llength $word_data_pins] > 0} {
  set_sense -type clock -stop_propagation -clocks [get_clocks clk_word] $word_data_pins
}

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The word, its full-code count and word_valid cross from clk_2g on the edge
# that lowers clk_word, two clk_2g cycles from either rising edge of
# clk_word, so the crossing has 1 ns of setup and of hold. The clk_word tree
# starts after the divider and lags clk_2g by several hundred ps, which a
# one-cycle check would have to repair with hold buffers on every bit.
set_multicycle_path -setup -start 2 -from [get_clocks clk_2g] -to [get_clocks clk_word]
set_multicycle_path -hold -start 2 -from [get_clocks clk_2g] -to [get_clocks clk_word]

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]

# ----------------------------------------------------------------------------
# Slice inputs
# ----------------------------------------------------------------------------
# Latch outputs valid from 206.7 ps to 563.7 ps after the slice's own edge,
# which bounded the four-device comparators' lanes but not the coupled ones'
# at ss (doc/logic.rst, section 4, gives the runs).
set latch_valid_from  206.7
set latch_valid_until 563.7

# Slice k samples 125 ps x k after the rising edge of clk_2g. Slices 2 and 3
# are referred to the falling edge, so that every delay stays inside one
# cycle and slice 3 is paired with the falling edge that captures it.
foreach slice {0 1 2 3} {
  set offset [expr {125.0 * $slice}]
  set edge {}
  if {$slice >= 2} {
    set offset [expr {$offset - 250.0}]
    set edge -clock_fall
  }
  set pins [get_ports [format "slice_therm_i\[%d\]" [expr {7 * $slice}]]]
  for {set bit 1} {$bit < 7} {incr bit} {
    lappend pins [get_ports [format "slice_therm_i\[%d\]" [expr {7 * $slice + $bit}]]]
  }
  set_input_delay -clock clk_2g {*}$edge -max [expr {$offset + $latch_valid_from}] $pins
  set_input_delay -clock clk_2g {*}$edge -min [expr {$offset + $latch_valid_until - 500.0}] $pins
}

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_ni is released on a rising edge of clk_2g.
set_input_delay -clock clk_2g -max 100 [get_ports rst_ni]
set_input_delay -clock clk_2g -min 0 [get_ports rst_ni]

# clk_word stays low until two clk_2g cycles after the synchronised reset
# is released, so rst_ni is never removed near a clk_word edge. Recovery
# keeps its one-cycle bound.
set_false_path -hold -from [get_ports rst_ni] -to [get_clocks clk_word]

# ----------------------------------------------------------------------------
# Word clock ports
# ----------------------------------------------------------------------------
# Every clk_word port is timed against clk_word at the clk_word_o pin. The
# receiver takes the outputs on the next rising edge and needs them 700 ps
# ahead of it at these pins (its setup and the skew of its wiring) and 50 ps
# after the launching edge (its hold). The register master launches on
# clk_word and its inputs arrive 100 ps to 700 ps after the edge at our pin.
set word_outputs [get_ports {word_o* word_valid_o vga_therm_o* agc_done_o agc_fail_o prbs_lock_o reg_rdata_o*}]
set register_inputs [get_ports {reg_addr_i* reg_wdata_i* reg_we_i}]

# With both Liberty corners in one session, as in the flow's repair, a
# generated clock on a port takes the slow corner's latency at the fast one
# too. There the ports are timed against clk_word as it leaves clk_word_root,
# a little ahead of the pin. With one corner loaded they are timed at the pin.
set port_clock clk_word_out
if {[info exists ::corners_mixed] && $::corners_mixed} {
  set port_clock clk_word
}

set_output_delay -clock $port_clock -max 700 $word_outputs
set_output_delay -clock $port_clock -min -50 $word_outputs
set_input_delay -clock $port_clock -max 700 $register_inputs
set_input_delay -clock $port_clock -min 100 $register_inputs
