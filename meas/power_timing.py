#!/usr/bin/env python3
"""Time the power bench's interface lines against the clock, and count the lines that switch during the release."""

import os
import re
import sys
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

ARRAY_BITS = range(9, 0, -1)
LINES = ["comp_en"] + [f"ctl_{side}{half}{k}" for side in "pn" for half in "ab" for k in ARRAY_BITS]
# the same lines behind kirs_adc's isolation cells, where the arrays' drivers see them
ISOLATED = ["xadc.sample_buf", "xadc.comp_en_buf"] + [f"xadc.{side}{half}{k}_buf" for side in "pn" for half in "ab"
                                                     for k in ARRAY_BITS]
TIMES = ["release_at_ns", "wake_ns", "first_sample_ns", "converted_ns"]


class BadRun(Exception):
    pass


def read_raw(path):
    """Vectors of an ngspice binary raw file of a transient, by name: v(x) becomes x, in lower case."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadRun(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", "replace")
    counts = {key: re.search(rf"(?m)^No\. {key}:\s*(\d+)\s*$", header) for key in ("Variables", "Points")}
    if not all(counts.values()) or not re.search(r"(?m)^Flags:\s*real\s*$", header):
        raise BadRun(f"{path} has no real vectors with their counts")
    variables, points = (int(counts[key][1]) for key in ("Variables", "Points"))
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[-1])
    if len(names) != variables:
        raise BadRun(f"{path} lists {len(names)} vectors, not {variables}")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise BadRun(f"{path} holds {len(body)} bytes of values, not {8 * variables * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    vectors = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name.lower())
        vectors[match[1] if match else name.lower()] = table[:, index]
    if "time" not in vectors or np.any(np.diff(vectors["time"]) <= 0):
        raise BadRun(f"{path} has no rising time vector")
    return vectors


def crossings(time, values, level):
    """Times at which values cross level, either way, interpolated between points."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def clock_edges(time, clock, level):
    """Rising and falling crossings of the clock."""
    moments = crossings(time, clock, level)
    rising = clock[np.searchsorted(time, moments)] > level
    return moments[rising], moments[~rising]


def read_times(text):
    """The moments of the run that the deck prints, in seconds."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in TIMES:
            if not re.fullmatch(NUMBER, match[2]):
                raise BadRun(f"unreadable value: {line.strip()}")
            found[match[1]] = float(match[2]) * 1e-9
    missing = [name for name in TIMES if name not in found]
    if missing:
        raise BadRun(f"the log gives no {', '.join(missing)}")
    return found


def line_delays(vectors, start, stop, level):
    """Largest delay from a falling clock edge to a crossing of a line, and from a rising one, within start to stop.

    Each crossing is timed from the last clock edge before it. The lines change on falling edges, except for the
    clear into the sampling state on the rising edge of cycle 0.
    """
    time = vectors["time"]
    rising, falling = clock_edges(time, vectors["clk"], level)
    worst = {"falling": 0.0, "rising": 0.0}
    count = 0
    for name in LINES:
        for moment in crossings(time, vectors[name], level):
            if not start <= moment < stop:
                continue
            last = {"falling": falling[falling < moment], "rising": rising[rising < moment]}
            if not any(len(edges) for edges in last.values()):
                raise BadRun(f"{name} crosses at {moment * 1e9:.3f} ns, before any clock edge")
            edge = max(last, key=lambda kind: last[kind][-1] if len(last[kind]) else -np.inf)
            worst[edge] = max(worst[edge], moment - last[edge][-1])
            count += 1
    if not count:
        raise BadRun("no line crosses while converting")
    return worst["falling"], worst["rising"], count


def release_glitches(vectors, start, stop, level):
    """Crossings of the isolated lines from the release of pd to the first sampling phase."""
    time = vectors["time"]
    return sum(int(np.count_nonzero((moments >= start) & (moments < stop)))
               for moments in (crossings(time, vectors[name], level) for name in ISOLATED))


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        times = read_times((folder / "run.log").read_text())
        vectors = read_raw(folder / "power_lines.raw")
        missing = [name for name in ["supply_d", "clk", *LINES, *ISOLATED] if name not in vectors]
        if missing:
            raise BadRun(f"power_lines.raw lacks {', '.join(missing[:3])}")
        level = vectors["supply_d"][-1] / 2
        falling, rising, count = line_delays(vectors, times["first_sample_ns"], times["converted_ns"], level)
        glitches = release_glitches(vectors, times["release_at_ns"], times["first_sample_ns"], level)
    except (OSError, BadRun) as error:
        print(f"power_timing: {error}", file=sys.stderr)
        return 1
    print(f"* {count} line crossings timed while converting")
    print(f"ctl_delay_ns = {falling * 1e9:.4f}")
    print(f"clear_delay_ns = {rising * 1e9:.4f}")
    print(f"release_glitches = {glitches}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
