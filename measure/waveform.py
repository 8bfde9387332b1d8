"""Sampling and level crossings of a simulated waveform, linear between time points."""

from measure.wrdata import MeasureError


def value_at(time, values, when):
    if not time or when < time[0] or when > time[-1]:
        raise MeasureError(f"{when * 1e9:.3f} ns lies outside the simulated time")
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            if span <= 0:
                return values[index]
            share = (when - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(time, values, level, rising, start=None):
    found = []
    for index in range(1, len(time)):
        if start is not None and time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def supply(table):
    """Mean of the bench's v(vdd) column."""
    volts = sum(table["v(vdd)"]) / len(table["v(vdd)"])
    if volts <= 0:
        raise MeasureError(f"supply reads {volts:.3f} V")
    return volts
