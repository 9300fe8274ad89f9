"""Phase margin and closed-loop poles of the charge-pump loop from block figures."""

import math

import numpy as np

DIVIDE = 51
REFERENCE_S = 200e-9


def locked_point(vco, target_hz):
    """vctrl and Kvco (Hz/V) where the VCO table first reaches target_hz, by linear interpolation.

    vco is a list of (vctrl, f) pairs in ascending vctrl.
    """
    for (v0, f0), (v1, f1) in zip(vco, vco[1:]):
        if f0 <= target_hz <= f1 and f1 > f0:
            return v0 + (target_hz - f0) * (v1 - v0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    raise ValueError(f"the VCO table never reaches {target_hz / 1e6:.1f} MHz")


def open_loop(s, icp, kvco, r, c1, c2, divide=DIVIDE):
    """Loop gain Icp Kvco Z(s) / (M s), with Kvco in Hz/V and Z the filter's impedance."""
    total = c1 + c2
    impedance = (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))
    return icp * kvco * impedance / (divide * s)


def crossover(icp, kvco, r, c1, c2, divide=DIVIDE):
    """Unity-gain angular frequency, by bisection on a log scale."""
    low, high = 1e3, 1e10
    if abs(open_loop(1j * low, icp, kvco, r, c1, c2, divide)) < 1:
        raise ValueError("loop gain below 1 at 1e3 rad/s")
    if abs(open_loop(1j * high, icp, kvco, r, c1, c2, divide)) > 1:
        raise ValueError("loop gain above 1 at 1e10 rad/s")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(1j * middle, icp, kvco, r, c1, c2, divide)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(icp, kvco, r, c1, c2, divide=DIVIDE, reference_s=REFERENCE_S):
    """Continuous-time margin, the margin with half a reference period of delay, both in degrees,
    and the crossover frequency in Hz."""
    omega = crossover(icp, kvco, r, c1, c2, divide)
    margin = 180 + math.degrees(np.angle(open_loop(1j * omega, icp, kvco, r, c1, c2, divide)))
    sampled = margin - math.degrees(omega * reference_s / 2)
    return margin, sampled, omega / (2 * math.pi)


def slowest_pole(icp, kvco, r, c1, c2, divide=DIVIDE):
    """Decay rate in 1/s of the slowest closed-loop pole.

    1 + L(s) = 0 is the cubic tau Ct s^3 + Ct s^2 + K R C1 s + K = 0, with
    Ct = C1 + C2, tau = R C1 C2 / Ct and K = Icp Kvco / M.
    """
    total = c1 + c2
    gain = icp * kvco / divide
    roots = np.roots([r * c1 * c2, total, gain * r * c1, gain])
    return float(min(-roots.real))
