import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "meas"))

import convert_codes  # noqa: E402

LSB = convert_codes.LSB
IDEAL = (HERE / "cases" / "convert_ideal.log").read_text()


def ideal():
    return convert_codes.read_log(IDEAL)


def log_of(levels, codes):
    return "".join(f"level{n} = {v:.9e}\ncode{n} = {c}\n" for n, (v, c) in enumerate(zip(levels, codes), 1))


def test_ideal_converter_passes():
    figures = convert_codes.judge(*ideal())
    assert figures["wrong_codes"] == 0
    assert figures["gain_error_pct"] < 0.3
    assert abs(figures["offset_lsb"]) < 0.3
    assert figures["first_code_error_lsb"] == 0


def test_known_gain_and_offset():
    levels, _ = ideal()
    codes = [math.floor(1.05 * v / LSB) + 512 + 3 for v in levels]
    figures = convert_codes.judge(levels, codes)
    assert figures["gain_error_pct"] == pytest.approx(5.0, abs=0.3)
    assert figures["offset_lsb"] == pytest.approx(3.0, abs=0.3)
    assert figures["wrong_codes"] == 0


def test_double_gain_fails():
    levels, _ = ideal()
    codes = [min(1023, max(0, math.floor(2 * v / LSB) + 512)) for v in levels]
    assert convert_codes.judge(levels, codes)["wrong_codes"] > 0


def test_swapped_sign_fails():
    levels, codes = ideal()
    assert convert_codes.judge(levels, [1023 - c for c in codes])["wrong_codes"] > 0


def test_dead_low_bit_fails():
    levels, codes = ideal()
    dead = [c & ~1 for c in codes]
    assert convert_codes.judge(levels, dead)["wrong_codes"] > 0


def stuck(bit, value):
    return lambda code: code | (1 << bit) if value else code & ~(1 << bit)


def swapped(bit):
    def swap(code):
        low, high = (code >> bit) & 1, (code >> (bit + 1)) & 1
        return (code & ~(3 << bit)) | (low << (bit + 1)) | (high << bit)
    return swap


BIT_FAULTS = ({f"data{bit}_stuck_{value}": stuck(bit, value) for bit in range(10) for value in (0, 1)}
              | {f"data{bit + 1}_data{bit}_swapped": swapped(bit) for bit in range(9)})


def test_levels_exercise_every_bit_against_its_neighbours():
    _, codes = ideal()
    for bit in range(9):
        pairs = {((code >> (bit + 1)) & 1, (code >> bit) & 1) for code in codes}
        assert {(0, 1), (1, 0)} <= pairs, bit


@pytest.mark.parametrize("name", sorted(BIT_FAULTS))
def test_data_bit_fault_fails(name):
    levels, codes = ideal()
    broken = [BIT_FAULTS[name](code) for code in codes]
    assert broken != codes
    assert convert_codes.judge(levels, broken)["wrong_codes"] > 0


def test_large_offset_counts_once():
    levels, codes = ideal()
    assert convert_codes.judge(levels, [c + 12 for c in codes])["wrong_codes"] == 1


def test_one_wild_code_counts():
    levels, codes = ideal()
    wild = list(codes)
    wild[5] += 40
    assert convert_codes.judge(levels, wild)["wrong_codes"] >= 1


def test_first_code_error_either_order():
    levels, codes = ideal()
    up = list(codes)
    up[0] += 2
    down = list(codes)
    down[-1] += 2
    assert convert_codes.judge(levels, up)["first_code_error_lsb"] == 2
    assert convert_codes.judge(levels, down)["first_code_error_lsb"] == 2


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(IDEAL)
    assert convert_codes.main(["convert_codes", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "wrong_codes = 0" in out


def test_missing_log_fails(tmp_path):
    assert convert_codes.main(["convert_codes", str(tmp_path)]) != 0


def test_missing_conversion_fails(tmp_path):
    (tmp_path / "run.log").write_text(IDEAL.replace("code7 = 510\n", ""))
    assert convert_codes.main(["convert_codes", str(tmp_path)]) != 0


def test_garbled_value_fails(tmp_path):
    (tmp_path / "run.log").write_text(IDEAL.replace("code7 = 510", "code7 = 5x0"))
    assert convert_codes.main(["convert_codes", str(tmp_path)]) != 0


def test_fractional_code_fails(tmp_path):
    (tmp_path / "run.log").write_text(IDEAL.replace("code7 = 510", "code7 = 510.4"))
    assert convert_codes.main(["convert_codes", str(tmp_path)]) != 0
