import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "dac.sp"


def test_coarse_code_is_searched_unless_set():
    text = DECK.read_text()
    assert re.findall(r"^\.param coarse_at=(\S+)$", text, re.MULTILINE) == ["-1"]
    assert ".csparam fixed_coarse={coarse_at}" in text
    assert "if lock_coarse >= 0" in text


def test_switch_figures_are_printed_only_at_a_set_code():
    text = DECK.read_text()
    block = text[text.index("* SWITCH AT FINE 63"):text.index(".endc")]
    assert block.index("if fixed_coarse >= 0") < block.index("echo")
    for name in ("switch_drop_v", "unit_current_ua", "switch_current_ua"):
        assert f'echo "{name} = ' in block
