"""Switching activity of each bit of one VCD scope, for OpenROAD's power report."""

import re

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class VcdError(Exception):
    pass


def timescale(header):
    match = re.search(r"\$timescale\s+(1|10|100)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
    if not match:
        raise VcdError("no timescale")
    return int(match.group(1)) * UNITS[match.group(2)]


def scope_variables(header, scope):
    """Identifier code to (name, width, lsb) for the variables declared directly in scope."""
    path = []
    variables = {}
    for token in re.finditer(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        kind, body = token.group(1), token.group(2).split()
        if kind == "scope":
            if len(body) != 2:
                raise VcdError(f"garbled scope: {token.group(0)!r}")
            path.append(body[1])
        elif kind == "upscope":
            if not path:
                raise VcdError("upscope without a scope")
            path.pop()
        elif ".".join(path) == scope:
            if len(body) not in (4, 5):
                raise VcdError(f"garbled variable: {token.group(0)!r}")
            if body[0] == "parameter":
                continue
            width, code, name = int(body[1]), body[2], body[3]
            lsb = 0
            if len(body) == 5:
                bounds = re.fullmatch(r"\[(\d+):(\d+)\]", body[4])
                if not bounds:
                    raise VcdError(f"garbled range: {body[4]!r}")
                msb, lsb = int(bounds.group(1)), int(bounds.group(2))
                if msb - lsb + 1 != width:
                    raise VcdError(f"{name}: range {body[4]} against width {width}")
            variables[code] = (name, width, lsb)
    if path:
        raise VcdError("scope left open")
    if not variables:
        raise VcdError(f"no variables in scope {scope}")
    return variables


def bit_names(name, width, lsb):
    if width == 1:
        return [name]
    return [f"{name}[{lsb + index}]" for index in reversed(range(width))]


def vcd_activity(text, scope):
    """Per bit: (toggles per second, fraction of the time high) over the dumped time span."""
    head, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise VcdError("no end of definitions")
    unit = timescale(head)
    variables = scope_variables(head, scope)

    bits = {}
    for code, (name, width, lsb) in variables.items():
        bits[code] = bit_names(name, width, lsb)
    value = {name: None for names in bits.values() for name in names}
    since = {name: None for name in value}
    toggles = {name: 0 for name in value}
    high = {name: 0 for name in value}

    time = None
    first = None

    def change(name, new):
        old = value[name]
        if old == "1" and since[name] is not None:
            high[name] += time - since[name]
        if old in ("0", "1") and new in ("0", "1") and old != new:
            toggles[name] += 1
        value[name] = new
        since[name] = time

    for line in body.split("$end", 1)[-1].split("\n"):
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            if not line[1:].isdigit():
                raise VcdError(f"garbled time: {line!r}")
            new_time = int(line[1:])
            if time is not None and new_time < time:
                raise VcdError(f"time runs backwards at {line!r}")
            time = new_time
            if first is None:
                first = time
            continue
        if line[0] in "bB":
            parts = line[1:].split()
            if len(parts) != 2 or not re.fullmatch(r"[01xzXZ]+", parts[0]):
                raise VcdError(f"garbled vector change: {line!r}")
            digits, code = parts
            if code not in bits:
                continue
            if time is None:
                raise VcdError(f"value before the first time: {line!r}")
            names = bits[code]
            fill = digits[0] if digits[0] in "xzXZ" else "0"
            digits = digits.rjust(len(names), fill)[-len(names):]
            for name, digit in zip(names, digits.lower()):
                change(name, digit)
        elif line[0] in "01xzXZ":
            if line[1:] in bits:
                if time is None:
                    raise VcdError(f"value before the first time: {line!r}")
                change(bits[line[1:]][0], line[0].lower())
        elif line[0] in "rRsS":
            continue
        else:
            raise VcdError(f"garbled value change: {line!r}")

    if first is None or time == first:
        raise VcdError("the dump spans no time")
    span = (time - first) * unit
    activity = {}
    for name in value:
        if value[name] == "1" and since[name] is not None:
            high[name] += time - since[name]
        activity[name] = (toggles[name] / span, high[name] * unit / span)
    return activity, span
