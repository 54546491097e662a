"""Harmonic distortion and step settling of the sampler testbench's held samples."""
import cmath
import math
import os
import re
import sys

LSB = 2 * 0.8 / 1024
HARMONICS = range(2, 10)
LIMIT_V = 2.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PLAN = re.compile(rf"^held_plan\s+(\d+)\s+(\d+)\s*$")
SAMPLE = re.compile(rf"^held_sample\s+(\d+)\s+({NUMBER})\s+({NUMBER})\s*$")
TRACK = re.compile(rf"^track_end\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


class DataError(Exception):
    pass


def _volts(text, what):
    value = float(text)
    if not math.isfinite(value) or abs(value) > LIMIT_V:
        raise DataError(f"{what} reads {text} V, which no top plate can hold")
    return value


def read_log(path):
    """(conversions, cycles, {index: (first, last)}, held - source) from a run log."""
    try:
        with open(path, errors="replace") as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    plan, samples, track = None, {}, None
    for line in lines:
        line = line.strip()
        if line.startswith("held_plan"):
            match = PLAN.match(line)
            if not match or plan:
                raise DataError(f"garbled or repeated plan line: {line!r}")
            plan = int(match[1]), int(match[2])
        elif line.startswith("held_sample"):
            match = SAMPLE.match(line)
            if not match:
                raise DataError(f"garbled sample line: {line!r}")
            index = int(match[1])
            if index in samples:
                raise DataError(f"conversion {index} appears twice")
            samples[index] = (_volts(match[2], f"conversion {index}"), _volts(match[3], f"conversion {index}"))
        elif line.startswith("track_end"):
            match = TRACK.match(line)
            if not match or track is not None:
                raise DataError(f"garbled or repeated settling line: {line!r}")
            held, source, difference = (_volts(match[index], "the settling line") for index in (1, 2, 3))
            # The difference is echoed at full precision, the two levels to 6 digits only.
            if abs(held - source - difference) > 5e-6:
                raise DataError(f"settling line does not add up: {line!r}")
            track = difference

    if plan is None:
        raise DataError("no held_plan line")
    conversions, cycles = plan
    if conversions < 16 or not 0 < cycles < conversions / 2 or math.gcd(conversions, cycles) != 1:
        raise DataError(f"{cycles} cycles in {conversions} conversions is not a coherent plan")
    if sorted(samples) != list(range(conversions + 1)):
        raise DataError(f"expected conversions 0 to {conversions}, found {len(samples)}")
    if track is None:
        raise DataError("no track_end line")
    return conversions, cycles, samples, track


def fold(harmonic, cycles, conversions):
    """Bin of a harmonic after aliasing into 0 .. conversions/2."""
    position = harmonic * cycles % conversions
    return min(position, conversions - position)


def amplitude(values, position):
    """Peak amplitude of the tone in one bin of a real record."""
    size = len(values)
    total = sum(value * cmath.exp(-2j * math.pi * position * index / size) for index, value in enumerate(values))
    edge = position == 0 or 2 * position == size
    return abs(total) / size * (1 if edge else 2)


def thd_db(values, cycles):
    size = len(values)
    spectrum = [amplitude(values, position) for position in range(1, size // 2 + 1)]
    if max(range(len(spectrum)), key=spectrum.__getitem__) + 1 != cycles:
        raise DataError(f"the strongest tone is not in bin {cycles}, so the record is not the planned tone")
    positions = {fold(harmonic, cycles, size) for harmonic in HARMONICS}
    if positions & {0, cycles}:
        raise DataError("a harmonic folds onto DC or the fundamental")
    harmonic_power = sum(amplitude(values, position) ** 2 for position in positions)
    return 10 * math.log10(max(harmonic_power, 1e-30) / amplitude(values, cycles) ** 2)


def settle_error_lsb(difference):
    return abs(difference) / LSB


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        conversions, cycles, samples, track = read_log(path)
        first = [samples[index][0] for index in range(1, conversions + 1)]
        last = [samples[index][1] for index in range(1, conversions + 1)]
        results = (thd_db(first, cycles), thd_db(last, cycles), settle_error_lsb(track))
    except DataError as error:
        print(f"sampler_thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {results[0]:.2f}")
    print(f"thd_late_db = {results[1]:.2f}")
    print(f"settle_error_lsb = {results[2]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
