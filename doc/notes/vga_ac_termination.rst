.. ============================================================================
.. vga_ac_termination.rst : VGA benches biased through the termination
.. ============================================================================

VGA benches through the termination
===================================

1. Failure
----------

``vga_ac``, ``vga_ac_wire2`` and ``vga_ac_load2`` biased the CTLE from an
ideal 0.45 V source through 50 ohm legs, with no pad capacitance. The lane
and the characteriser's VGA deck take the CTLE's input common mode from
``rx_term``, whose divider follows vdd and gives 0.4275 V at ss and 0.4725 V
at ff. At ss the benches therefore ran the CTLE's tail about 22 mV higher
than the lane does, close to its 0.205 V knee, and the locked VGA rows at ss
were measured on a friendlier bias than the lane's.

2. Fix
------

The three benches now drive the CTLE as the characteriser does. A floating
source with 50 ohm legs feeds the pads, ``rx_term`` terminates them with its
150 fF pad capacitance and sets the common mode from its divider. The legs
stay fixed values, since they model the host. The gains are still taken from
the CTLE's output to the VGA's output, so the source's level does not enter
them. ``rx_term`` joins the three benches' cells in ``signoff/lane.toml``.

3. Figures
----------

Closing figures are those of the closing CI run (``doc/values.csv``), on
the ideal source. New figures are worktree runs of this change (commit
2030a6d), ``signoff sim signoff/lane.toml BENCH --corner C``, schematic.

.. list-table::
   :header-rows: 1

   * - row
     - corner
     - closing
     - through rx_term
   * - vga_gain_range
     - ss
     - 16.125 dB
     - 16.236 dB
   * - vga_step_min
     - ss
     - 1.038 dB
     - 1.039 dB
   * - vga_step_max
     - ss
     - 1.126 dB
     - 1.138 dB
   * - vga_bandwidth
     - ss
     - 5.350 GHz
     - 5.349 GHz
   * - vga_group_delay
     - ss
     - 5.439 ps
     - 5.453 ps
   * - vga_gain_range
     - ff
     - 17.556 dB
     - 17.467 dB
   * - vga_step_min
     - ff
     - 1.145 dB
     - 1.140 dB
   * - vga_step_max
     - ff
     - 1.201 dB
     - 1.193 dB
   * - vga2_gain_range
     - ss
     - 16.124 dB
     - 16.235 dB
   * - vga2_step_max
     - ss
     - 1.126 dB
     - 1.138 dB
   * - vga2_bandwidth
     - ss
     - 5.32 GHz
     - 5.320 GHz
   * - vga2_group_delay
     - ss
     - 9.038 ps
     - 9.733 ps
   * - vga2_gain_range
     - ff
     - 17.556 dB
     - 17.466 dB
   * - vga_bandwidth_load2
     - ss
     - 4.714 GHz
     - 4.713 GHz
   * - vga_group_delay_load2
     - ss
     - 11.083 ps
     - 11.138 ps

At tt the divider gives 0.45 V, and every figure of ``vga_ac`` equals that
of the same bench on the ideal source but one, the zero of code 15 in the
reset state (490.143 to 490.152 GHz, far above the fit band). Every locked
VGA row stays met. At ss the lower input common mode moves the VGA's source
node from 0.2340 V to 0.2362 V, code 0 loses 0.149 dB and code 15 loses
0.038 dB (reset state), so the range widens by 0.11 dB. At ff the higher
common mode narrows it by 0.09 dB. The doubled-wire group delay at ss,
already above its 8 ps stretch limit, rises by 0.7 ps in the evaluating
state.
