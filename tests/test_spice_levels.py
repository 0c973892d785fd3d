"""The hand-written SPICE levels above the leaf cells (spice/) hold only kit devices and instances of
the project's subcircuits: no ideal capacitor, resistor, source, switch or controlled source."""
import os
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ROOT / "spice"
CASES = Path(__file__).resolve().parent / "cases"
KIT_MODELS = Path("sky130A") / "libs.tech" / "combined"
KIT_PREFIX = "sky130_fd_pr__"
KIT_NAME = re.compile(r"^\.(?:subckt|model)\s+(sky130_fd_pr__\w+)", re.IGNORECASE | re.MULTILINE)
ALLOWED_CARDS = (".subckt", ".ends")


class LevelError(Exception):
    """A level or the kit that the check cannot read."""


def kit_devices(pdk_root):
    """The subcircuit and model names of the kit's combined models, the set that the benches load."""
    folder = Path(pdk_root) / KIT_MODELS
    if not folder.is_dir():
        raise LevelError(f"no kit models under {folder}")
    names = set()
    for path in folder.rglob("*.spice"):
        if "test" not in path.relative_to(folder).parts:
            names |= {name.lower() for name in KIT_NAME.findall(path.read_text(errors="replace"))}
    if not names:
        raise LevelError(f"no {KIT_PREFIX} device in {folder}")
    return names


def project_subcircuits(levels):
    """The leaf cells of the main sign-off configuration and the subcircuits that the levels define."""
    config = tomllib.loads((ROOT / "signoff" / "mandl.toml").read_text())
    names = {name.lower() for name in config["library"]["cells"]}
    for path in levels:
        names |= {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
    return names


def statements(path):
    """The file's statements, each with its continuation lines joined on, without comments."""
    try:
        text = path.read_text()
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error}") from error
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise LevelError(f"{path.name}:{number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
        else:
            joined.append((number, stripped))
    return joined


def element_faults(path, kit, subcircuits):
    """Each element of a level that is neither a kit device nor an instance of a project subcircuit,
    as 'name: reason', in file order. A card or line that is not read raises LevelError."""
    faults, opened = [], 0
    for number, line in statements(path):
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            if first not in ALLOWED_CARDS:
                raise LevelError(f"{path.name}:{number}: a card this check does not read: {words[0]}")
            opened += first == ".subckt"
            continue
        if not first[0].isalpha():
            raise LevelError(f"{path.name}:{number}: not an element: {line}")
        if first[0] != "x":
            faults.append(f"{words[0]}: a {first[0].upper()} element, neither a kit device nor a subcircuit")
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise LevelError(f"{path.name}:{number}: an instance with no nodes or no subcircuit: {line}")
        target = positional[-1].lower()
        if target.startswith(KIT_PREFIX):
            if target not in kit:
                faults.append(f"{words[0]}: {positional[-1]} is not a device of the kit")
        elif target not in subcircuits:
            faults.append(f"{words[0]}: {positional[-1]} is neither a kit device nor a project subcircuit")
    if not opened:
        raise LevelError(f"{path.name}: no .subckt")
    return faults


def product_levels():
    return sorted(LEVELS.glob("*.spice"))


@pytest.fixture(scope="module")
def kit():
    return kit_devices(os.environ.get("PDK_ROOT", "/opt/pdk"))


# THE PRODUCT'S LEVELS
def test_the_levels_are_found():
    names = {path.name for path in product_levels()}
    assert {"mandl_core.spice", "mandl_line.spice", "mandl_dutyflop.spice"} <= names


@pytest.mark.parametrize("path", product_levels(), ids=lambda path: path.name)
def test_a_level_holds_only_kit_devices_and_subcircuits(path, kit):
    faults = element_faults(path, kit, project_subcircuits(product_levels()))
    assert not faults, "elements that a chip built from this netlist would not have:\n" + "\n".join(faults)


# THE CHECK ON KNOWN CASES
def test_every_ideal_element_and_unknown_device_is_named(kit):
    subcircuits = project_subcircuits(product_levels())
    faults = element_faults(CASES / "level_with_ideal_elements.spice", kit, subcircuits)
    assert [fault.split(":")[0] for fault in faults] == ["cload", "rtie", "vref", "eamp", "sw1", "xcap", "xgate"]
    assert "nokit__cap_mim_m3_1 is neither" in faults[5]
    assert "sky130_fd_pr__nfet_nokit is not a device of the kit" in faults[6]


def test_kit_devices_and_subcircuits_on_continued_lines_pass(kit):
    subcircuits = project_subcircuits(product_levels())
    assert element_faults(CASES / "level_of_kit_devices.spice", kit, subcircuits) == []


def test_the_kit_set_holds_the_devices_that_the_levels_use(kit):
    assert {"sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"} <= kit
    assert "sky130_fd_pr__nfet_nokit" not in kit


@pytest.mark.parametrize("text", [
    "* a level with no subcircuit\nc1 a 0 1f\n",
    ".subckt odd a vss\n.model nokit_nmos nmos\n.ends odd\n",
    ".subckt odd a vss\n1abc a vss\n.ends odd\n",
    ".subckt odd a vss\nxhalf mandl_clkbuf\n.ends odd\n",
    "+ a continuation first\n.subckt odd a vss\n.ends odd\n",
], ids=["no subckt", "model card", "garbled line", "instance without nodes", "continuation first"])
def test_a_garbled_level_fails(tmp_path, kit, text):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(LevelError):
        element_faults(path, kit, {"mandl_clkbuf"})


def test_a_missing_level_fails(tmp_path, kit):
    with pytest.raises(LevelError):
        element_faults(tmp_path / "absent.spice", kit, {"mandl_clkbuf"})


def test_a_missing_kit_fails(tmp_path):
    with pytest.raises(LevelError):
        kit_devices(tmp_path / "nokit")
