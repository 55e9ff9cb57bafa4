.. ============================================================================
.. prbs_all_zero.rst : PRBS7 checker lock on an all-zero stream
.. ============================================================================

PRBS7 checker lock on an all-zero stream
========================================

1. Failure
----------

With every latch output low, ``rx_logic`` reported ``prbs_lock_o`` with no
errors, so a dead lane read as a locked one.

2. Cause
--------

The checker seeds itself by testing every received bit against the bits six
and seven before it. An all-zero stream passes that test, because zero is
the sum of two zeros, and the reference then starts from an all-zero state
that stays all zero.

3. Fix
------

PRBS7 never holds more than six zeros in a row, so the seeding check now
refuses a word whose 39 bits, with the seven before it, are all zero. Once
locked, an all-zero word always counts as a bad word, so a stream that goes
all zero drops lock after eight words. The logic bench's ``prbs_zero`` case
holds every latch low under the manual code, and on the logic bench run
behind this note (model) the checker stayed unlocked over 1024 words and,
once locked on PRBS data, dropped lock 10 words after the latches went low.
