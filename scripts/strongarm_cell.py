"""Writes the strongarm's two leaves, as xschem schematics and symbols or as SPICE subcircuits, from one table of devices."""
import argparse
import sys
from dataclasses import dataclass, field

BITS = 5

# The core is drawn. The trim latches, the output latch and VALID stay a schematic leaf.
PINS = {
    "strongarm_core": [("VDD", "iopin"), ("VSS", "iopin"), ("PHI", "ipin"), ("INW", "ipin"), ("INR", "ipin"),
                       ("BIT[4:0]", "ipin"), ("BITB[4:0]", "ipin"), ("OUTW", "opin"), ("OUTR", "opin")],
    "strongarm_logic": [("VDD", "iopin"), ("VSS", "iopin"), ("TRIM[4:0]", "ipin"), ("TAKE", "ipin"),
                        ("OUTW", "ipin"), ("OUTR", "ipin"), ("BIT[4:0]", "opin"), ("BITB[4:0]", "opin"),
                        ("VALID", "opin"), ("TRIP", "opin")],
}
CELLS = list(PINS)


def pin_order(cell):
    names = []
    for pin, _ in PINS[cell]:
        bus = pin.removesuffix("[4:0]")
        names += [f"{bus}[{bit}]" for bit in range(BITS - 1, -1, -1)] if bus != pin else [pin]
    return " ".join(names)


@dataclass
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int
    reason: str


@dataclass
class Cap:
    name: str
    node: str
    value: str
    reason: str = "wire estimate"


@dataclass
class Section:
    title: str
    devices: list
    notes: list = field(default_factory=list)


@dataclass
class Sizes:
    unit_w: float = 0.42
    unit_l: float = 0.3
    pair_model: str = "nfet_01v8_lvt"
    main_units: int = 12  # main device of each side, in units
    fixed_units: int = 7  # reference-side extra width that puts the balance near code 12
    switch_l: float = 0.15
    switch_w: float = 0.45  # switch width for each unit
    switch_fingers: int = 1  # switch fingers for each unit
    tail_w: float = 6.0
    tail_fingers: int = 6


def nmos(name, drain, gate, source, width, length, fingers, reason, model="nfet_01v8"):
    return Mos(name, model, drain, gate, source, "VSS", width, length, fingers, reason)


def pmos(name, drain, gate, source, width, length, fingers, reason):
    return Mos(name, "pfet_01v8", drain, gate, source, "VDD", width, length, fingers, reason)


def fmt(value):
    return f"{value:g}"


