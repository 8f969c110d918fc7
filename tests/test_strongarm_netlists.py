import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "strongarm"
SPEC = importlib.util.spec_from_file_location("compare_netlists", ROOT / "scripts" / "compare_netlists.py")
compare_netlists = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare_netlists)

CELLS = ("strongarm_core", "strongarm_logic")
KINDS = ("lvs", "sim")
GROUP = re.compile(r"^XM(UNIT|SWITCH)_(\w+?)_\d+$")


@pytest.fixture(scope="module")
def built():
    targets = [f"build/{kind}/{cell}.spice" for kind in KINDS for cell in CELLS]
    subprocess.run(["make", "-s", *targets], cwd=ROOT, check=True, capture_output=True)
    return {(cell, kind): compare_netlists.read(ROOT / "build" / kind / f"{cell}.spice") for cell in CELLS for kind in KINDS}


def reference(cell, kind):
    return compare_netlists.read(CASE / f"{cell}.{kind}.spice")


def units_before_switches(subcircuit):
    """The reference's order once each trim group lists its units ahead of their switches.

    A vectored instance netlists all of its units together, so the hand-drawn core cannot keep the
    generated netlist's unit, switch, unit, switch order inside a group.
    """
    devices, index = [], 0
    while index < len(subcircuit.devices):
        match = GROUP.match(subcircuit.devices[index].name)
        if not match:
            devices.append(subcircuit.devices[index])
            index += 1
            continue
        end = index
        while end < len(subcircuit.devices):
            other = GROUP.match(subcircuit.devices[end].name)
            if not other or other.group(2) != match.group(2):
                break
            end += 1
        group = subcircuit.devices[index:end]
        devices += [device for device in group if device.name.startswith("XMUNIT_")]
        devices += [device for device in group if device.name.startswith("XMSWITCH_")]
        index = end
    return compare_netlists.Subcircuit(subcircuit.name, subcircuit.ports, devices)


# EQUIVALENCE WITH THE GENERATED LEAVES
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cell", CELLS)
def test_same_devices_and_connections(built, cell, kind):
    assert compare_netlists.compare(reference(cell, kind), built[cell, kind]) == []


@pytest.mark.parametrize("kind", KINDS)
def test_logic_keeps_its_device_order(built, kind):
    assert compare_netlists.compare(reference("strongarm_logic", kind), built["strongarm_logic", kind], ordered=True) == []


@pytest.mark.parametrize("kind", KINDS)
def test_core_order_moves_only_switches_behind_their_units(built, kind):
    expected = units_before_switches(reference("strongarm_core", kind))
    assert compare_netlists.compare(expected, built["strongarm_core", kind], ordered=True) == []


def test_no_multiplier_in_the_schematics():
    for cell in CELLS:
        text = (ROOT / "cells" / f"{cell}.sch").read_text()
        assert not re.search(r"\b(m|mult)=", text), cell


# THE COMPARISON CATCHES CHANGES
def edited(kind, old, new):
    text = (CASE / f"strongarm_core.{kind}.spice").read_text()
    assert old in text
    return compare_netlists.parse(text.replace(old, new, 1))


@pytest.mark.parametrize("ordered", (False, True))
@pytest.mark.parametrize("old, new", (
    ("XMTAIL TAIL PHI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 ", "XMTAIL TAIL PHI VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 "),
    ("XMUNIT_W4_7 LEG_W4_7 INW ", "XMUNIT_W4_7 LEG_W4_7 INR "),
    ("XMSWITCH_R2_1 DRAINR BIT[2] ", "XMSWITCH_R2_1 DRAINR BIT[1] "),
    ("XMNCROSS_W OUTW OUTR DRAINW ", "XMNCROSS_W OUTW OUTR DRAINR "),
    ("sky130_fd_pr__nfet_01v8_lvt L=0.3 W=5.04 nf=12", "sky130_fd_pr__nfet_01v8 L=0.3 W=5.04 nf=12"),
))
def test_a_changed_size_or_connection_is_found(old, new, ordered):
    assert compare_netlists.compare(reference("strongarm_core", "lvs"), edited("lvs", old, new), ordered=ordered)


def test_a_changed_junction_area_or_wire_load_is_found():
    base = reference("strongarm_core", "sim")
    assert compare_netlists.compare(base, edited("sim", "ad='int((nf+1)/2) * W/nf * 0.29'", "ad='int((nf+1)/2) * W/nf * 0.3'"))
    assert compare_netlists.compare(base, edited("sim", "CWIRE4 TAIL VSS 6f", "CWIRE4 TAIL VSS 7f"))


def test_internal_net_names_do_not_matter():
    text = (CASE / "strongarm_core.lvs.spice").read_text().replace("LEG_R1_0 ", "LEG_X ")
    renamed = compare_netlists.parse(text)
    assert compare_netlists.compare(reference("strongarm_core", "lvs"), renamed, ordered=True) == []


def test_ports_must_keep_their_order():
    text = (CASE / "strongarm_logic.lvs.spice").read_text().replace("VALID TRIP", "TRIP VALID", 1)
    assert compare_netlists.compare(reference("strongarm_logic", "lvs"), compare_netlists.parse(text))


def test_swapped_units_in_one_group_are_found_by_order_only():
    text = (CASE / "strongarm_core.lvs.spice").read_text()
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("XMUNIT_W3_0 "))
    second = next(index for index, line in enumerate(lines) if line.startswith("XMSWITCH_W3_0 "))
    lines[first], lines[second] = lines[second], lines[first]
    swapped = compare_netlists.parse("\n".join(lines))
    assert compare_netlists.compare(reference("strongarm_core", "lvs"), swapped) == []
    assert compare_netlists.compare(reference("strongarm_core", "lvs"), swapped, ordered=True)
