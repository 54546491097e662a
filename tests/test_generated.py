import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def test_cdac_netlist_matches_its_generator():
    made = subprocess.run([sys.executable, str(ROOT / "spice" / "gen_cdac.py")], capture_output=True, text=True, check=True)
    assert made.stdout == (ROOT / "spice" / "kirs_cdac.sp").read_text()


def test_cdac_has_1024_units():
    text = (ROOT / "spice" / "kirs_cdac.sp").read_text()
    assert sum(" cap_cmim w=1.15u l=1.15u" in line for line in text.splitlines()) == 1024


def test_cases_match_their_generator():
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import make_cases

    for name, lines in make_cases.CASES.items():
        assert (ROOT / "tests" / "cases" / name).read_text() == "\n".join(lines) + "\n", name


def test_cdac_fingers_within_model_range():
    text = (ROOT / "spice" / "kirs_cdac.sp").read_text()
    devices = [line for line in text.splitlines() if " sg13_lv_" in line]
    assert len(devices) == 36
    for line in devices:
        fields = dict(field.split("=", 1) for field in line.split("$")[0].split() if "=" in field)
        finger = float(fields["w"].rstrip("u")) / int(fields["ng"])
        assert 0.15 <= finger <= 10.0, line
