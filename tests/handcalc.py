"""Closed forms that the measurement tests hold the figures to."""

import math


def ramp_into_rc(time, length, tau):
    """Output share of an RC low-pass whose input ramps from 0 to 1 over `length` from time 0."""
    if time <= 0:
        return 0.0
    if time <= length:
        return (time - tau * (1 - math.exp(-time / tau))) / length
    at_end = (length - tau * (1 - math.exp(-length / tau))) / length
    return 1 - (1 - at_end) * math.exp(-(time - length) / tau)


def time_to(response, share, latest):
    """First time at which a rising response reaches `share`, bisected between 0 and `latest`."""
    low, high = 0.0, latest
    for _ in range(200):
        middle = (low + high) / 2
        if response(middle) < share:
            low = middle
        else:
            high = middle
    return (low + high) / 2
