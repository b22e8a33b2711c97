"""One-bit value changes of a VCD, as ngspice's eprvcd writes them, read at any time."""

import re

import numpy as np

SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VARIABLE = re.compile(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end")


class VcdError(ValueError):
    pass


class Trace:
    """Value changes of one-bit signals, read at any time."""

    def __init__(self, changes, end):
        self.changes = changes
        self.end = end

    def names(self):
        return sorted(self.changes)

    def times(self, name):
        if name not in self.changes:
            raise VcdError(f"no signal {name} in the trace")
        return self.changes[name][0]

    def values(self, name):
        if name not in self.changes:
            raise VcdError(f"no signal {name} in the trace")
        return self.changes[name][1]

    def at(self, name, time):
        """Value just after time; -1 for an unknown state."""
        times, values = self.times(name), self.values(name)
        # A femtosecond of slack absorbs the rounding of integer VCD times into seconds.
        index = np.searchsorted(times, time + 1e-15, side="right") - 1
        if index < 0:
            raise VcdError(f"{name} has no value at {time:g} s")
        return int(values[index])

    def edges(self, name, rising=True):
        times, values = self.times(name), self.values(name)
        previous = np.r_[-1, values[:-1]]
        wanted = (values == 1) & (previous == 0) if rising else (values == 0) & (previous == 1)
        return times[wanted]

    def word(self, names, time):
        """Unsigned value of a bus given most significant bit first; -1 if a bit is unknown."""
        value = 0
        for name in names:
            bit = self.at(name, time)
            if bit < 0:
                return -1
            value = 2 * value + bit
        return value

    def word_changes(self, names):
        """Times at which a bus changes, with its new value; the first entry is its start."""
        times = np.unique(np.concatenate([self.times(name) for name in names]))
        values = np.array([self.word(names, time) for time in times])
        keep = np.r_[True, values[1:] != values[:-1]]
        return times[keep], values[keep]


def read_vcd(text):
    match = TIMESCALE.search(text)
    if not match:
        raise VcdError("no timescale in the VCD")
    unit = int(match.group(1)) * SCALE[match.group(2)]
    codes = {code: name for code, name in VARIABLE.findall(text)}
    if not codes or "$enddefinitions" not in text:
        raise VcdError("no one-bit variables in the VCD")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    changes = {name: ([], []) for name in codes.values()}
    time = None
    for token in body.split():
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise VcdError(f"unreadable VCD time {token!r}")
            time = int(token[1:]) * unit
        elif token == "$dumpvars":
            time = 0.0 if time is None else time
        elif token == "$end":
            continue
        elif token[0] in "01xXzZ" and token[1:] in codes:
            if time is None:
                raise VcdError("a value change comes before any time")
            state = {"0": 0, "1": 1}.get(token[0], -1)
            times, values = changes[codes[token[1:]]]
            if times and times[-1] == time:
                values[-1] = state
            else:
                times.append(time)
                values.append(state)
        else:
            raise VcdError(f"unreadable VCD token {token!r}")
    if time is None:
        raise VcdError("the VCD holds no time")
    arrays = {name: (np.array(times, dtype=float), np.array(values, dtype=int))
              for name, (times, values) in changes.items()}
    empty = [name for name, (times, _) in arrays.items() if times.size == 0]
    if empty:
        raise VcdError(f"signals with no value: {empty}")
    return Trace(arrays, time)
