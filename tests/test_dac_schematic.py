import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "mandl_dac.py"


def test_committed_schematic_is_the_script_output(tmp_path):
    written = tmp_path / "mandl_dac.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(written)], check=True)
    assert written.read_text() == (ROOT / "xschem" / "mandl_dac.sch").read_text()


def test_every_fine_unit_is_its_own_device(tmp_path):
    written = tmp_path / "mandl_dac.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(written)], check=True)
    units = [line for line in written.read_text().splitlines() if "{name=MU" in line]
    assert len(units) == 63
    assert all(" mult=1 " in line for line in units)
    names = {line.split("{name=")[1].split()[0] for line in units}
    assert names == {f"MU{unit}" for unit in range(1, 64)}
