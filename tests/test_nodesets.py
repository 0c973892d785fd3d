import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"
CASES = Path(__file__).resolve().parent / "cases"

READ_BACK = ["foreach node $nodesets", "let found = v($node)", "end"]
SET_LINE = re.compile(r"^\.(nodeset|ic)\s", re.IGNORECASE)
LIST_START = re.compile(r"^set\s+nodesets\s*=\s*\(")

def joined_lines(path):
    """The file's lines with SPICE continuation lines joined to the line they continue."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def nets_set(path):
    nets = []
    for line in joined_lines(path):
        if SET_LINE.match(line):
            nets += re.findall(r"v\(([^)\s]+)\)\s*=", line)
    return nets


def nets_listed(path):
    nets = []
    for line in joined_lines(path):
        stripped = line.strip()
        if LIST_START.match(stripped):
            inside = stripped.split("(", 1)[1].rsplit(")", 1)[0]
            nets += [word for word in inside.split() if word != "$nodesets"]
    return nets


def bench_includes(path):
    included = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?bench/([^'\"\s]+)", line.strip())
        if match:
            included.append(BENCH / match[1])
    return included


def reads_back(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    return any(lines[index:index + len(READ_BACK)] == READ_BACK for index in range(len(lines)))


def files_with_nodesets():
    return sorted(path for path in [*BENCH.glob("*.sp"), *BENCH.glob("*.spice")] if nets_set(path))


def decks_with_nodesets():
    return sorted(deck for deck in BENCH.glob("*.sp")
                  if any(nets_set(path) for path in [deck, *bench_includes(deck)]))


def run_case(tmp_path, name):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    return result.stdout + result.stderr


# RUNS
def test_a_nodeset_on_a_missing_net_fails_the_read_back(tmp_path):
    log = run_case(tmp_path, "nodeset_missing.sp")
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    assert any("xline.xc1.sp1" in line for line in errors)
    assert not any("v(mid)" in line for line in errors)


def test_nodesets_that_all_exist_pass_the_read_back(tmp_path):
    log = run_case(tmp_path, "nodeset_present.sp")
    assert "read back" in log
    assert not [line for line in log.splitlines() if line.lower().startswith("error")]


def test_the_cases_read_back_as_the_benches_do():
    for name in ("nodeset_missing.sp", "nodeset_present.sp"):
        assert reads_back(CASES / name)


# LISTS
def test_every_bench_file_with_nodesets_is_found():
    names = {path.name for path in files_with_nodesets()}
    assert {"line_nodesets.spice", "core_nodesets.spice", "loop_supply.spice", "detector_rig.spice", "dac.sp"} <= names


@pytest.mark.parametrize("path", files_with_nodesets(), ids=lambda path: path.name)
def test_every_net_set_is_listed_for_the_read_back(path):
    set_here, listed = nets_set(path), nets_listed(path)
    assert len(set(set_here)) == len(set_here), "a net is set twice"
    assert sorted(set_here) == sorted(listed)


@pytest.mark.parametrize("deck", decks_with_nodesets(), ids=lambda deck: deck.name)
def test_every_deck_with_nodesets_reads_them_back(deck):
    assert any(reads_back(path) for path in [deck, *bench_includes(deck)])


def test_the_list_check_catches_an_unlisted_net(tmp_path):
    deck = tmp_path / "unlisted.sp"
    deck.write_text(".nodeset v(a)=0 v(b)=1\n.control\nset nodesets = ( a )\n.endc\n")
    assert sorted(nets_set(deck)) != sorted(nets_listed(deck))


def test_continued_lists_and_initial_conditions_are_read(tmp_path):
    deck = tmp_path / "continued.sp"
    deck.write_text(".ic v(x.held)=0\n+ v(x.heldb)={vdd}\n.control\nset nodesets = ( $nodesets x.held\n+ x.heldb )\n.endc\n")
    assert nets_set(deck) == ["x.held", "x.heldb"] and nets_listed(deck) == ["x.held", "x.heldb"]
