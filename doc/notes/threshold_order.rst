.. ============================================================================
.. threshold_order.rst : order check of the AGC thresholds
.. ============================================================================

Order of the AGC thresholds
===========================

1. Failure
----------

TH_LOW_HOLD written above TH_HIGH made the held code climb from 9 to 15 at a
fixed input, because every count then lay either below TH_LOW_HOLD or above
TH_HIGH, and hold stepped on both.

2. Cause
--------

The register block took any value in any threshold, while the hold rules
need TH_LOW below TH_LOW_HOLD below TH_HIGH.

3. Fix
------

A write to TH_LOW, TH_LOW_HOLD or TH_HIGH that would break that order is
refused, so the register keeps its old value, and STATUS bit 15 is set until
CTRL bit 4 is written or the block is reset. The logic bench's ``registers``
case writes both test patterns into every one of the three fields in an
order that keeps them ordered, then each way of breaking the order, and
checks the refusal and the flag.
