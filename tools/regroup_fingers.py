#!/usr/bin/env python3
"""Regroup the one-device-a-finger MOS lines of an extracted netlist into multi-finger devices.

Fingers in parallel (same unordered source/drain pair, gate, body, model, w and l) become one
device with W = the sum of their widths, nf = their count, and ad, as, pd, ps summed, at most
--max-nf fingers a device (the pass's 1000 fingers become 10 devices of nf=100, as in the
schematic, each with its own mismatch draw). Every other line (capacitors, resistors, ports) is
kept as it is. A netlist that can't be read fails with a message and exit status 1.
"""

import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class Garbled(Exception):
    pass


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Garbled("a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [i for i, w in enumerate(words) if MOS.fullmatch(w)]
    if not models:
        return None
    i = models[0]
    if i != 5:
        raise Garbled(f"a MOS line without four nodes: {line}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise Garbled(f"a MOS parameter without a value: {line}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise Garbled(f"a MOS parameter that is not a number: {line}") from None
    for key in ("w", "l"):
        if key not in params:
            raise Garbled(f"a MOS line without {key}: {line}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1:
        raise Garbled(f"a MOS line that is already grouped: {line}")
    return (words[0], *words[1:5], words[5], params)


def fmt(value):
    return f"{value:.6g}"


def regroup(text, max_nf=100):
    lines = logical_lines(text)
    subckts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckts) != 1 or len(ends) != 1 or ends[0] < subckts[0]:
        raise Garbled("the netlist must hold exactly one .subckt ... .ends")
    groups = {}
    order = []
    kept = []
    for n, line in enumerate(lines):
        mos = parse_mos(line) if subckts[0] < n < ends[0] else None
        if mos is None:
            kept.append(line)
            continue
        _, d, g, s, b, model, p = mos
        key = (tuple(sorted((d, s))), g, b, model.lower(), round(p["w"], 4), round(p["l"], 4))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(mos)
    if not groups:
        raise Garbled("no MOS device found")
    out = []
    count = 0
    for key in order:
        fingers = groups[key]
        for start in range(0, len(fingers), max_nf):
            part = fingers[start:start + max_nf]
            # drain: the net that most fingers have as their drain
            drains = [f[1] for f in part]
            d = max(sorted(set(drains)), key=drains.count)
            s = key[0][0] if key[0][1] == d else key[0][1]
            ad = as_ = pd = ps = 0.0
            for f in part:
                p = f[6]
                same = f[1] == d
                ad += p.get("ad" if same else "as", 0.0)
                as_ += p.get("as" if same else "ad", 0.0)
                pd += p.get("pd" if same else "ps", 0.0)
                ps += p.get("ps" if same else "pd", 0.0)
            w = sum(f[6]["w"] for f in part)
            count += 1
            out.append(f"XG{count} {d} {key[1]} {s} {key[2]} {part[0][5]} ad={fmt(ad)} pd={fmt(pd)} "
                       f"as={fmt(as_)} ps={fmt(ps)} w={fmt(w)} l={fmt(key[5])} nf={len(part)}")
    at = kept.index(next(line for line in kept if line.lower().startswith(".subckt"))) + 1
    return "\n".join(kept[:at] + out + kept[at:]) + "\n", count, sum(len(g) for g in groups.values())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("input")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--max-nf", type=int, default=100)
    args = ap.parse_args(argv)
    try:
        with open(args.input) as f:
            text = f.read()
        result, devices, fingers = regroup(text, args.max_nf)
    except (OSError, Garbled) as problem:
        print(f"regroup_fingers: {args.input}: {problem}", file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(result)
    print(f"regroup_fingers: {fingers} fingers -> {devices} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
