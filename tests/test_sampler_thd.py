import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "meas"))

import sampler_thd  # noqa: E402

SCRIPT = ROOT / "meas" / "sampler_thd.py"


def tone(harmonic=None, level_db=None, size=32, cycles=15, amplitude=0.713):
    values = []
    for index in range(size):
        phase = 2 * math.pi * cycles * index / size + 0.3
        value = amplitude * math.sin(phase)
        if harmonic:
            value += amplitude * 10 ** (level_db / 20) * math.sin(harmonic * phase + 0.7)
        values.append(value)
    return values


def run(case):
    return subprocess.run([sys.executable, str(SCRIPT), str(case)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# known answers

def test_third_harmonic_at_minus_40():
    assert sampler_thd.thd_db(tone(3, -40.0), 15) == pytest.approx(-40.0, abs=0.5)


def test_doubled_harmonic_reads_6_db_higher():
    assert sampler_thd.thd_db(tone(3, -40.0 + 20 * math.log10(2)), 15) == pytest.approx(-33.98, abs=0.05)


def test_pure_tone_has_no_distortion():
    assert sampler_thd.thd_db(tone(), 15) < -200


def test_case_file_both_reads():
    result = run(CASES / "sampler_hd3_40db.log")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["thd_db"] == pytest.approx(-40.0, abs=0.5)
    assert found["thd_late_db"] == pytest.approx(-50.0, abs=0.5)
    assert found["settle_error_lsb"] == pytest.approx(0.5e-3 / 1.5625e-3, abs=0.01)


# folding

@pytest.mark.parametrize("harmonic, position", [(2, 2), (3, 13), (4, 4), (5, 11), (6, 6), (7, 9), (8, 8), (9, 7)])
def test_fold_of_each_harmonic(harmonic, position):
    assert sampler_thd.fold(harmonic, 15, 32) == position


def test_aliased_seventh_is_counted():
    assert sampler_thd.thd_db(tone(7, -50.0), 15) == pytest.approx(-50.0, abs=0.5)


def test_spur_outside_harmonic_bins_is_not_counted():
    values = [value + 0.0713 * math.cos(2 * math.pi * 3 * index / 32) for index, value in enumerate(tone())]
    assert sampler_thd.thd_db(values, 15) < -200


def test_tone_in_wrong_bin_is_refused():
    with pytest.raises(sampler_thd.DataError):
        sampler_thd.thd_db(tone(cycles=13), 15)


# settling error has no sign

def test_settle_error_both_signs():
    assert sampler_thd.settle_error_lsb(-0.0005) == pytest.approx(0.32, abs=0.001)
    assert sampler_thd.settle_error_lsb(0.0005) == pytest.approx(0.32, abs=0.001)



# bad input

@pytest.mark.parametrize("case", ["sampler_garbled.log", "sampler_truncated.log", "sampler_failed_read.log",
                                  "sampler_bad_settling.log", "absent.log"])
def test_bad_log_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "thd_db" not in result.stdout
