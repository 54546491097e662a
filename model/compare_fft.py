#!/usr/bin/env python3
"""Codes of the transistor fft run beside the model's codes for the same sampled inputs."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kirs_model as model  # noqa: E402

CYCLES = 31
NUMBER = model.NUMBER


def read_run(text, count=64):
    """Sampling instant, tone value, tone slope and code of each conversion of the fft deck."""
    rows = {}
    for line in text.splitlines():
        if line.startswith("fft_sample "):
            words = line.split()
            if len(words) != 6 or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
                raise model.ModelError(f"fft: can't read '{line.strip()}'")
            number, when, level, slope, code = (float(word) for word in words[1:])
            if number in rows:
                raise model.ModelError(f"fft: conversion {int(number)} printed twice")
            if code != int(code) or not 0 <= code < 2**model.BITS:
                raise model.ModelError(f"fft: code {code:g} of conversion {int(number)} is no code")
            rows[int(number)] = (when, level, slope, int(code))
    if sorted(rows) != list(range(1, count + 1)):
        raise model.ModelError(f"fft: {len(rows)} of {count} conversions")
    return [rows[number] for number in range(1, count + 1)]


def compare(transistor, modelled):
    """Differences code by code, and what is left of them once a straight line through the two sets of codes
    takes out a difference of gain and offset."""
    transistor, modelled = np.asarray(transistor, float), np.asarray(modelled, float)
    difference = modelled - transistor
    middle = 2 ** (model.BITS - 1)
    slope, intercept = np.polyfit(modelled - middle, transistor - middle, 1)
    residual = transistor - middle - (slope * (modelled - middle) + intercept)
    return {"largest": int(np.max(np.abs(difference))), "beyond_one": int(np.sum(np.abs(difference) > 1)),
            "mean": float(np.mean(difference)), "gain_ratio": float(slope),
            "residual": float(np.max(np.abs(residual)))}


def sndr(codes):
    return model.sndr_db(np.asarray(codes, float), CYCLES)


def report(rows, modelled, source, parameters):
    transistor = [row[3] for row in rows]
    found = compare(transistor, modelled)
    lines = [
        "# Model against transistors, code by code",
        "",
        f"The fft testbench (bench/fft.sp) converts 64 samples of a tone with {CYCLES} cycles in them, at -1 dBFS of "
        "0.8 V, through the whole converter on transistors at the typical corner: kirs_adc with the extracted "
        "comparator core and kirs_sar in d_cosim. The same tone values and slopes at the instants where the switches "
        "opened were then converted by model/kirs_model.py with its noise off, on the block results of a model run "
        "at the same corner. `make fft` makes this page.",
        "",
        f"Transistor run: {source}. Model parameters: {parameters}.",
        "",
        f"Largest difference {found['largest']} codes, {found['beyond_one']} codes more than one apart, mean difference "
        f"{found['mean']:+.2f} codes (model less transistor). A straight line through the two sets of codes gives the "
        f"transistors a gain {100 * (found['gain_ratio'] - 1):+.2f} % from the model's, and leaves at most "
        f"{found['residual']:.2f} codes. SNDR over the 64 codes: transistors {sndr(transistor):.1f} dB, "
        f"model {sndr(modelled):.1f} dB. With 64 conversions the two SNDR figures scatter by about 1 dB, so the codes "
        "are compared one by one, and a code more than one away points to a mechanism that the model lacks.",
        "",
        "| Conversion | Input (mV) | Slope (V/us) | Transistors | Model | Difference |",
        "|---|---|---|---|---|---|",
    ]
    for number, ((_, level, slope, code), other) in enumerate(zip(rows, modelled), 1):
        lines.append(f"| {number} | {1e3 * level:.2f} | {1e-6 * slope:.2f} | {code} | {other} | {other - code:+d} |")
    return "\n".join(lines) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_log")
    parser.add_argument("parameters")
    parser.add_argument("page")
    arguments = parser.parse_args(argv)
    try:
        rows = read_run(Path(arguments.run_log).read_text())
        values = json.loads(Path(arguments.parameters).read_text())
        level = np.array([row[1] for row in rows])
        slope = np.array([row[2] for row in rows])
        modelled = model.Converter(values, noise=False).convert(level, slope).tolist()
        text, found = report(rows, modelled, arguments.run_log, arguments.parameters)
    except (model.ModelError, OSError, KeyError, ValueError) as error:
        print(f"compare_fft: {error}", file=sys.stderr)
        return 1
    Path(arguments.page).write_text(text)
    print(f"largest_difference = {found['largest']}")
    print(f"codes_beyond_one = {found['beyond_one']}")
    print(f"gain_ratio = {found['gain_ratio']:.5f}")
    print(f"residual_codes = {found['residual']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
