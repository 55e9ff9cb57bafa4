.. ============================================================================
.. lane_operating_point.rst : the lane deck's operating point and Newton
.. ============================================================================

Lane operating point
====================

1. Finding
----------

The lane's transistor deck does not find its operating point by plain Newton
at any corner. Its operating point alone was run at tt, ff and ss at code 12
(the deck of ``lane.build_deck`` on the corner's own header and the seven
cells, with the transient replaced by ``op``, schematic, worktree run of
commit cd986f2). Each run logged "Starting dynamic gmin stepping" after the
default 100 Newton iterations, and gmin stepping then converged. The whole
operating point took 1.5 s of wall time at tt, 2.2 s at ff and 0.8 s at ss,
against about ten minutes for the lane's transient.

2. Cause
--------

With the clocks low at time zero every comparator is in reset, so each of
the 28 SR latches has both inputs inactive and no preferred state, and each
comparator's tail nodes float on leakage. Gmin stepping leaves every latch
at its metastable point, with both outputs at 0.352 V at tt, 0.365 V at ff
and 0.343 V at ss.

Seeded with every node of that solution, Newton converged at all three
corners in 0.3 s with no fallback, and at ss it reached the same point within
22 uV on every node (the largest difference on a floating comparator tail).
Seeded with the latches in a set state and the CTLE's and VGA's internal
node voltages at tt scaled with the supply, it converged at tt at codes 3, 8, 12 and 15
but fell back to gmin stepping at ss and ff, where the bias nodes sit 10 to
35 mV from the scaled values. Subsets of the solved nodes (the ADC alone,
the VGA alone, the front end without the ADC) fell back at tt as well.

3. Outcome
----------

The deck is unchanged. A seed that converges at every corner needs each
corner's own front-end and comparator tail voltages to within a few
millivolts, and it would save about 1 to 2 s of a lane run of several
hundred CPU seconds. A seed that sets the latches instead of leaving them
metastable would also start the transient from another state, which would
need its own proof run.
