import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import mandl_hop_table as hop_table  # noqa: E402

# The check's level counts 24 a band, and a preset below a band's start lands on the downward hop's
# code of the band below.
DOWN_LANDING = hop_table.tables(hop_table.load_law())[1][5] // 8
SOURCES = ["tests/mandl_logic_cosim_check.sv", "bench/mandl_logic_cosim.sv", "rtl/mandl_logic.sv", "rtl/mandl_ctrl.sv",
           "rtl/mandl_regs.sv"]
BOUNDARY = 135  # 5/15 and up read short, so the search finds 4/38


def run(tmp_path, cycles=60, **parameters):
    binary = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-vector", "-I", str(ROOT / "rtl"),
                    "-s", "mandl_logic_cosim_check",
                    *(f"-Pmandl_logic_cosim_check.{name}={value}" for name, value in parameters.items()),
                    "-o", str(binary), *(str(ROOT / source) for source in SOURCES)], check=True)
    out = subprocess.run(["vvp", "-n", str(binary), f"+boundary={BOUNDARY}", f"+cycles={cycles}"],
                         capture_output=True, text=True, check=True).stdout
    rows = [(int(level), handed == "1") for level, handed in re.findall(r"^code \d+ (\d+) handed ([01])$", out, re.M)]
    assert len(rows) == cycles + 1
    return rows, out


def handover(rows):
    """The cycle at which the logic takes the DAC and the cycle at which it first moves the code."""
    handed = next(cycle for cycle, (_, taken) in enumerate(rows) if taken)
    moved = next(cycle for cycle in range(handed, len(rows)) if rows[cycle][0] != rows[handed][0])
    return handed, moved


@pytest.mark.parametrize("coarse, fine, preset", [(4, 39, 4 * 24 + 27), (5, 3, 4 * 24 + DOWN_LANDING - 9)])
def test_a_given_lock_code_puts_its_preset_on_the_dac_from_the_start(tmp_path, coarse, fine, preset):
    rows, out = run(tmp_path, WAIT_CYCLES=1, LOCK_COARSE=coarse, LOCK_FINE=fine)
    handed, moved = handover(rows)
    assert rows[0][0] == preset
    assert all(level == preset for level, _ in rows[:moved])
    assert handed < moved
    # fast gear from the preset, one code a cycle, up to the boundary
    assert [level for level, _ in rows[moved:moved + BOUNDARY - preset]] == list(range(preset + 1, BOUNDARY + 1))
    assert "search_coarse" not in out


def test_the_bias_wait_passes_to_the_logic(tmp_path):
    short, _ = run(tmp_path, WAIT_CYCLES=1, LOCK_COARSE=4, LOCK_FINE=39)
    product, _ = run(tmp_path, WAIT_CYCLES=32, LOCK_COARSE=4, LOCK_FINE=39)
    assert handover(short)[0] <= 12
    # the restart waits out the 32 cycles after the reset synchroniser
    assert handover(product)[0] >= 34
    assert handover(product)[1] - handover(product)[0] == handover(short)[1] - handover(short)[0]


def test_the_search_finds_the_last_long_code_and_presets_below_it(tmp_path):
    rows, out = run(tmp_path, WAIT_CYCLES=1)
    assert re.findall(r"^search_(coarse|fine) = (\d+)$", out, re.M) == [("coarse", "4"), ("fine", "38")]
    handed, moved = handover(rows)
    assert rows[handed][0] == 4 * 24 + 26
    assert rows[moved][0] == 4 * 24 + 27
