# ============================================================================
# post_synth.tcl : give the word clock's registers a root of their own
# ============================================================================

# The gate after the divider also drives the divider's own logic and the
# beat decode, and clk_word on that gate would spread into them as a clock:
# the flow then treats their nets as clock nets and never buffers them. The
# registers' clock pins therefore move behind a buffer, clk_word_root, which
# the SDC takes as the clock's source. It must stay, so it is not touched.
set word_gate_pin [get_property [get_clocks clk_word] sources]
set word_net [get_nets -of_objects $word_gate_pin]
set clock_pins {}
foreach pin [get_pins -of_objects $word_net -filter "direction==input"] {
  if {[get_property $pin is_register_clock]} {
    lappend clock_pins $pin
  }
}
puts "Moving [llength $clock_pins] clk_word clock pins behind clk_word_root"
insert_buffer -buffer_cell BUFx4_ASAP7_75t_R -net $word_net -load_pins $clock_pins \
  -buffer_name clk_word_root -net_name clk_word_tree
set word_root [get_cells clk_word_root*]
set_dont_touch $word_root

# The clk_word_o port moves onto the same net, so that the forwarded clock
# comes off the registers' tree.
set block [ord::get_db_block]
set word_tree [[[$block findInst [get_full_name $word_root]] getFirstOutput] getNet]
set port [$block findBTerm clk_word_o]
$port disconnect
$port connect $word_tree

read_sdc $::env(RX_SDC_FILE)
