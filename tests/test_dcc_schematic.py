import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "mandl_dcc.py"


def test_committed_schematic_is_the_script_output(tmp_path):
    written = tmp_path / "mandl_dcc.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "mandl_dcc.sch").read_text()


def test_each_bank_holds_63_units_of_one_device_each(tmp_path):
    written = tmp_path / "mandl_dcc.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(written)], check=True)
    for bank in ("R", "F"):
        units = [line for line in written.read_text().splitlines() if f"{{name=MC{bank}" in line]
        assert len(units) == 63
        assert all(" nf=1 mult=1 " in line for line in units)
