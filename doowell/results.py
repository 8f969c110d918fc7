"""Reading what ngspice writes: wrdata tables, numbers with scale suffixes and .param lines."""
import re
from pathlib import Path

import numpy as np

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class ResultError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ResultError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def deck_params(path):
    """The numeric .param values of a deck; a brace expression is not a number and fails when asked for."""
    path = Path(path)
    if not path.exists():
        raise ResultError(f"no deck {path}")
    params = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".param"]:
            for item in words[1:]:
                name, _, value = item.partition("=")
                params[name.lower()] = value
    return params


def param(params, name):
    if name not in params:
        raise ResultError(f"no .param {name}")
    return spice_number(params[name])


def read_wrdata(path, wanted):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise ResultError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ResultError(f"{path} holds no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ResultError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ResultError(f"{path}: rows do not match the {len(names)} names of its header")
    columns = {}
    for name in wanted:
        if name.lower() not in names:
            raise ResultError(f"{path}: no vector {name}")
        columns[name] = data[:, names.index(name.lower())]
    return columns
