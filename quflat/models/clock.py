"""Clock times of quflat at 12.5 MHz, in ns. Every bench reads them from here."""

PERIOD = 80.0
QUARTER = 20.0
PHASES = 4

# discharge pulse inside the idle quarter of each phase
DIS_RISE = 62.0
DIS_FALL = 77.0
DIS_EDGE = 1.0

# SABL clocks
CLK_RISE = 0.0
CLK_FALL = 40.0
SCLK_RISE = 35.0


def power_clock(phase):
    """Start and end of phase k's rise and fall in one period; it is high between them."""
    start = phase * QUARTER
    return {"rise": (start, start + QUARTER), "fall": (start + 2 * QUARTER, start + 3 * QUARTER)}


def discharge(phase):
    start = phase * QUARTER
    return (start + DIS_RISE, start + DIS_FALL)


def pwl(points, levels):
    """A PWL source text: one period of (time in ns, share) points from 0 ns, repeated once for each
    level, and closed at the end of the last period."""
    if not points or not levels:
        raise ValueError("a PWL source needs points and at least one period")
    pairs = []
    last = None
    for period, level in enumerate(levels):
        for time, share in points:
            moment = period * PERIOD + time
            if last is not None and moment <= last or time >= PERIOD:
                raise ValueError(f"PWL times must rise and stay within each period, got {moment} after {last}")
            last = moment
            pairs.append(f"{moment:.4f}n {share * level:.4f}")
    pairs.append(f"{len(levels) * PERIOD:.4f}n {points[0][1] * levels[-1]:.4f}")
    return "PWL(" + " ".join(pairs) + ")"


def power_clock_points(phase):
    """One period of phase k's trapezoid, wrapped to 0..80 ns."""
    corners = power_clock(phase)
    shape = [(corners["rise"][0], 0.0), (corners["rise"][1], 1.0), (corners["fall"][0], 1.0),
             (corners["fall"][1], 0.0)]
    return wrap(shape)


def discharge_points(phase, edge=DIS_EDGE):
    rise, fall = discharge(phase)
    shape = [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
    return wrap(shape)


def wrap(shape):
    """Folds a shape into one period, from a point at 0 ns."""
    folded = sorted((t % PERIOD, v) for t, v in shape)
    extended = [(t - PERIOD, v) for t, v in folded] + folded

    def level(time):
        time %= PERIOD
        for (t0, v0), (t1, v1) in zip(extended, extended[1:]):
            if t0 <= time <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        raise ValueError(f"time {time} outside the shape")

    times = sorted({t % PERIOD for t, _ in shape} | {0.0})
    return [(t, level(t)) for t in times]
