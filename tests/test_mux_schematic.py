import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "xschem" / "mandl_mux8.py"


def written(tmp_path):
    sheet = tmp_path / "mandl_mux8.sch"
    subprocess.run([sys.executable, str(SCRIPT), "--out", str(sheet)], check=True)
    return sheet.read_text()


def test_committed_schematic_is_the_script_output(tmp_path):
    assert written(tmp_path) == (ROOT / "xschem" / "mandl_mux8.sch").read_text()


def test_every_tap_sees_one_small_inverter(tmp_path):
    # The kit symbols take their nets from the labels at their pins
    labels = [line for line in written(tmp_path).splitlines() if line.startswith("C {lab_pin.sym}")]
    for tap in range(1, 9):
        assert sum(f"lab=p{tap}}}" in line for line in labels) == 2  # the gates of MPI and MNI


def test_gates_are_unique_and_unshared(tmp_path):
    names = [line.split("{name=")[1].split()[0] for line in written(tmp_path).splitlines()
             if line.startswith("C {sky130_fd_pr/")]
    assert len(names) == len(set(names))
    for tap in range(1, 9):
        assert f"MNT{tap}" in names and f"MPT{tap}" in names
    assert all(" mult=1 " in line for line in written(tmp_path).splitlines() if line.startswith("C {sky130_fd_pr/"))