def design(sizes):
    s = sizes
    sections = []

    # LATCH CORE
    sections.append(Section("LATCH CORE", [
        pmos("MPRESET_OUTW", "OUTW", "PHI", "VDD", 0.84, 0.15, 1, "restores output well inside reset"),
        pmos("MPCROSS_W", "OUTW", "OUTR", "VDD", 1, 0.15, 1, "regeneration, decision in 1.4 ns"),
        pmos("MPCROSS_R", "OUTR", "OUTW", "VDD", 1, 0.15, 1, "matches MPCROSS_W"),
        pmos("MPRESET_OUTR", "OUTR", "PHI", "VDD", 0.84, 0.15, 1, "matches MPRESET_OUTW"),
        pmos("MPRESET_DRAINW", "DRAINW", "PHI", "VDD", 0.84, 0.15, 1, "precharges the pair's drains within reset"),
        nmos("MNCROSS_W", "OUTW", "OUTR", "DRAINW", 1, 0.15, 1, "offset small beside the pair"),
        nmos("MNCROSS_R", "OUTR", "OUTW", "DRAINR", 1, 0.15, 1, "matches MNCROSS_W"),
        pmos("MPRESET_DRAINR", "DRAINR", "PHI", "VDD", 0.84, 0.15, 1, "matches MPRESET_DRAINW"),
        nmos("MTAIL", "TAIL", "PHI", "VSS", s.tail_w, 0.15, s.tail_fingers, "narrower tails lose the step at ss_cold"),
    ], ["The drain precharge devices keep the pair from integrating a leftover imbalance."]))

    # INPUT PAIR
    def pair_device(name, side, node, width, fingers, reason):
        gate = "INW" if side == "W" else "INR"
        return nmos(name, node, gate, "TAIL", width, s.unit_l, fingers, reason, s.pair_model)

    def switch(name, side, gate, node, units, reason):
        drain = "DRAINW" if side == "W" else "DRAINR"
        return nmos(name, drain, gate, node, s.switch_w * units, s.switch_l, s.switch_fingers * units, reason)

    main_w = s.main_units * s.unit_w
    sections.append(Section("INPUT PAIR", [
        pair_device("MMAIN_W", "W", "DRAINW", main_w, s.main_units, "twelve units, holds the bend of the step near 2 mV a code"),
        pair_device("MMAIN_R", "R", "DRAINR", main_w, s.main_units, "matches MMAIN_W"),
    ], [f"Low-threshold units at {fmt(s.unit_w)}/{fmt(s.unit_l)} give a step near 5.8 mV with INW near 1 V.",
        "Each unit's switch sits in its drain leg, so its source stays on the tail whether it is on or off",
        "and its gate load on INW and INR does not depend on the code. The main devices need no switch."]))

    def group(title, side, name, count, switch_gate, unit_reason, switch_reason):
        devices = []
        for index in range(count):
            node = f"LEG_{name}_{index}"
            devices.append(pair_device(f"MUNIT_{name}_{index}", side, node, s.unit_w, 1, unit_reason))
            devices.append(switch(f"MSWITCH_{name}_{index}", side, switch_gate, node, 1, switch_reason))
        return Section(title, devices)

    sections.append(group("FIXED SKEW ON THE REFERENCE SIDE", "R", "FIXED_R", s.fixed_units, "VDD",
                          "unit, balance at code 12", "always on"))
    sections.append(group("WELL SIDE DUMMIES", "W", "DUMMY_W", s.fixed_units, "VSS",
                          "unit, evens drain and gate load", "always off"))
    for bit in range(BITS - 1, -1, -1):
        for side, title, gate in (("W", "WELL SIDE", f"BITB[{bit}]"), ("R", "REFERENCE SIDE", f"BIT[{bit}]")):
            sections.append(group(f"TRIM BIT {bit}, {title}", side, f"{side}{bit}", 2 ** bit, gate,
                                  "unit, one step", "short, small drain load"))

    core_wires = [("DRAINW", "5f"), ("DRAINR", "5f"), ("OUTW", "4f"), ("OUTR", "4f"), ("TAIL", "6f")]
    core_wires += [(f"{net}[{bit}]", "4f") for bit in range(BITS) for net in ("BIT", "BITB")]
    sections.append(wire_section(core_wires))
    core, sections = sections, []

    # TRIM LATCHES
    take = [pmos("MPTAKE", "TAKEB", "TAKE", "VDD", 0.84, 0.15, 1, "short for a light TAKE, on while PHI is held low"),
            nmos("MNTAKE", "TAKEB", "TAKE", "VSS", 0.42, 0.15, 1, "minimum")]
    sections.append(Section("TRIM LATCHES", take,
                            ["Each bit is a transparent latch, open while the other latch holds a decision."]))
    for bit in range(BITS):
        hold, holdb, bitn, bitb = f"HOLD[{bit}]", f"HOLDB[{bit}]", f"BIT[{bit}]", f"BITB[{bit}]"
        keep_p, keep_n = f"KEEP_P[{bit}]", f"KEEP_N[{bit}]"
        sections.append(Section(f"TRIM BIT {bit} LATCH", [
            nmos(f"MNPASS{bit}", f"TRIM[{bit}]", "TAKE", hold, 0.42, 0.15, 1, "minimum"),
            pmos(f"MPPASS{bit}", hold, "TAKEB", f"TRIM[{bit}]", 0.42, 0.15, 1, "small gate load on TAKEB"),
            pmos(f"MPHOLD{bit}", holdb, hold, "VDD", 0.84, 0.35, 1, "long channel for leakage"),
            nmos(f"MNHOLD{bit}", holdb, hold, "VSS", 0.42, 0.15, 1, "minimum"),
            pmos(f"MPKEEP{bit}", keep_p, holdb, "VDD", 0.42, 0.35, 1, "weak keeper"),
            pmos(f"MPKEEP_EN{bit}", hold, "TAKE", keep_p, 0.42, 0.15, 1, "off while open, short for a light TAKE"),
            nmos(f"MNKEEP_EN{bit}", hold, "TAKEB", keep_n, 0.42, 0.15, 1, "off while open"),
            nmos(f"MNKEEP{bit}", keep_n, holdb, "VSS", 0.42, 0.15, 1, "weak keeper"),
            pmos(f"MPBIT{bit}", bitn, holdb, "VDD", 4.0, 0.35, 1, "holds the switch gates high against the legs' kick; long channel for leakage"),
            nmos(f"MNBIT{bit}", bitn, holdb, "VSS", 0.42, 0.15, 1, "minimum; the kick pulls the gates down, not up"),
            pmos(f"MPBITB{bit}", bitb, hold, "VDD", 4.0, 0.35, 1, "holds the switch gates high against the legs' kick; long channel for leakage"),
            nmos(f"MNBITB{bit}", bitb, hold, "VSS", 0.42, 0.15, 1, "minimum; the kick pulls the gates down, not up"),
        ]))

    def nand(name, out, top, bottom, bottom_reason="doubled for the stack"):
        stack = f"STACK_{name}"
        return [pmos(f"MPA_{name}", out, top, "VDD", 0.84, 0.35, 1, "long channel for leakage"),
                pmos(f"MPB_{name}", out, bottom, "VDD", 0.84, 0.35, 1, "long channel for leakage"),
                nmos(f"MNA_{name}", out, top, stack, 0.84, 0.15, 1, "doubled for the stack"),
                nmos(f"MNB_{name}", stack, bottom, "VSS", 0.84, 0.15, 1, bottom_reason)]

    # OUTPUT LATCH
    output_reason = "on VSS, so its gate load does not depend on the latch's state"
    sections.append(Section("OUTPUT LATCH", [
        *nand("SET", "TRIPQ", "TRIPB", "OUTW", output_reason),
        *nand("RESET", "TRIPB", "TRIPQ", "OUTR", output_reason),
        pmos("MP_TRIP", "TRIP", "TRIPB", "VDD", 0.84, 0.35, 1, "long channel for leakage"),
        nmos("MN_TRIP", "TRIP", "TRIPB", "VSS", 0.42, 0.15, 1, "drives the trip load"),
    ], ["A NAND set-reset pair holds the decision through reset, when both outputs are high.",
        "OUTW and OUTR drive the bottom NMOS of their stacks and TRIPB and TRIPQ the top ones. A high output's NMOS",
        "then has drain and source at VSS in either state, so each output sees the same load whichever decision is held.",
        "On the top device the output that won last was the lighter one, which gave the drawn core hysteresis."]))

    # VALID
    sections.append(Section("VALID", [
        *nand("DONE", "DONE", "OUTW", "OUTR"),
        pmos("MP_VALIDB", "VALIDB", "DONE", "VDD", 0.84, 0.15, 1, "short for a light DONE, on while PHI is held low"),
        nmos("MN_VALIDB", "VALIDB", "DONE", "VSS", 0.42, 0.15, 1, "minimum"),
        pmos("MP_VALID", "VALID", "VALIDB", "VDD", 0.84, 0.35, 1, "long channel for leakage"),
        nmos("MN_VALID", "VALID", "VALIDB", "VSS", 0.42, 0.15, 1, "drives the other latch's TAKE"),
    ], ["Each output drives one PMOS and one NMOS here, OUTW the top NMOS and OUTR the bottom one. Both outputs are",
        "high at the start of every decision, so this gate is then in the same state whatever the last decision was."]))

    logic_wires = [("TAKEB", "5f"), ("TRIPQ", "2f"), ("TRIPB", "2f"), ("DONE", "2f"), ("VALIDB", "2f")]
    logic_wires += [(f"{net}[{bit}]", "2f") for bit in range(BITS) for net in ("HOLD", "HOLDB")]
    sections.append(wire_section(logic_wires))
    return {"strongarm_core": core, "strongarm_logic": sections}


