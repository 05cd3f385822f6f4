#!/usr/bin/env python3
"""Linear model of the charge-pump loop: open-loop gain, bandwidth, phase
margin and closed-loop response from the measured block parameters."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields

import numpy as np


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float
    r_filter: float
    c1: float
    c2: float
    kvco: float
    divide: float = 32.0
    ref_period: float = 8e-9

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None or isinstance(value, bool):
                raise LoopError(f"{field.name} is missing")
            try:
                value = float(value)
            except (TypeError, ValueError) as error:
                raise LoopError(f"{field.name} is not a number: {value!r}") from error
            if not math.isfinite(value):
                raise LoopError(f"{field.name} is not finite")
            if value < 0 or (value == 0 and field.name != "ref_period"):
                raise LoopError(f"{field.name} must be positive, got {value}")
            object.__setattr__(self, field.name, value)

    @classmethod
    def from_mapping(cls, values):
        """From a mapping with icp (or icp_up and icp_dn), r_filter, c1, c2,
        kvco and optionally divide and ref_period."""
        values = dict(values)
        if "icp" not in values:
            if "icp_up" not in values or "icp_dn" not in values:
                raise LoopError("icp, or icp_up and icp_dn, is missing")
            values["icp"] = 0.5 * (float(values["icp_up"]) + float(values["icp_dn"]))
        names = [field.name for field in fields(cls)]
        required = ["icp", "r_filter", "c1", "c2", "kvco"]
        missing = [name for name in required if name not in values]
        if missing:
            raise LoopError(f"missing {', '.join(missing)}")
        return cls(**{name: values[name] for name in names if name in values})

    # filter
    @property
    def c_total(self):
        return self.c1 + self.c2

    @property
    def c_series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)

    @property
    def zero(self):
        """Filter zero, rad/s."""
        return 1.0 / (self.r_filter * self.c1)

    @property
    def pole(self):
        """Filter pole, rad/s."""
        return 1.0 / (self.r_filter * self.c_series)

    def impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2)."""
        return (1 + s / self.zero) / (s * self.c_total * (1 + s / self.pole))

    def open_loop(self, frequency):
        """G(s) = Icp Z(s) Kvco / (N s) e^(-s T/2) at s = j 2 pi f.

        The pump delivers Icp / (2 pi) per radian of error, the VCO's phase is
        2 pi Kvco / s per volt, and the PFD's sampling is the half-period delay
        e^(-s T/2) with T the reference period."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return (self.icp * self.impedance(s) * self.kvco / (self.divide * s)
                * np.exp(-s * self.ref_period / 2))

    def open_loop_phase_deg(self, frequency):
        """Phase of G as the sum of its terms, with no wrapping:
        -180 + atan(w/wz) - atan(w/wp) - w T/2."""
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        radians = (-np.pi + np.arctan(omega / self.zero) - np.arctan(omega / self.pole)
                   - omega * self.ref_period / 2)
        return np.degrees(radians)

    def unity_gain_frequency(self):
        """Open-loop unity-gain frequency, Hz, the loop bandwidth."""
        low, high = 1.0, 1e12
        if not (abs(self.open_loop(low)) > 1 > abs(self.open_loop(high))):
            raise LoopError("open-loop gain does not cross unity between 1 Hz and 1 THz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
            if high / low < 1 + 1e-12:
                break
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        return 180.0 + float(self.open_loop_phase_deg(self.unity_gain_frequency()))

    def closed_loop(self, frequency):
        """VCO phase over reference phase, N G / (1 + G)."""
        gain = self.open_loop(frequency)
        return self.divide * gain / (1 + gain)

    def closed_loop_bandwidth(self):
        """Highest frequency, Hz, at which |G / (1 + G)| is still 1/sqrt(2)."""
        grid = np.logspace(0, 12, 1201)
        level = np.abs(self.closed_loop(grid)) / self.divide
        above = np.nonzero(level >= 1 / math.sqrt(2))[0]
        if len(above) == 0 or above[-1] == len(grid) - 1:
            raise LoopError("closed-loop response has no -3 dB point below 1 THz")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.closed_loop(middle)) / self.divide >= 1 / math.sqrt(2):
                low = middle
            else:
                high = middle
            if high / low < 1 + 1e-12:
                break
        return math.sqrt(low * high)

    def phase_step(self, times):
        """REF-to-FB error after a unit phase step at t = 0, continuous time and
        without the sampling delay: the inverse Laplace transform of
        E(s) / s = 1 / (s (1 + G(s))) by the residues at the closed-loop poles."""
        times = np.asarray(times, dtype=float)
        if np.any(times < 0):
            raise LoopError("phase_step needs times from 0 on")
        gain = self.icp * self.kvco / (self.divide * self.c_total)
        tau_zero = 1 / self.zero
        tau_pole = 1 / self.pole
        numerator = np.array([tau_pole, 1.0, 0.0])
        denominator = np.array([tau_pole, 1.0, gain * tau_zero, gain])
        poles = np.roots(denominator)
        slope = np.polyder(denominator)
        error = np.zeros_like(times, dtype=complex)
        for pole in poles:
            residue = np.polyval(numerator, pole) / np.polyval(slope, pole)
            error += residue * np.exp(pole * times)
        return error.real

    def closed_loop_poles(self):
        """Closed-loop poles without the sampling delay, rad/s."""
        gain = self.icp * self.kvco / (self.divide * self.c_total)
        return np.roots([1 / self.pole, 1.0, gain / self.zero, gain])


def read_plusargs(path):
    values = {}
    try:
        handle = open(path)
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            match = re.fullmatch(r"\+(\w+)=(\S+)", line)
            if not match:
                raise LoopError(f"{path}:{number}: not a +NAME=value line")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise LoopError(f"{path}:{number}: {error}") from error
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plusargs", help="file of +NAME=value lines, as the loop model reads")
    parser.add_argument("--icp", type=float, help="pump current, A")
    parser.add_argument("--r-filter", type=float, help="ohm")
    parser.add_argument("--c1", type=float, help="F")
    parser.add_argument("--c2", type=float, help="F")
    parser.add_argument("--kvco", type=float, help="Hz/V")
    parser.add_argument("--divide", type=float, default=32.0)
    parser.add_argument("--ref-period", type=float, default=8e-9, help="s, 0 drops the sampling delay")
    arguments = parser.parse_args(argv)

    values = read_plusargs(arguments.plusargs) if arguments.plusargs else {}
    for name in ("icp", "r_filter", "c1", "c2", "kvco"):
        given = getattr(arguments, name)
        if given is not None:
            values[name] = given
    values["divide"] = arguments.divide
    values["ref_period"] = arguments.ref_period
    loop = Loop.from_mapping(values)

    print(f"icp_r_v = {loop.icp * loop.r_filter:.4f}")
    print(f"zero_mhz = {loop.zero / (2 * math.pi) / 1e6:.4f}")
    print(f"pole_mhz = {loop.pole / (2 * math.pi) / 1e6:.4f}")
    print(f"bandwidth_mhz = {loop.unity_gain_frequency() / 1e6:.4f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.3f}")
    print(f"closed_loop_3db_mhz = {loop.closed_loop_bandwidth() / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoopError as error:
        print(f"loop analysis failed: {error}", file=sys.stderr)
        sys.exit(1)
