#!/usr/bin/env python3
"""Judge the three codes of the power bench against the gain range of the convert judge."""

import math
import os
import sys
from pathlib import Path

from convert_codes import GAIN_RANGE, LSB, BadLog, read_log

LEVELS = 3


def band(level):
    """Lowest and highest right code: the ideal code at either end of the gain range, one code either side.

    The bench runs without mismatch, so no offset allowance is added.
    """
    ends = [math.floor(gain * level / LSB) + 512 for gain in GAIN_RANGE]
    return min(ends) - 1, max(ends) + 1


def wrong_codes(levels, codes):
    wrong = 0
    for level, code in zip(levels, codes):
        low, high = band(level)
        wrong += not low <= code <= high
    return wrong


def data_faults():
    """Every stuck-at fault of the ten data lines and every swap of two of them, each as a map of codes."""
    faults = {}
    for line in range(10):
        for value in (0, 1):
            faults[f"data{line} stuck at {value}"] = lambda code, line=line, value=value: code & ~(1 << line) | value << line
    for low in range(10):
        for high in range(low + 1, 10):
            def swap(code, low=low, high=high):
                kept = code & ~(1 << low | 1 << high)
                return kept | (code >> high & 1) << low | (code >> low & 1) << high
            faults[f"data{low} and data{high} swapped"] = swap
    return faults


def passing_faults(levels, codes):
    """The data-line faults that leave every code of a right run within its band."""
    return [name for name, fault in data_faults().items() if not wrong_codes(levels, [fault(code) for code in codes])]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels, codes = read_log((folder / "run.log").read_text(), LEVELS)
    except (OSError, BadLog) as error:
        print(f"power_codes: {error}", file=sys.stderr)
        return 1
    for n, (level, code) in enumerate(zip(levels, codes), 1):
        low, high = band(level)
        print(f"* conversion {n}: {level:.6f} V, code {code}, right from {low} to {high}")
    print(f"wrong_codes = {wrong_codes(levels, codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
