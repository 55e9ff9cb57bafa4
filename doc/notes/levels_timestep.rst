.. ============================================================================
.. levels_timestep.rst : levels bench transient stopped by its time step
.. ============================================================================

Level-spacing bench time step
=============================

1. Failure
----------

The first form of the ``levels`` bench ran the four codes in one ngspice deck,
setting the code with ``alter`` and rerunning the transient with a 1 ps first
step and steps of at most 10 ps. It measured at the slow corner, but at the
typical and fast corners the transient stopped near 0.1 ns with "timestep too
small" on the source's 150 fF node or inside the channel ladder
(``signoff sim signoff/lane.toml levels --corner tt`` and ``--corner ff``).
Nothing switches at that instant, since the source idles until 1 ns.

2. Cause
--------

Not found. The failure moved with the first step, the largest step, the
integration method and the order of the lines before the transient, and
passed or failed in no pattern that pointed at one element.

3. Fix
------

Each code runs in a fresh deck with a 0.5 ps first step and steps of at most
5 ps. That form ran the first 3 ns of every code at every corner in
standalone ngspice runs, and then the whole bench at tt, ss and ff. A run
that still stops fails the bench, because the log check rejects it.
