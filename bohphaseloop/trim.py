"""Pump offset from charge, and the trim code search."""

from dataclasses import dataclass

import numpy as np

from .edges import DataError, read_wrdata

LOWEST_CODE = 0
HIGHEST_CODE = 15


def _window_integral(time, value, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2))


def charge_per_cycle(time, current, start, period, cycles):
    """Net charge per reference cycle in coulombs, over whole cycles from start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and current must be one-dimensional, of equal length and at least two samples")
    if not period > 0:
        raise ValueError(f"period must be positive, not {period}")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, not {cycles}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is not inside the waveform "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return _window_integral(time, current, start, min(stop, time[-1])) / cycles


def offset_ps(charge, icp):
    """Static phase offset in ps from the net charge per cycle into the filter.

    Extra charge into the filter must be cancelled by a longer DN pulse, so the
    feedback edge leads. The offset is positive when fb must lag ref.
    """
    if not icp > 0:
        raise ValueError(f"pump current must be positive, not {icp}")
    return -charge / icp * 1e12


def time_above(time, value, level, start, stop):
    """Time in seconds within start to stop during which value is above level, crossings interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and value must be one-dimensional, of equal length and at least two samples")
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise ValueError(f"the window {start:.4g} to {stop:.4g} s is not inside the waveform "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    margin = np.interp(grid, time, value - level)
    total = 0.0
    for left, right, low, high in zip(grid[:-1], grid[1:], margin[:-1], margin[1:]):
        if low > 0 and high > 0:
            total += right - left
        elif low > 0 or high > 0:
            above = max(low, high)
            total += (right - left) * above / (above - min(low, high))
    return total


def time_below(time, value, level, start, stop):
    """Time in seconds within start to stop during which value is below level."""
    return time_above(time, -np.asarray(value, dtype=float), -level, start, stop)


def overlap(time, up, dn, level, start, stop):
    """Time in seconds within start to stop during which up and dn are both above level."""
    return time_above(time, np.minimum(np.asarray(up, dtype=float), np.asarray(dn, dtype=float)),
                      level, start, stop)


def cycle_charge(path, column, start, period, cycles):
    """Net charge per cycle from the named current column of a wrdata file."""
    data = read_wrdata(path, ["time", column])
    try:
        return charge_per_cycle(data["time"], data[column], start, period, cycles)
    except ValueError as problem:
        raise DataError(f"{path}: {problem}") from None


@dataclass
class Trim:
    code: int
    bracket: tuple
    charges: dict

    @property
    def simulations(self):
        return len(self.charges)


def search(simulate, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    """Trim code with the least net charge per cycle.

    simulate(code) returns the net charge per cycle into the filter, which
    falls as the code (the DN current) rises. A binary search finds the
    first code whose charge is zero or negative, then the two codes around
    that sign change are compared and the smaller charge wins. When the zero
    lies beyond an end of the range, the end code and its neighbour are
    compared.
    """
    if highest <= lowest:
        raise ValueError("the code range needs at least two codes")
    charges = {}

    def charge(code):
        if code not in charges:
            value = float(simulate(code))
            if not np.isfinite(value):
                raise ValueError(f"simulation of code {code} gave {value}")
            charges[code] = value
        return charges[code]

    low, high = lowest, highest + 1
    while low < high:
        middle = (low + high) // 2
        if charge(middle) <= 0:
            high = middle
        else:
            low = middle + 1

    first = min(max(low - 1, lowest), highest - 1)
    bracket = (first, first + 1)
    best = min(bracket, key=lambda code: abs(charge(code)))
    return Trim(code=best, bracket=bracket, charges=dict(charges))
