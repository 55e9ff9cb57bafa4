# ============================================================================
# pre_cts.tcl : put the clk_word_o port buffer on the word clock tree
# ============================================================================

# The port buffer joins the registers behind clk_word_root, so that the
# forwarded clock comes off the same tree as the registers' clock.
set block [ord::get_db_block]
set word_root [$block findInst [get_full_name [get_cells clk_word_root*]]]
set word_tree [[$word_root getFirstOutput] getNet]
set port_buffer [[[$block findBTerm clk_word_o] getNet] getFirstOutput]
set port_buffer_input [[$port_buffer getInst] getFirstInput]
puts "Moving [[$port_buffer getInst] getName] onto [$word_tree getName]"
$port_buffer_input disconnect
$port_buffer_input connect $word_tree

# The tree builder skips a net that holds a buffer inserted for timing
$word_root setSourceType NETLIST
[$port_buffer getInst] setSourceType NETLIST

# Left to itself, the tree builder starts from the gate before clk_word_root
set ::env(CTS_ARGS) "$::env(CTS_ARGS) -clk_nets {clk_2g_i [$word_tree getName]}"
