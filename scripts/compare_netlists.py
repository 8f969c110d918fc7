"""Compare two SPICE subcircuits device by device, with or without their order."""
import argparse
import hashlib
import re
import sys
from collections import Counter
from dataclasses import dataclass

LISTED = 20
TOKEN = re.compile(r"""\S+?='[^']*'|\S+?="[^"]*"|\S+""")


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple
    params: tuple
    line: str

    @property
    def signature(self):
        return (self.model, self.params)


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_device(line):
    words = TOKEN.findall(line)
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key.lower()] = " ".join(value.strip("'\"").split())
    if name[0].upper() == "X":
        model, nodes = positional[-1], positional[:-1]
    else:
        model, nodes = name[0].upper(), positional[:2]
        params["value"] = " ".join(positional[2:])
    return Device(name, model, tuple(nodes), tuple(sorted(params.items())), line)


def parse(text, cell=None):
    found = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and found is None and (cell is None or words[1] == cell):
            found = Subcircuit(words[1], words[2:], [])
        elif keyword == ".ends" and found is not None:
            return found
        elif found is not None and not keyword.startswith("."):
            found.devices.append(parse_device(line))
    raise ValueError(f"no complete subcircuit {cell or ''} in the netlist".replace("  ", " "))


def read(path, cell=None):
    with open(path) as handle:
        return parse(handle.read(), cell)


# ORDER-SENSITIVE
def ordered_differences(reference, candidate):
    """Devices compared position by position; internal nets must map one to one."""
    ports = set(reference.ports)
    forward, backward = {}, {}
    differences = []
    for position, (old, new) in enumerate(zip(reference.devices, candidate.devices)):
        problem = None
        if old.signature != new.signature:
            problem = "model or parameters differ"
        elif len(old.nodes) != len(new.nodes):
            problem = "terminal count differs"
        else:
            for old_net, new_net in zip(old.nodes, new.nodes):
                if old_net in ports or new_net in ports:
                    if old_net != new_net:
                        problem = f"{old_net} against {new_net}"
                        break
                elif forward.setdefault(old_net, new_net) != new_net or backward.setdefault(new_net, old_net) != old_net:
                    problem = f"internal net {old_net} against {new_net}"
                    break
        if problem:
            differences.append((position, problem, old.line, new.line))
    if len(reference.devices) != len(candidate.devices):
        differences.append((min(len(reference.devices), len(candidate.devices)), "device count differs",
                            str(len(reference.devices)), str(len(candidate.devices))))
    return differences


# ORDER-INSENSITIVE
# Internal nets are named by their connections, refined round by round (Weisfeiler-Lehman), with the
# ports fixed by name. Both netlists share one colouring so that their colours can be compared.
def digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def colour_nets(subcircuit, rounds):
    ports = set(subcircuit.ports)
    colour = {}
    for device in subcircuit.devices:
        for net in device.nodes:
            colour[net] = digest("port", net) if net in ports else digest("internal")
    history = [len(set(colour.values()))]
    for _ in range(rounds):
        seen = {net: [] for net in colour}
        for device in subcircuit.devices:
            terminals = tuple(colour[net] for net in device.nodes)
            for index, net in enumerate(device.nodes):
                seen[net].append((device.signature, index, terminals))
        colour = {net: digest(colour[net], sorted(seen[net])) for net in colour}
        history.append(len(set(colour.values())))
    return colour, history


def device_keys(subcircuit, colour):
    return Counter((device.signature, tuple(colour[net] for net in device.nodes)) for device in subcircuit.devices)


def unordered_differences(reference, candidate):
    """Devices left over once both sides are matched on model, parameters and net colours.

    The colours are refined until neither side splits its nets further, and the leftovers are
    taken at the first round that has any, since one change recolours more nets every round.
    """
    rounds = 0
    while True:
        old_colour, old_history = colour_nets(reference, rounds)
        new_colour, new_history = colour_nets(candidate, rounds)
        old_keys, new_keys = device_keys(reference, old_colour), device_keys(candidate, new_colour)
        stable = rounds > 0 and old_history[-1] == old_history[-2] and new_history[-1] == new_history[-2]
        if old_keys != new_keys or stable or rounds > 64:
            break
        rounds += 1
    def counterpart(subcircuit):
        return candidate if subcircuit is reference else reference

    differences = []
    for label, keys, other, subcircuit, colour in (("only in the reference", old_keys, new_keys, reference, old_colour),
                                                    ("only in the candidate", new_keys, old_keys, candidate, new_colour)):
        extra = keys - other
        # Name the devices whose own lines changed ahead of their look-alikes
        unchanged = {(device.name, device.nodes, device.signature) for device in counterpart(subcircuit).devices}
        ordered = sorted(subcircuit.devices, key=lambda device: (device.name, device.nodes, device.signature) in unchanged)
        for device in ordered:
            key = (device.signature, tuple(colour[net] for net in device.nodes))
            if extra[key] > 0:
                extra[key] -= 1
                differences.append((label, device.line))
    return differences


def compare(reference, candidate, ordered=False):
    report = []
    if reference.name != candidate.name:
        report.append(f"subcircuit {reference.name} against {candidate.name}")
    if reference.ports != candidate.ports:
        report.append(f"ports differ:\n  {' '.join(reference.ports)}\n  {' '.join(candidate.ports)}")
    leftovers = unordered_differences(reference, candidate)
    for label, line in leftovers[:LISTED]:
        report.append(f"{label}: {line}")
    if len(leftovers) > LISTED:
        report.append(f"and {len(leftovers) - LISTED} more devices")
    if ordered and not report:
        moved = ordered_differences(reference, candidate)
        if moved:
            position, problem, old, new = moved[0]
            report.append(f"{len(moved)} positions differ, the first at {position} ({problem}):\n  {old}\n  {new}")
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference")
    parser.add_argument("candidate")
    parser.add_argument("--cell", help="subcircuit to compare (default: the first in each file)")
    parser.add_argument("--ordered", action="store_true", help="also require the same device order")
    args = parser.parse_args()
    reference, candidate = read(args.reference, args.cell), read(args.candidate, args.cell)
    report = compare(reference, candidate, args.ordered)
    for line in report:
        print(line)
    mode = "in the same order" if args.ordered else "in any order"
    verdict = "differ" if report else "equivalent"
    print(f"{reference.name}: {len(reference.devices)} and {len(candidate.devices)} devices, {verdict} {mode}")
    sys.exit(1 if report else 0)


if __name__ == "__main__":
    main()
