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
    """Offset in ps: the net charge per cycle into the filter over the pump current.

    Its size reads above that of the edge offset at which the charge is zero.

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


# ngspice 45 prints this when gmin and source stepping have both failed and it
# takes the end of a short transient as the operating point. .ic is not held
# there, so a run that prints it starts away from its initial conditions.
TRANSIENT_OP = "Transient op started"


def transient_op_used(lines):
    """The first line of ngspice output that reports a transient operating point, or None."""
    for line in lines:
        if TRANSIENT_OP in line:
            return line.strip()
    return None


def start_error(time, value, expected, tolerance):
    """Difference of a waveform's first sample from the value it must start at."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 1:
        raise ValueError("time and value must be one-dimensional, of equal length and not empty")
    if time[0] != 0:
        raise ValueError(f"the waveform starts at {time[0]:.4g} s, not at 0")
    error = float(value[0] - expected)
    if not abs(error) <= tolerance:
        raise ValueError(f"starts at {value[0]:.6f} V against {expected:.6f} V, "
                         f"{error * 1e3:+.3f} mV off, beyond {tolerance * 1e3:g} mV")
    return error


@dataclass
class Trim:
    code: int
    bracket: tuple
    charges: dict
    out_of_reach: bool = False

    @property
    def simulations(self):
        return len(self.charges)

    @property
    def residual(self):
        """Net charge per cycle left at the chosen code."""
        return self.charges[self.code]


def search(simulate, lowest=LOWEST_CODE, highest=HIGHEST_CODE):
    """Trim code with the least net charge per cycle.

    simulate(code) returns the net charge per cycle into the filter, which
    must fall as the code (the DN current) rises. Both end codes are run
    first. When their charges have the same sign the zero lies beyond the
    range, and the die is out of reach at the nearer end code, whose charge
    is the residual. Otherwise the zero is interpolated between the ends,
    the two codes around it are run, and the search steps one code at a
    time until they bracket the sign change. The one with the smaller
    charge wins. A charge that rises with the code fails the search.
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

    def falls(low, high):
        if not charge(low) > charge(high):
            raise ValueError(f"the charge does not fall from code {low} to code {high} "
                             f"({charge(low):.4g} to {charge(high):.4g} C), so the trim acts the wrong way")

    # end codes
    falls(lowest, highest)
    if charge(lowest) < 0:
        return Trim(code=lowest, bracket=(lowest, lowest), charges=dict(charges), out_of_reach=True)
    if charge(highest) > 0:
        return Trim(code=highest, bracket=(highest, highest), charges=dict(charges), out_of_reach=True)

    # codes around the interpolated zero
    zero = lowest + (highest - lowest) * charge(lowest) / (charge(lowest) - charge(highest))
    first = min(max(int(np.floor(zero)), lowest), highest - 1)
    # The end charges keep this walk inside the range, and it never turns back.
    while True:
        falls(first, first + 1)
        if charge(first + 1) > 0:
            first += 1
        elif charge(first) < 0:
            first -= 1
        else:
            break

    bracket = (first, first + 1)
    best = min(bracket, key=lambda code: abs(charge(code)))
    return Trim(code=best, bracket=bracket, charges=dict(charges))
