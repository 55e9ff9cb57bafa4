# ============================================================================
# pre_cts.tcl : ready the word clock tree for the tree builder
# ============================================================================

set block [ord::get_db_block]
set word_root [$block findInst [get_full_name [get_cells clk_word_root*]]]
set word_tree [[$word_root getFirstOutput] getNet]

# The tree builder skips a net that holds a buffer inserted for timing, such
# as clk_word_root and the port buffer that placement put on clk_word_o.
$word_root setSourceType NETLIST
set port_net [[$block findBTerm clk_word_o] getNet]
if {$port_net != $word_tree} {
  set port_buffer [[$port_net getFirstOutput] getInst]
  if {[[$port_buffer getFirstInput] getNet] != $word_tree} {
    error "pre_cts.tcl: clk_word_o is driven by [$port_buffer getName], off the word clock tree"
  }
  $port_buffer setSourceType NETLIST
}

# Left to itself, the tree builder starts from the gate before clk_word_root
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {clk_2g_i [$word_tree getName]}"
