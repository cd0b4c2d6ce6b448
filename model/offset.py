"""Offset trim transfer and calibration search."""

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
POINT_LINE = re.compile(r"^offset_code_(\d+)\s*=\s*(\S+)\s*$")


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


def bits(code):
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


def input_mv(output_volts):
    """Magnitude of an output offset, referred to the driver input, in mV."""
    return abs(output_volts) / GAIN * 1e3


def search(transfer):
    """Final code of the logic's successive approximation, MSB first."""
    # The rounding unit is taken as one DAC unit Iu into trimn, as drawn, because the operating
    # points run with cal low and never see it. Bit 0 moves Iu from trimn to trimp, a change of
    # 2 Iu, so every comparison is shifted by half of bit 0's weight against the bits.
    rounding = -transfer.weights[0] / 2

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


def read_points(path):
    """Output offsets by code from the lines 'offset_code_N = VALUE' that the deck prints."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")

    offsets = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        found = POINT_LINE.match(line)
        if not found:
            raise SimulationError(f"{path}:{number}: unreadable line '{line.strip()}'")
        code = int(found.group(1))
        try:
            value = float(found.group(2))
        except ValueError:
            raise SimulationError(f"{path}:{number}: '{found.group(2)}' is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: offset at code {code} is {value}")
        if code in offsets:
            raise SimulationError(f"{path}:{number}: code {code} given twice")
        if code not in POINT_CODES:
            raise SimulationError(f"{path}:{number}: code {code} is not code 0 or a single-bit code")
        offsets[code] = value

    missing = [code for code in POINT_CODES if code not in offsets]
    if missing:
        raise SimulationError(f"{path}: no output offset at code {', '.join(map(str, missing))}")
    return offsets