def wire_section(wires):
    return Section("WIRE ESTIMATES", [Cap(f"CWIRE{index}", node, value) for index, (node, value) in enumerate(wires)])


# SPICE
def area(width, fingers):
    return (f"ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
            f"pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'")


def spice(cell, sections, wires=True):
    lines = [f".subckt {cell} {pin_order(cell)}"]
    for section in sections:
        for device in section.devices:
            if isinstance(device, Mos):
                lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                             f"sky130_fd_pr__{device.model} L={fmt(device.length)} W={fmt(device.width)} nf={device.fingers} "
                             + area(device.width, device.fingers) + " sa=0 sb=0 sd=0 mult=1 m=1")
            elif wires:
                lines.append(f"{device.name} {device.node} VSS {device.value} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# XSCHEM
SYMBOL = {"nfet_01v8": "sky130_fd_pr/nfet_01v8.sym", "nfet_01v8_lvt": "sky130_fd_pr/nfet_01v8_lvt.sym",
          "pfet_01v8": "sky130_fd_pr/pfet_01v8.sym"}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def text(self, x, y, words, size):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, x, y, device):
        attributes = (f"name={device.name}\nL={fmt(device.length)}\nW={fmt(device.width)}\nnf={device.fingers}\nmult=1\n"
                      "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                      "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                      "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                      f"model={device.model}\nspiceprefix=X\n")
        self.lines.append(f"C {{{SYMBOL[device.model]}}} {x} {y} 0 0 {{{attributes}}}")
        top, bottom = (device.source, device.drain) if device.model.startswith("pfet") else (device.drain, device.source)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, device.gate, 0)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, device.body, 1)
        self.text(x - 40, y + 40, device.reason, 0.15)

    def cap(self, x, y, device):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={device.name}\nm=1\nvalue={device.value}\n"
                          "footprint=1206\ndevice=\"ceramic capacitor\"\nlvs_ignore=open}")
        self.label(x, y - 30, device.node, 0)
        self.label(x, y + 30, "VSS", 0)
        self.text(x - 40, y + 40, device.reason, 0.15)


