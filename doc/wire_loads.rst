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
     - 17.4
     - 17.4
     - n/a
     - -0.001
   * - gain range, dB
     - ss
     - 16.23
     - 16.23
     - n/a
     - 0
   * - gain range, dB
     - ff
     - 17.47
     - 17.47
     - n/a
     - -0.001
   * - smallest step, dB
     - tt
     - 1.132
     - 1.132
     - n/a
     - 0
   * - smallest step, dB
     - ss
     - 1.039
     - 1.039
     - n/a
     - 0
   * - smallest step, dB
     - ff
     - 1.14
     - 1.14
     - n/a
     - 0
   * - largest step, dB
     - tt
     - 1.204
     - 1.204
     - n/a
     - 0
   * - largest step, dB
     - ss
     - 1.138
     - 1.138
     - n/a
     - 0
   * - largest step, dB
     - ff
     - 1.193
     - 1.193
     - n/a
     - 0
   * - bandwidth, GHz
     - ss
     - 5.247
     - 5.333
     - n/a
     - +0.086
   * - group-delay variation, ps
     - ss
     - 7.866
     - 10.68 (unmet)
     - n/a
     - +2.81
   * - eye at the best phase, mV
     - ss
     - 83.78
     - 83.64
     - 83.13
     - -0.14 / -0.65
   * - eye at the sampling instants, mV
     - ss
     - 82.08
     - 83.16
     - 81.01
     - +1.08 / -1.07
   * - early timing margin, ps
     - ss
     - 27.01
     - 26.49
     - 27.43
     - -0.52 / +0.42
   * - late timing margin, ps
     - ss
     - 32.17
     - 32.54
     - 31.3
     - +0.37 / -0.87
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
