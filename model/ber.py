"""Bit error rate search on the receiver model."""

import math

TARGET_BER = 1e-3
DECIDING_ERRORS = 20


class SearchError(Exception):
    pass


def bits_for(target=TARGET_BER, errors=DECIDING_ERRORS):
    """Bits after which fewer than `errors` errors put the rate below the target."""
    return int(math.ceil(errors / target))


def above_target(bits, errors, target=TARGET_BER):
    """A run that stops at DECIDING_ERRORS errors within bits_for() bits lies above the target rate."""
    if bits <= 0 or errors < 0 or errors > bits:
        raise SearchError(f"a run gave {errors} errors in {bits} bits")
    if errors >= DECIDING_ERRORS:
        return True
    if bits < bits_for(target):
        raise SearchError(f"a run stopped after {bits} bits with {errors} errors, short of {bits_for(target)} bits")
    return False


def search(run, low, high, steps, target=TARGET_BER):
    """Peak amplitude where the rate crosses the target, by bisection in log amplitude.

    run(amplitude) gives (bits, errors) for a run that stops at DECIDING_ERRORS errors or bits_for() bits.
    Returns the geometric middle of the last bracket and the runs made, as (amplitude, bits, errors).
    The ends are not run, so a search whose every step fell on one side has not bracketed the crossing."""
    if not 0 < low < high or steps < 1:
        raise SearchError(f"no bracket from {low} to {high} in {steps} steps")
    runs = []
    moved_low = moved_high = False
    for _ in range(steps):
        middle = math.sqrt(low * high)
        bits, errors = run(middle)
        runs.append((middle, bits, errors))
        if above_target(bits, errors, target):
            low, moved_low = middle, True
        else:
            high, moved_high = middle, True
    if not moved_low:
        raise SearchError(f"the error rate is below {target:g} at every amplitude tried, down to {high:g} mV")
    if not moved_high:
        raise SearchError(f"the error rate is above {target:g} at every amplitude tried, up to {low:g} mV")
    return math.sqrt(low * high), runs
