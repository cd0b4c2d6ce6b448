"""Offset trim transfer, calibration search and tracking."""

import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from .ngspice import SimulationError

GAIN = 2.0
BITS = 6
RESET_CODE = 32
FULL_SCALE = 2**BITS - 1
POINT_CODES = (0, 1, 2, 4, 8, 16, 32)
POINT_LINE = re.compile(r"^(\w+?)_code_(\d+)\s*=\s*(\S+)\s*$")
AT_CORNER = "offset"
AT_27C = "offset_27c"
SEARCH_TEMP = 27.0

# Tracking windows
TRACK_UNITS = 1.5
SETTLE_WINDOWS = 2 * (FULL_SCALE + 1)
CARRY_CODE = 31
CARRY_WINDOWS = 8
CARRY_FROM_WINDOW = 3
CARRY_RESIDUALS = np.linspace(-1.5, 1.5, 61)


@dataclass
class Transfer:
    """Differential output offset in volts, code_zero + weights @ bits(code)."""

    code_zero: float
    weights: np.ndarray

    @classmethod
    def from_points(cls, offsets):
        """The transfer from the output offsets at code 0 and at each single-bit code."""
        missing = [code for code in POINT_CODES if code not in offsets]
        if missing:
            raise ValueError(f"no output offset at code {', '.join(map(str, missing))}")
        values = np.array([offsets[code] for code in POINT_CODES], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ValueError("an output offset is not a finite number")
        return cls(values[0], values[1:] - values[0])

    def output(self, code):
        return self.code_zero + float(np.dot(self.weights, bits(code)))


@dataclass
class Calibration:
    code: int
    saturated: bool
    offset_mv: float
    untrimmed_mv: float


@dataclass
class Tracking:
    code: int
    windows: int
    settled: bool


def bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


def input_mv(output_volts):
    """Magnitude of an output offset, referred to the driver input, in mV."""
    return abs(output_volts) / GAIN * 1e3


def clamp(code):
    return min(max(code, 0), FULL_SCALE)


def unit_rounding(transfer):
    """Output shift of one DAC unit Iu into trimn."""
    # The unit is taken as drawn, because the operating points run with the rounding element
    # dumped and never see it. Bit 0 moves Iu from trimn to trimp, a change of 2 Iu, so one unit
    # into trimn shifts the output by half of bit 0's weight against the bits.
    return -transfer.weights[0] / 2


def search(transfer):
    """Final code of the logic's successive approximation, MSB first."""
    rounding = unit_rounding(transfer)

    # Keep each trial bit while comp is high, as cal_sar does
    code = 0
    for k in reversed(range(BITS)):
        trial = code | (1 << k)
        if transfer.output(trial) + rounding > 0:
            code = trial
    return code


def calibrate(transfer):
    """Final code, rail flag and offsets at the driver input after and before the search."""
    code = search(transfer)
    return Calibration(code=code,
                       saturated=code in (0, FULL_SCALE),
                       offset_mv=input_mv(transfer.output(code)),
                       untrimmed_mv=input_mv(transfer.output(RESET_CODE)))


def request(transfer, code, units=TRACK_UNITS):
    """Move that one tracking window asks for at code: 1 up, -1 down or 0."""
    rounding = units * unit_rounding(transfer)

    # two decisions, the rounding current in trimn and then in trimp
    first = transfer.output(code) + rounding > 0
    second = transfer.output(code) - rounding > 0
    if first and second:
        return 1
    if not first and not second:
        return -1
    return 0


def filtered(asked, kept):
    """Move made by a window's request against the kept one, and the request kept after it."""
    if asked and asked == kept:
        return asked, 0
    return 0, asked


def track(transfer, code, windows, units=TRACK_UNITS):
    """Codes after each of a number of tracking windows from a start code."""
    codes = []
    kept = 0
    for _ in range(windows):
        move, kept = filtered(request(transfer, code, units), kept)
        code = clamp(code + move)
        codes.append(code)
    return codes


def settle(transfer, code, limit=SETTLE_WINDOWS, units=TRACK_UNITS):
    """Track from a start code until a window asks for no move that the code can make."""
    # The transfer holds still between windows, so a code that one window leaves
    # where it is stays there in every later window.
    kept = 0
    for count in range(1, limit + 1):
        asked = request(transfer, code, units)
        if clamp(code + asked) == code:
            return Tracking(code=code, windows=count, settled=True)
        move, kept = filtered(asked, kept)
        code = clamp(code + move)
    return Tracking(code=code, windows=limit, settled=False)


def carry_count(transfer, start, residual, units=TRACK_UNITS):
    """Code changes in windows 3 to 8 from a start code that leaves residual steps."""
    step = -transfer.weights[0]
    shifted = Transfer(transfer.code_zero + residual * step - transfer.output(start), transfer.weights)
    codes = [start] + track(shifted, start, CARRY_WINDOWS, units)
    return sum(codes[k] != codes[k - 1] for k in range(CARRY_FROM_WINDOW, CARRY_WINDOWS + 1))


def carry_changes(transfer, units=TRACK_UNITS, residuals=CARRY_RESIDUALS):
    """Most code changes in windows 3 to 8 from either side of the major carry."""
    # The residual is swept at the start code itself. Swept at code 31 alone, a start at 32
    # with more than 0.75 steps below zero at 31 needs two moves down, and the second one
    # would count as a change although the code never comes back.
    return max(carry_count(transfer, start, residual, units)
               for start in (CARRY_CODE, CARRY_CODE + 1)
               for residual in residuals)


def read_points(path, names=(AT_CORNER,)):
    """Output offsets by code for each name of the lines 'NAME_code_N = VALUE' that the deck prints."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")

    offsets = {name: {} for name in names}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = POINT_LINE.match(line)
        if not found or found.group(1) not in offsets:
            raise SimulationError(f"{path}:{number}: unreadable line '{line.strip()}'")
        points = offsets[found.group(1)]
        code = int(found.group(2))
        try:
            value = float(found.group(3))
        except ValueError:
            raise SimulationError(f"{path}:{number}: '{found.group(3)}' is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: offset at code {code} is {value}")
        if code in points:
            raise SimulationError(f"{path}:{number}: code {code} given twice")
        if code not in POINT_CODES:
            raise SimulationError(f"{path}:{number}: code {code} is not code 0 or a single-bit code")
        points[code] = value

    for name, points in offsets.items():
        missing = [code for code in POINT_CODES if code not in points]
        if missing:
            raise SimulationError(f"{path}: no {name}_code line for code {', '.join(map(str, missing))}")
    return offsets