def schematic(cell, sections):
    sheet = Sheet()
    sheet.text(-500, -1000, "Generated by scripts/strongarm_cell.py from its table of devices; edit the script, not this file.", 0.3)
    for index, (pin, kind) in enumerate(PINS[cell]):
        sheet.lines.append(f"C {{devices/{kind}.sym}} -500 {-900 + 40 * index} 0 0 {{name=p{index + 1} lab={pin}}}")
    y = -1100
    for section in sections:
        sheet.text(0, y, section.title, 0.4)
        y += 150
        for index, device in enumerate(section.devices):
            x = 300 * (index % 12)
            row_y = y + 220 * (index // 12)
            (sheet.mos if isinstance(device, Mos) else sheet.cap)(x, row_y, device)
        y += 220 * ((len(section.devices) + 11) // 12)
        for note in section.notes:
            sheet.text(0, y - 60, note, 0.2)
            y += 30
        y += 60
    return "\n".join(sheet.lines) + "\n"


def symbol(cell):
    left = [pin for pin in PINS[cell] if pin[1] != "opin"]
    right = [pin for pin in PINS[cell] if pin[1] == "opin"]
    half = 20 * max(len(left), len(right)) + 10
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -130 {-half} 130 {-half} {{}}", f"L 4 -130 {half} 130 {half} {{}}",
             f"L 4 -130 {-half} -130 {half} {{}}", f"L 4 130 {-half} 130 {half} {{}}",
             "T {@symname} -60 -6 0 0 0.3 0.3 {}", f"T {{@name}} 135 {-half - 20} 0 0 0.2 0.2 {{}}"]
    number = 0
    for pin, kind in PINS[cell]:
        number += 1
        direction = {"iopin": "inout", "ipin": "in", "opin": "out"}[kind]
        column = right if kind == "opin" else left
        y = -half + 20 + 20 * column.index((pin, kind))
        x, tip, flip, text = (150, 130, 1, 125) if kind == "opin" else (-150, -130, 0, -125)
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction} sim_pinnumber={number}}}",
                  f"L 4 {x} {y} {tip} {y} {{}}", f"T {{{pin}}} {text} {y - 4} 0 {flip} 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", choices=CELLS)
    parser.add_argument("--spice", action="store_true", help="write the SPICE subcircuit instead of the schematic")
    parser.add_argument("--symbol", action="store_true", help="write the symbol instead of the schematic")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="change one of the sizes")
    args = parser.parse_args()
    sizes = Sizes()
    for item in args.set:
        name, _, value = item.partition("=")
        current = getattr(sizes, name)
        setattr(sizes, name, type(current)(value))
    sections = design(sizes)[args.cell]
    if args.symbol:
        sys.stdout.write(symbol(args.cell))
    else:
        sys.stdout.write(spice(args.cell, sections) if args.spice else schematic(args.cell, sections))


if __name__ == "__main__":
    main()
