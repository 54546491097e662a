"""Writes the measurement-script test cases in this folder: python3 tests/cases/make_cases.py"""
import math
from pathlib import Path

HERE = Path(__file__).parent
LSB = 0.8 / 512


def convert_ideal():
    levels = [2.5 * LSB, 0.6236, -0.5 * LSB, -0.5689, 0.5 * LSB, 0.1345, -1.5 * LSB, -0.2655,
              1.5 * LSB, 0.4517, -2.5 * LSB, -0.5373, 4.5 * LSB, -4.5 * LSB, 2.5 * LSB]
    lines = ["* ideal 10-bit converter, codes = floor(v / LSB) + 512, written by make_cases.py"]
    for number, level in enumerate(levels, 1):
        lines += [f"level{number} = {level:.9e}", f"code{number} = {math.floor(level / LSB) + 512}"]
    return lines


def tone(index, harmonic, level_db, size=32, cycles=15, amplitude=0.713):
    phase = 2 * math.pi * cycles * index / size + 0.3
    return amplitude * math.sin(phase) + amplitude * 10 ** (level_db / 20) * math.sin(harmonic * phase + 0.7)


def sampler(title, samples=32, garble=None, placeholder=None, settling="-0.0005"):
    lines = [f"* sampler_thd case: {title}, written by make_cases.py", "some ngspice output that the script skips",
             "held_plan 32 15", "held_sample 0 0.7125 0.7124"]
    for number in range(1, samples + 1):
        first, last = tone(number - 1, 3, -40.0), tone(number - 1, 5, -50.0)
        text = f"held_sample {number} {first:.6f} {last:.6f}"
        if number == garble:
            text = f"held_sample {number} 0.2x41 0.2041"
        if number == placeholder:
            text = f"held_sample {number} 1000 1000"
        lines.append(text)
    if samples == 32:
        lines += ["track_held          =  7.125000e-01", f"track_end 0.7125 0.713 {settling}", "vsub_bounce_mv = 2.0e+01"]
    return lines


CASES = {
    "convert_ideal.log": convert_ideal(),
    "sampler_hd3_40db.log": sampler("tone of 15 cycles in 32 conversions, third harmonic at -40 dBc before the first "
                                    "decision and fifth harmonic at -50 dBc before the last, step held 0.5 mV below its source"),
    "sampler_garbled.log": sampler("one sample value is garbled", garble=6),
    "sampler_failed_read.log": sampler("a read failed and kept the deck's 1e3 V placeholder", placeholder=8),
    "sampler_bad_settling.log": sampler("the settling difference disagrees with its two levels", settling="0.0005"),
    "sampler_truncated.log": sampler("the run stopped after 15 conversions", samples=15),
}

if __name__ == "__main__":
    for name, lines in CASES.items():
        (HERE / name).write_text("\n".join(lines) + "\n")
