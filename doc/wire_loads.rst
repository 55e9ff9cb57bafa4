.. ==========================================================================
.. wire_loads.rst : lane margins with doubled wire loads
.. ==========================================================================

==========================
Receive lane wire loads
==========================

1. Margins with doubled wire loads
==================================

No analog layout is drawn on ASAP7, so every local net of the IP carries an
estimated wire load of 0.15 fF (``{cw}``). The VGA is the block most
sensitive to parasitics, so it is run again with each of its own wire loads
at 0.30 fF, and returned to the lane. The lane is also run with every wire
load at 0.30 fF. The characterisation that gives the model its parameters
takes the same loads, so each lane runs on the VGA code and bench phase that
the model finds for the blocks as loaded.

The table below gives each margin with single and doubled wire loads. Every
figure comes from the schematic with estimated wire loads (ngspice on the
SPICE netlists, no layout is extracted), taken from the ``spec/values.csv``
of ``signoff run signoff/lane.toml`` in the closing CI run, kept as
``doc/values.csv``. Gain range, steps, bandwidth and group-delay variation
come from bench ``vga_ac`` for single wire loads and ``vga_ac_wire2`` for
the VGA's own doubled. The other quantities come from benches ``lane``,
``lane_vga2`` and ``lane_wire2``, at ss alone, where the doubled-wire lanes
run. The corner of each figure is given on its line. The change is the
doubled figure less the single-wire one, first with the VGA's wires doubled
and then with every wire doubled. A figure missing from the run reads "not
run", "n/a" marks a quantity that no bench measures with every wire
doubled, and "(unmet)" marks a figure outside the limit of its row.

.. wire-loads-begin
.. list-table::
   :header-rows: 1

   * - quantity
     - corner
     - single wire
     - VGA wires doubled
     - every wire doubled
     - change
   * - gain range, dB
     - tt
     - 17.42
     - 17.42
     - n/a
     - -0.001
   * - gain range, dB
     - ss
     - 16.33
     - 16.33
     - n/a
     - -0.002
   * - gain range, dB
     - ff
     - 17.53
     - 17.53
     - n/a
     - -0.001
   * - smallest step, dB
     - tt
     - 1.119
     - 1.118
     - n/a
     - -0.001
   * - smallest step, dB
     - ss
     - 1.026
     - 1.026
     - n/a
     - 0
   * - smallest step, dB
     - ff
     - 1.128
     - 1.128
     - n/a
     - 0
   * - largest step, dB
     - tt
     - 1.226
     - 1.225
     - n/a
     - -0.001
   * - largest step, dB
     - ss
     - 1.161
     - 1.161
     - n/a
     - 0
   * - largest step, dB
     - ff
     - 1.22
     - 1.22
     - n/a
     - 0
   * - bandwidth, GHz
     - ss
     - 5.517
     - 5.481
     - n/a
     - -0.036
   * - group-delay variation, ps
     - ss
     - 36.27 (unmet)
     - 44.94 (unmet)
     - n/a
     - +8.66
   * - eye at the best phase, mV
     - ss
     - 89.04
     - 88.93
     - 88.86
     - -0.11 / -0.18
   * - eye at the sampling instants, mV
     - ss
     - 88.75
     - 88.59
     - 88.75
     - -0.16 / 0
   * - early timing margin, ps
     - ss
     - 28.64
     - 28.53
     - 29.34
     - -0.11 / +0.7
   * - late timing margin, ps
     - ss
     - 33.11
     - 33.15
     - 32.38
     - +0.04 / -0.73
   * - symbol errors, symbols
     - ss
     - 0
     - 0
     - 0
     - 0 / 0
   * - symbols checked, symbols
     - ss
     - 128
     - 128
     - 128
     - 0 / 0
.. wire-loads-end
