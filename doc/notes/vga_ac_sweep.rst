.. ============================================================================
.. vga_ac_sweep.rst : vga_ac frequency sweep cut to the widest fit
.. ============================================================================

VGA ac sweep
============

1. Change
---------

``vga_ac`` swept every code from 10 MHz to 200 GHz at 40 points a decade.
Its widest use of the sweep is the fit of the degeneration zeros, which ends
at 40 GHz, and the bandwidths lie below 13 GHz. The sweep now ends at
42.25 GHz.

ngspice spaces a decade sweep evenly between its two ends, with the whole
number of steps that the decades give. A first cut that ended at 50 GHz
therefore moved every point by up to 5 %, and the slow-corner figures moved
with them (``gd_var_max_ps`` from 5.439 to 5.243 ps, ``bw_min_ghz`` from
5.350 to 5.347 GHz). The stop now sits on the grid of the 200 GHz sweep, at
step 145 of its 172, so every point up to it is the same as before.

2. Proof
--------

Both runs are ``signoff sim signoff/lane.toml vga_ac --corner ss`` on the
schematic, with the real CTLE driven from the ideal 0.45 V source as the
bench stood before the termination was added.

.. list-table::
   :header-rows: 1

   * - run
     - sweep
     - figures that differ
     - CPU s
   * - commit b80446f
     - 10 MHz to 200 GHz
     - reference
     - 17.3
   * - commit 015ce2a
     - 10 MHz to 42.25 GHz
     - none of 162
     - 16.4

Among the 162 identical figures are ``gain_range_db`` 16.125 dB,
``step_min_db`` 1.038 dB, ``step_max_db`` 1.126 dB, ``bw_min_ghz``
5.350 GHz, ``gd_var_max_ps`` 5.439 ps and ``zero_min_ghz`` 4.396 GHz. The
cut saves little CPU, because the operating points, not the ac points,
were the cost.
