"""Channel decks with one strike during calibration, from benches/channel.spice."""
import argparse
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "channel.spice"
LEAD = 5e-9  # the strike starts this long after a rising edge


def spice_time(text):
    scale = {"n": 1e-9, "p": 1e-12, "u": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([npu]?)", text)
    if not match:
        raise ValueError(f"unreadable time {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def strike_deck(text, cycle, amp, width):
    """The deck with its strike moved to `cycle` rising edges after the release of RST_N."""
    schedule = re.search(r"^\.param (tper=.*)$", text, re.MULTILINE)
    strike = re.search(r"^\.param strike=\S+ width=\S+$", text, re.MULTILINE)
    if not schedule or not strike:
        raise ValueError("the deck has no schedule or strike parameters")
    params = dict(item.split("=") for item in schedule.group(1).split())
    period, first, release = (spice_time(params[name]) for name in ("tper", "tfirst", "trel"))
    edge = first + (int((release - first) // period) + 1 + cycle) * period
    start = edge + LEAD
    line = schedule.group(0).replace(f"tstrike={params['tstrike']}", f"tstrike={start * 1e9:.4g}n")
    text = text.replace(schedule.group(0), line)
    text = text.replace(strike.group(0), f".param strike={amp * 1e6:g}u width={width * 1e9:g}n")
    return text.replace("* SCHEDULE", f"* SCHEDULE\n* Written by scripts/strike_decks.py: the strike starts {cycle} rising edges after the release.", 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", type=Path)
    parser.add_argument("--cycles", type=int, nargs="+", required=True)
    parser.add_argument("--amp", type=float, default=40e-6)
    parser.add_argument("--width", type=float, default=100e-9)
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    for cycle in args.cycles:
        (args.out / f"channel_{cycle}.spice").write_text(strike_deck(text, cycle, args.amp, args.width))


if __name__ == "__main__":
    main()
