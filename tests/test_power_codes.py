import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "meas"))

import power_codes  # noqa: E402

LSB = power_codes.LSB
LEVELS = [-2.5 * LSB, 0.557, 2.5 * LSB]


def log_of(levels, codes):
    return "".join(f"level{n} = {v:.9e}\ncode{n} = {c}\n" for n, (v, c) in enumerate(zip(levels, codes), 1))


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return power_codes.main(["power_codes", str(tmp_path)])


def test_band_of_known_levels():
    # 0.4517 V is 289.09 LSB: 283.3 at a gain of 0.98 and 317.997 at 1.10
    assert power_codes.band(0.4517) == (794, 830)
    assert power_codes.band(-0.4517) == (193, 229)
    assert power_codes.band(2.5 * LSB) == (513, 515)
    assert power_codes.band(-2.5 * LSB) == (508, 510)


def test_codes_of_the_bench_levels():
    # 0.557 V is 356.48 LSB: 349.4 at a gain of 0.98 and 392.1 at 1.10
    assert power_codes.band(0.557) == (860, 905)


def test_right_codes_pass_with_four_percent_gain():
    codes = [int(1.04 * v / LSB) // 1 + 512 for v in LEVELS]
    assert power_codes.wrong_codes(LEVELS, codes) == 0


def test_each_wrong_code_counts_once():
    assert power_codes.wrong_codes(LEVELS, [509, 882, 514]) == 0
    # the MSB lost, the signs of the small levels swapped, a code off by two
    assert power_codes.wrong_codes(LEVELS, [509, 882 - 512, 514]) == 1
    assert power_codes.wrong_codes(LEVELS, [514, 882, 514]) == 1
    assert power_codes.wrong_codes(LEVELS, [509, 882, 516]) == 1
    assert power_codes.wrong_codes(LEVELS, [514, 882 - 512, 509]) == 3


def test_log_is_judged(tmp_path, capsys):
    assert run(tmp_path, log_of(LEVELS, [509, 882, 514])) == 0
    assert "wrong_codes = 0" in capsys.readouterr().out
    assert run(tmp_path, log_of(LEVELS, [509, 882, 510])) == 0
    assert "wrong_codes = 1" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "",
    log_of(LEVELS[:2], [509, 882]),
    log_of(LEVELS, [509, 882, 514]).replace("code3 = 514", "code3 = 51x"),
    log_of(LEVELS, [509, 882, 514]).replace("code3 = 514", "code3 = 1024"),
    log_of(LEVELS, [509, 882, 514]).replace("code2 = 882", "code2 = 882.5"),
])
def test_missing_or_garbled_log_fails(tmp_path, capsys, text):
    assert run(tmp_path, text) == 1
    assert "wrong_codes" not in capsys.readouterr().out


def test_missing_folder_fails(tmp_path):
    assert power_codes.main(["power_codes", str(tmp_path / "absent")]) == 1


# Data-line faults against the codes of the power testbench after a release at each corner (doc/design_review.rst,
# W1). Every stuck-at fault of the ten lines and every swap of two of them is applied to the right codes, and the
# faults that still pass the judge are listed misses: a move of one code at the small levels, or one inside the
# gain range at the large level.
RUN_CODES = {
    "typical": [509, 882, 514],
    "slow_cold": [509, 880, 514],
    "fast_hot": [509, 885, 514],
}
LISTED_PASSES = {
    "typical": [
        "data0 stuck at 0", "data0 stuck at 1", "data0 and data1 swapped", "data0 and data2 swapped",
        "data0 and data3 swapped", "data0 and data4 swapped", "data0 and data7 swapped", "data1 and data9 swapped",
        "data2 and data3 swapped", "data2 and data4 swapped", "data2 and data7 swapped", "data3 and data4 swapped",
        "data3 and data7 swapped", "data4 and data5 swapped", "data4 and data6 swapped", "data4 and data8 swapped",
        "data5 and data6 swapped", "data5 and data8 swapped", "data6 and data8 swapped",
    ],
    "slow_cold": [
        "data0 stuck at 0", "data0 stuck at 1", "data0 and data1 swapped", "data0 and data2 swapped",
        "data0 and data3 swapped", "data0 and data4 swapped", "data0 and data7 swapped", "data2 and data3 swapped",
        "data2 and data4 swapped", "data2 and data7 swapped", "data3 and data4 swapped", "data3 and data7 swapped",
        "data4 and data5 swapped", "data4 and data6 swapped", "data4 and data8 swapped", "data5 and data6 swapped",
        "data5 and data8 swapped", "data6 and data8 swapped",
    ],
    "fast_hot": [
        "data0 stuck at 0", "data0 stuck at 1", "data0 and data1 swapped", "data0 and data2 swapped",
        "data0 and data3 swapped", "data0 and data4 swapped", "data0 and data5 swapped", "data0 and data6 swapped",
        "data0 and data8 swapped", "data2 and data3 swapped", "data2 and data4 swapped", "data2 and data5 swapped",
        "data2 and data6 swapped", "data2 and data8 swapped", "data3 and data4 swapped", "data3 and data5 swapped",
        "data3 and data7 swapped", "data4 and data5 swapped", "data4 and data6 swapped", "data4 and data8 swapped",
        "data5 and data6 swapped", "data5 and data8 swapped", "data6 and data8 swapped",
    ],
}


def test_every_data_line_fault_is_tried():
    faults = power_codes.data_faults()
    assert len(faults) == 65
    assert faults["data3 stuck at 1"](0b1000000000) == 0b1000001000
    assert faults["data0 stuck at 0"](509) == 508
    assert faults["data1 and data8 swapped"](514) == 768
    assert faults["data1 and data8 swapped"](768) == 514


@pytest.mark.parametrize("corner", sorted(RUN_CODES))
def test_data_line_faults_that_pass_the_judge(corner, capsys):
    codes = RUN_CODES[corner]
    assert power_codes.wrong_codes(LEVELS, codes) == 0
    passing = power_codes.passing_faults(LEVELS, codes)
    with capsys.disabled():
        print(f"\npower judge at {corner}, codes {codes}: {len(passing)} of 65 data-line faults pass")
    assert passing == LISTED_PASSES[corner]
