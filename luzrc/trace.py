# ==============================================================================
# trace.py     logic traces from ngspice's eprvcd
# ==============================================================================

import re
from pathlib import Path

import numpy as np

_VAR = re.compile(r"\$var\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end")
_SCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path) -> dict:
    """Every one-bit signal of a VCD as (times, values), values 0, 1 or -1 for x/z."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace file {path}")
    text = path.read_text(errors="replace")
    scale = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not scale or scale.group(2) not in _SCALES:
        raise ValueError(f"{path}: no readable $timescale")
    unit = int(scale.group(1)) * _SCALES[scale.group(2)]
    if "$enddefinitions" not in text:
        raise ValueError(f"{path}: no $enddefinitions")
    head, body = text.split("$enddefinitions", 1)

    names = {}
    for width, code, name in _VAR.findall(head):
        if width != "1":
            raise ValueError(f"{path}: signal {name} is {width} bits wide")
        names[code] = name
    if not names:
        raise ValueError(f"{path}: no signals")

    changes = {code: ([], []) for code in names}
    now = None
    for token in body.split():
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError as err:
                raise ValueError(f"{path}: bad time {token}") from err
            continue
        value, code = token[0], token[1:]
        if value not in "01xXzZ" or code not in changes:
            raise ValueError(f"{path}: unreadable change {token!r}")
        if now is None:
            now = 0.0
        times, values = changes[code]
        times.append(now)
        values.append(int(value) if value in "01" else -1)

    return {names[code]: (np.array(t, float), np.array(v, int))
            for code, (t, v) in changes.items()}


def value_at(signal, when) -> np.ndarray:
    """A signal's value just before each time in WHEN."""
    times, values = signal
    if len(times) == 0:
        raise ValueError("signal has no value")
    index = np.searchsorted(times, np.asarray(when, float), side="left") - 1
    if np.any(index < 0):
        raise ValueError("asked for a value before the signal's first change")
    return values[index]


def rising_edges(signal) -> np.ndarray:
    times, values = signal
    previous = np.concatenate(([-1], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def bus_at(signals, stem, width, when) -> np.ndarray:
    """An unsigned bus STEM<width-1>..STEM0 sampled just before each time."""
    total = np.zeros(len(np.atleast_1d(when)), dtype=np.int64)
    for bit in range(width):
        name = f"{stem}{bit}"
        if name not in signals:
            raise ValueError(f"trace has no signal {name}")
        values = value_at(signals[name], when)
        if np.any(values < 0):
            raise ValueError(f"{name} is unknown at a sampled time")
        total |= values.astype(np.int64) << bit
    return total


def bit_at(signals, name, when) -> np.ndarray:
    """A one-bit signal sampled just before each time; unknown fails."""
    if name not in signals:
        raise ValueError(f"trace has no signal {name}")
    values = value_at(signals[name], when)
    if np.any(values < 0):
        raise ValueError(f"{name} is unknown at a sampled time")
    return values.astype(np.int64)
