import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "strongarm_cell.py"


def generate(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, check=True).stdout


def test_committed_leaves_are_the_generated_ones():
    for cell in ("strongarm_core", "strongarm_logic"):
        assert generate(cell) == (ROOT / "cells" / f"{cell}.sch").read_text()
        assert generate(cell, "--symbol") == (ROOT / "cells" / f"{cell}.sym").read_text()


def test_core_holds_the_pair_and_the_logic_holds_the_latches():
    core = generate("strongarm_core", "--spice")
    logic = generate("strongarm_logic", "--spice")
    assert "XMUNIT_W4_15 " in core and "XMUNIT_" not in logic
    assert "XMNPASS0 " in logic and "PASS" not in core


def test_every_unit_has_its_own_drain_switch():
    lines = [line.split() for line in generate("strongarm_core", "--spice").splitlines() if line.startswith("XM")]
    units = [words for words in lines if words[0].startswith("XMUNIT_")]
    switches = {words[0]: words for words in lines if words[0].startswith("XMSWITCH_")}
    assert len(units) == 2 * (31 + 7)
    for unit in units:
        name, leg, gate, source = unit[0], unit[1], unit[2], unit[3]
        assert source == "TAIL", name
        switch = switches[name.replace("UNIT", "SWITCH")]
        assert switch[3] == leg and switch[1] == ("DRAINW" if gate == "INW" else "DRAINR"), name


def test_complementary_trim_gates():
    lines = [line.split() for line in generate("strongarm_core", "--spice").splitlines() if line.startswith("XMSWITCH_")]
    for words in lines:
        side_bit = words[0].split("_")[1]
        if side_bit[0] in "WR" and side_bit[1:].isdigit():
            expected = ("BITB" if side_bit[0] == "W" else "BIT") + f"[{side_bit[1:]}]"
            assert words[2] == expected, words[0]


def test_a_size_change_reaches_the_netlist():
    assert "L=0.5 W=0.42" in generate("strongarm_core", "--spice", "--set", "unit_l=0.5")
