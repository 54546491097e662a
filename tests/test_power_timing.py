import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE.parent / "meas"))

import power_timing  # noqa: E402

VDD = 1.2
PERIOD = 16.6667e-9
# clk rises at 8.33 ns and falls at 16.67 ns, 33.33 ns and so on (midpoints of 100 ps edges)
FALLS = [n * PERIOD + 50e-12 for n in range(1, 6)]
RISES = [PERIOD / 2 + 50e-12 + n * PERIOD for n in range(6)]
TIMES = {"release_at_ns": 2.0, "wake_ns": 10.0, "first_sample_ns": 12.0, "converted_ns": 95.0}


def step(at, rise):
    """A PWL source that moves once, by a 100 ps edge centred on at."""
    low, high = (0, VDD) if rise else (VDD, 0)
    return f"pwl(0 {low} {at - 50e-12:.6e} {low} {at + 50e-12:.6e} {high})"


def pulse(at, width):
    return f"pwl(0 0 {at - 50e-12:.6e} 0 {at + 50e-12:.6e} {VDD} {at + width - 50e-12:.6e} {VDD} {at + width + 50e-12:.6e} 0)"


def simulate(folder, sources):
    """Write and run an ngspice deck whose lines are held, except for the sources given, into power_lines.raw."""
    names = ["supply_d", "clk", *power_timing.LINES, *power_timing.ISOLATED]
    lines = ["power timing case", f"vsupply supply_d 0 {VDD}",
             f"vclk clk 0 pulse(0 {VDD} {PERIOD / 2:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"]
    for index, name in enumerate(names[2:]):
        lines.append(f"v{index} {name} 0 {sources.get(name, 0)}")
    lines += [".tran 10p 100n", ".control", "set num_threads=1", "run",
              "write power_lines.raw " + " ".join(f"v({name})" for name in names), ".endc", ".end"]
    (folder / "case.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines()
                                                   if not line.startswith("*"))}


def run(folder, capsys):
    status = power_timing.main(["power_timing", str(folder)])
    return status, figures(capsys.readouterr().out)


# known answers from ngspice's own raw files

def test_delays_from_each_kind_of_edge(tmp_path, capsys):
    simulate(tmp_path, {
        "ctl_pa9": step(FALLS[0] + 1.2e-9, True),
        "comp_en": pulse(FALLS[1] + 0.7e-9, 3 * PERIOD),
        "ctl_nb9": step(RISES[2] + 0.3e-9, False),
    })
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["ctl_delay_ns"] == pytest.approx(1.2, abs=0.01)
    assert found["clear_delay_ns"] == pytest.approx(0.3, abs=0.01)
    assert found["release_glitches"] == 0


@pytest.mark.parametrize("first, second", [(0.9e-9, 1.4e-9), (1.4e-9, 0.9e-9)])
def test_largest_delay_in_either_order(tmp_path, capsys, first, second):
    simulate(tmp_path, {"ctl_pa1": step(FALLS[0] + first, True), "ctl_na1": step(FALLS[2] + second, True)})
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["ctl_delay_ns"] == pytest.approx(1.4, abs=0.01)


def test_line_moving_after_a_rising_edge_is_no_falling_delay(tmp_path, capsys):
    # 6 ns after a rising edge is 14.3 ns after the falling edge before it
    simulate(tmp_path, {"ctl_pb5": step(RISES[1] + 6e-9, False), "ctl_pa5": step(FALLS[3] + 0.5e-9, True)})
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["ctl_delay_ns"] == pytest.approx(0.5, abs=0.01)
    assert found["clear_delay_ns"] == pytest.approx(6.0, abs=0.01)


def test_isolated_lines_switching_during_the_release_count(tmp_path, capsys):
    # a b line that dips for 3 ns after the release, and a line that moves only after the first sample
    simulate(tmp_path, {
        "xadc.pb3_buf": f"pwl(0 {VDD} 4n {VDD} 4.1n 0 7n 0 7.1n {VDD})",
        "xadc.sample_buf": step(13e-9, True),
        "ctl_pa9": step(FALLS[1] + 1.0e-9, True),
    })
    status, found = run(tmp_path, capsys)
    assert status == 0
    assert found["release_glitches"] == 2


# missing or garbled input

def write_raw(path, names, rows, points=None, flags="real"):
    header = (f"Title: case\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows) if points is None else points}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_raw_file_is_read_by_name(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(clk)", "v(xadc.pa1_buf)"], [[0, 0, 1], [1e-9, 1.2, 0.5]])
    vectors = power_timing.read_raw(tmp_path / "a.raw")
    assert list(vectors["xadc.pa1_buf"]) == [1, 0.5]
    assert list(vectors["clk"]) == [0, 1.2]


@pytest.mark.parametrize("case", ["truncated", "counts", "complex", "time"])
def test_garbled_raw_file_fails(tmp_path, case):
    names, rows = ["time", "v(clk)"], [[0, 0], [1e-9, 1.2], [2e-9, 0]]
    if case == "truncated":
        write_raw(tmp_path / "a.raw", names, rows, points=4)
    elif case == "counts":
        (tmp_path / "a.raw").write_bytes(b"Title: case\nFlags: real\nBinary:\n" + bytes(48))
    elif case == "complex":
        write_raw(tmp_path / "a.raw", names, rows, flags="complex")
    else:
        write_raw(tmp_path / "a.raw", names, [[0, 0], [2e-9, 1.2], [1e-9, 0]])
    with pytest.raises(power_timing.BadRun):
        power_timing.read_raw(tmp_path / "a.raw")


def test_missing_files_fail(tmp_path, capsys):
    assert power_timing.main(["power_timing", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))
    assert power_timing.main(["power_timing", str(tmp_path)]) == 1
    assert "ctl_delay_ns" not in capsys.readouterr().out


@pytest.mark.parametrize("text", ["", "release_at_ns = 2\nwake_ns = 10\nfirst_sample_ns = 12\n",
                                  "release_at_ns = 2\nwake_ns = 1O\nfirst_sample_ns = 12\nconverted_ns = 95\n"])
def test_missing_or_garbled_times_fail(text):
    with pytest.raises(power_timing.BadRun):
        power_timing.read_times(text)


def test_raw_file_without_the_lines_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in TIMES.items()))
    write_raw(tmp_path / "power_lines.raw", ["time", "v(supply_d)", "v(clk)"], [[0, 1.2, 0], [1e-9, 1.2, 1.2]])
    assert power_timing.main(["power_timing", str(tmp_path)]) == 1
    assert "ctl_delay_ns" not in capsys.readouterr().out


def test_no_line_moving_while_converting_fails(tmp_path, capsys):
    simulate(tmp_path, {})
    assert power_timing.main(["power_timing", str(tmp_path)]) == 1
