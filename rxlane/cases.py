# ============================================================================
# cases.py : checks of the model's acquisition and hold runs
# ============================================================================

# The checker reports its word count in units of 256 words, and the
# testbench goes on counting through its closing register reads.
CHECKER_UNIT = 256
READ_WORDS   = 64


class CaseError(ValueError):
    pass


def figure(result, name):
    if name not in result:
        raise CaseError("the run printed no %s" % name)
    return result[name]


def lock_count_problem(result):
    """Why the checker's error count misses words that the testbench counted, or None.

    rx_prbs_chk clears its error and word counts whenever it locks, so its
    count covers the whole run only if the lock rose once and its word count
    agrees with the testbench's.
    """
    rises = figure(result, "prbs_lock_rises")
    counted = figure(result, "prbs_words")
    checker = figure(result, "prbs_checker_words")
    if rises != 1:
        return "PRBS lock rose %d times, so the checker counted errors since the last lock only" \
            % rises
    if not 0 <= counted - checker < CHECKER_UNIT + READ_WORDS:
        return "the checker counted %d words locked, the testbench %d" % (checker, counted)
    return None


def acquisition_problem(result, live_words):
    """Why an acquisition did not train cleanly and hold LIVE_WORDS words in
    the live state with PRBS locked, or None."""
    done = figure(result, "agc_done")
    fail = figure(result, "agc_fail")
    failures = figure(result, "failures")
    held = figure(result, "live_words")
    lock = figure(result, "prbs_lock")
    code = figure(result, "final_code")
    if done != 1 or fail != 0 or failures != 0:
        return "no clean acquisition (done %d, fail %d, failures %d, code %d)" \
            % (done, fail, failures, code)
    if held < live_words:
        return "held %d words in the live state, fewer than %d (code %d)" \
            % (held, live_words, code)
    if lock != 1:
        return "ends without PRBS lock (code %d)" % code
    return lock_count_problem(result)
