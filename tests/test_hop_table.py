import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rtl"))

import mandl_hop_table as hop_table  # noqa: E402


def law(coarse_units=24, law_code=6, reference=8, low=7, high=12, function=None, msb_units=None, band=None):
    msb_units = 8 * coarse_units if msb_units is None else msb_units

    def fine_unit_current(coarse):
        return (high if coarse >= law_code else low) / reference

    def coarse_current(coarse):
        return coarse_units * (coarse % 8) + msb_units * (coarse // 8)

    return SimpleNamespace(COARSE_LSB_UNITS=coarse_units, COARSE_MSB_UNITS=msb_units, FINE_LAW_CODE=law_code,
                           FINE_REFERENCE_UNITS=reference, FINE_LOW_UNITS=low, FINE_HIGH_UNITS=high,
                           fine_unit_current=function or fine_unit_current, coarse_current=band or coarse_current)


# COMMITTED TABLE
def test_the_committed_table_is_what_the_script_writes():
    assert (ROOT / "rtl" / "mandl_hop_table.svh").read_text() == hop_table.render(hop_table.load_law())


def test_every_hop_of_the_dac_law_moves_one_fine_lsb_at_most():
    found = hop_table.hops(hop_table.load_law())
    assert len(found) == 30
    assert all(abs(moved) <= lsb + 1e-9 for *_, moved, lsb in found)


# KNOWN LAWS
def test_one_fine_level_lands_one_count_short_of_the_old_hop():
    # 24 units a band and 1 a fine code: 4/63 carries 159 units, as 5/39 does, and 5/0 carries 120, as 4/24.
    up, down = hop_table.tables(law(low=8, high=8))
    assert up[:15] == [8 * 39 + 7] * 15
    assert down[1:] == [8 * 24] * 15
    assert up[15] == 511 and down[0] == 0


def test_two_level_law_lands_each_band_on_its_own_level():
    up, down = hop_table.tables(law())
    # below coarse 6: 63 * 7/8 = 55.125 over 24 is fine 36 at 7/8 (31.5), 0.375 above
    assert up[:5] == [8 * 36 + 7] * 5
    # 5 to 6: 55.125 - 24 = 31.125 is fine 21 at 12/8 (31.5)
    assert up[5] == 8 * 21 + 7
    # from 6 up: 94.5 - 24 = 70.5 is fine 47 at 12/8 exactly
    assert up[6:15] == [8 * 47 + 7] * 9
    # 6 to 5: 24 at 7/8 is fine 27 (23.625); from 7 down: 24 at 12/8 is fine 16
    assert down[1:7] == [8 * 27] * 6
    assert down[7:] == [8 * 16] * 9


def test_a_lighter_msb_keeps_the_hops_across_the_law_code_inside_their_bands():
    # Coarse 8 up at 14/8 a code with an MSB of 169 units: 7/63 carries 231 units, which is 8/35.4
    # (230.25 at 8/35), and 8/0 carries 169, which is 7/1.
    up, down = hop_table.tables(law(law_code=8, low=8, high=14, msb_units=169))
    assert up[7] == 8 * 35 + 7
    assert down[8] == 8 * 1
    # From 8 up: 63 * 14/8 = 110.25 less 24 is 86.25, fine 49 (85.75); from 9 down: 24 is fine 14 (24.5)
    assert up[8:15] == [8 * 49 + 7] * 7
    assert down[9:] == [8 * 14] * 7


def test_a_full_msb_under_the_law_lands_a_downward_hop_on_the_band_end():
    # 192 units with 24 units more at fine 32 above the law code: 8/0 carries what 7/0 does.
    with pytest.raises(hop_table.LawError, match="end of its band"):
        hop_table.tables(law(law_code=8, low=8, high=14, msb_units=168))


def test_a_band_that_is_not_binary_is_refused():
    with pytest.raises(hop_table.LawError, match="not the band of its constants"):
        hop_table.tables(law(band=lambda coarse: 24 * coarse + (3 if coarse == 5 else 0)))


def test_a_tie_goes_the_way_of_the_hop():
    # 24.5 units a band at 1 a code puts the current before every hop half-way between two codes.
    up, down = hop_table.tables(law(coarse_units=24.5, low=8, high=8))
    assert up[0] == 8 * 39 + 7
    assert down[1] == 8 * 24


def test_a_hop_over_one_lsb_is_refused():
    # 24 units a band against 3/8 a code: 63 codes reach 23.6 units, short of a band
    with pytest.raises(hop_table.LawError, match="end of its band|fine LSB"):
        hop_table.tables(law(low=3, high=3))


def test_a_law_that_is_not_two_levels_is_refused():
    with pytest.raises(hop_table.LawError, match="not the two-level law"):
        hop_table.tables(law(function=lambda coarse: 1.0 + coarse / 64))


# SCRIPT
def test_the_script_writes_the_table(tmp_path):
    out = tmp_path / "table.svh"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "mandl_hop_table.py"), "--out", str(out)], check=True)
    assert out.read_text() == (ROOT / "rtl" / "mandl_hop_table.svh").read_text()


@pytest.mark.parametrize("text, words", [
    ("COARSE_LSB_UNITS = 24\n", "defines no COARSE_MSB_UNITS"),
    ("COARSE_LSB_UNITS = 24\nCOARSE_MSB_UNITS = 169\n", "defines no FINE_LAW_CODE"),
    ("this is not python(\n", "cannot read"),
])
def test_the_script_refuses_a_garbled_law(tmp_path, text, words):
    script = tmp_path / "dac.py"
    script.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "mandl_hop_table.py"), "--law", str(script),
                           "--out", str(tmp_path / "table.svh")], capture_output=True, text=True)
    assert done.returncode == 1
    assert words in done.stderr
    assert not (tmp_path / "table.svh").exists()


def test_the_script_refuses_a_missing_law(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "rtl" / "mandl_hop_table.py"), "--law", str(tmp_path / "absent.py"),
                           "--out", str(tmp_path / "table.svh")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "cannot read" in done.stderr


# CODES IN STEP ORDER
def test_step_index_walks_the_counter_up_through_every_hop():
    law = hop_table.load_law()
    up, _ = hop_table.tables(law)
    indices = [hop_table.step_index(law, *hop_table.step_code(law, index)) for index in range(hop_table.step_count(law))]
    assert indices == list(range(hop_table.step_count(law)))
    for coarse in range(15):
        landing = (coarse + 1, up[coarse] // 8)
        assert hop_table.step_index(law, *landing) == hop_table.step_index(law, coarse, 63) + 1
    assert hop_table.step_code(law, 0) == (0, 0)
    assert hop_table.step_code(law, hop_table.step_count(law) - 1) == (15, 63)


def test_step_index_refuses_a_code_outside_the_dac():
    law = hop_table.load_law()
    for code in ((16, 0), (0, 64), (-1, 3)):
        with pytest.raises(hop_table.LawError):
            hop_table.step_index(law, *code)
    with pytest.raises(hop_table.LawError):
        hop_table.step_code(law, hop_table.step_count(law))
