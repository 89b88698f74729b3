#!/usr/bin/env python3
"""Wiring resistance of the drawn core, from the shapes layout/core.py records.

`estimate GEOMETRY -o WIRING` reads the record (JSON) that layout/core.py writes beside the GDS and
the kit's sheet and via resistances (typical and high), prints the set and replica chains' link
sums and their share of each chain, and writes the 10 mA path's resistances as a SPICE
subcircuit (core_wiring) for charger_analog and the benches to include. `scale NETLIST FACTOR -o
OUT` writes a copy of an extracted netlist with every metal resistor's resistance times FACTOR.
`moves DRAWN
DOUBLED` compares the figures of two `signoff sim` spec folders (the wiring as drawn and doubled):
full scale must move by less than 0.2 % and the replica error by less than 0.5 point. A record,
netlist or run that can't be read fails with a message and exit status 1, as does a move too large.
"""

import argparse
import json
import math
import os
import pathlib
import re
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/r+c")
SHEETS = {"met1": "rm1", "met2": "rm2", "met3": "rm3", "met4": "rm4", "met5": "rm5"}
CUTS = {"via1": "rcvia", "via2": "rcvia2", "via3": "rcvia3", "via4": "rcvia4"}
SET_OHM, REP_OHM = 10 * 625.0, 40 * 625.0
SHARE_LIMIT = 0.1      # percent of each chain
K_SHARE = 1.25         # K's current over the set current (40 + 10 uA at full scale)

# Routes of the top level, not drawn in the core: (layer, width, length) in um
VDD_ROUTE = ("met5", 20.0, 300.0)
BAT_ROUTE = ("met5", 20.0, 300.0)
STRAP_W = 60.0          # SNSF to PS, met5, with a via4 array of STRAP_VIA4 at each end
STRAP_VIA4 = 200


class Garbled(Exception):
    pass


def kit_values(path):
    """The .param values of one of the kit's r+c files, {name: value}."""
    values = {}
    with open(path) as f:
        for line in f:
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?![\w.])", line):
                values[name] = float(value)
    need = list(SHEETS.values()) + list(CUTS.values())
    missing = [n for n in need if n not in values]
    if missing:
        raise Garbled(f"{path}: no {', '.join(missing)}")
    return values


def parallel_sheet(kit, layers):
    """Sheet resistance of metals on top of each other, joined all along."""
    return 1.0 / sum(1.0 / kit[SHEETS[layer]] for layer in layers)


def fed_line(x0, x1, feeds):
    """A line from x0 to x1 loaded evenly and fed at equal potential at the points feeds: the
    average drop per ampere of its total current, in units of the line's ohm per um (the metal),
    and each feed's share of the current (for the feeds' own resistance, sum(share**2) x R)."""
    length = x1 - x0
    if length <= 0 or not feeds:
        raise Garbled("a line with no length or no feed")
    points = sorted(min(max(f, x0), x1) for f in feeds)
    metal = (points[0] - x0) ** 3 / 3 + (x1 - points[-1]) ** 3 / 3
    metal += sum((b - a) ** 3 / 12 for a, b in zip(points, points[1:]))
    shares = []
    for i, p in enumerate(points):
        left = (p - x0) if i == 0 else (p - points[i - 1]) / 2
        right = (x1 - p) if i == len(points) - 1 else (points[i + 1] - p) / 2
        shares.append((left + right) / length)
    return metal / length ** 2, shares


def kelvin_bar(legs, drain):
    """Average drop along a bar from its legs (equal currents) to the drain at x = drain, per
    ampere, in units of the bar's ohm per um."""
    n = len(legs)
    if n == 0:
        raise Garbled("a Kelvin bar with no leg")
    total = 0.0
    for side in (sorted(x for x in legs if x > drain), sorted((x for x in legs if x < drain), reverse=True)):
        last, beyond = drain, len(side)
        for x in side:
            # the segment up to this leg carries the current of every leg at or beyond it
            total += abs(x - last) * beyond / n * beyond
            beyond -= 1
            last = x
    return total / n


def chain_parts(geo, kit, chain):
    """(simulated ohm, estimated ohm) of a chain's own wiring: the marked links carry the
    metal in the extraction; the heads' stubs and vias, and the replica's route, are estimated."""
    rn = geo["rnet"]
    links = [g for g in rn["links"] if g["chain"] == chain]
    ends = [g for g in rn["ends"] if g["chain"] == chain]
    if not links or not ends:
        raise Garbled(f"no links or ends of chain {chain}")
    metal = sum(kit["rm3"] * g["length"] / g["width"] for g in links)
    # A head's stub counts as met1 alone, as Magic's resistance extraction of a test cell has it;
    # the met2 beside it, joined by via1 all along, would halve it.
    stub = kit["rm1"]
    rest = sum(stub * g["stub_length"] / g["stub_width"] + kit["rcvia"] / g["via1"] + kit["rcvia2"] / g["via2"]
               for g in ends)
    if chain == "R":
        route = geo["rs_route"]
        esc = rn["rs_escape"]
        rest += kit["rm3"] * (esc["length"] / esc["width"] + route["block"][0] / route["block"][1]
                              + route["riser"][1] / route["riser"][0])
        rest += kit["rcvia2"] / route["via2"]
    return metal, rest


def kelvin_parts(geo, kit):
    """Estimated ohm of the K network that the extraction (one node) leaves out: the bar's drop
    to the chains' end and the legs' end vias."""
    rn = geo["rnet"]
    bar = rn["bars"]["K"]
    legs = [g for g in rn["legs"] if g["side"] == 1]
    drain = bar["drain"]
    per_um = parallel_sheet(kit, ("met3", "met4")) / bar["height"]
    vias = sum(kit["rcvia"] / g["via1"] + kit["rcvia2"] / g["via2"] for g in legs) / len(legs) ** 2
    return kelvin_bar(bar["legs"], drain) * per_um + vias


def ps_terms(geo):
    """The PS path in the core as seen by the pass on average: (squares of met4, squares of met2
    at 1 um, coefficient of rcvia2, coefficient of rcvia3)."""
    ps = geo["ps"]
    rows = ps["rows"]
    if not rows:
        raise Garbled("no pass row")
    m2 = c2 = c3 = 0.0
    for r in rows:
        metal, shares = fed_line(r["x0"], r["x1"], r["feeds"])
        stacks = len(r["feeds"]) - 1
        if stacks < 1:
            raise Garbled("a pass row with no feed from the sheet")
        m2 += metal / r["width"]
        c2 += sum(s * s for s in shares[1:]) / (r["via2"] / stacks)
        c3 += sum(s * s for s in shares[1:]) / (r["via3"] / stacks)
    n = len(rows)
    sheet = ps["sheet"]
    # an even load over the sheet fed along one edge, and the spreading from the strap's end
    m4 = sheet["height"] / sheet["width"] / 3 + math.log(sheet["width"] / STRAP_W) / math.pi
    return m4, m2 / n ** 2, c2 / n ** 2, c3 / n ** 2


def bat_terms(geo):
    """The pass drain to the BAT port: (squares of met2 at 1 um, squares of met3, coefficient of
    rcvia2)."""
    bat = geo["bat"]
    rows = bat["rows"]
    if not rows:
        raise Garbled("no pass row")
    m2 = sum(fed_line(r["x0"], r["x1"], r["feeds"])[0] / r["width"] for r in rows)
    n = len(rows)
    spine = bat["spine"]
    # the spine, tapped evenly by the rows, carries the port's current from its middle
    m3 = spine["length"] / spine["width"] / 12
    return m2 / n ** 2, m3, 1.0 / spine["via2"] / n


def strap_length(geo):
    (px, py), (sx, sy) = geo["ps"]["sheet"]["port"], geo["ps"]["sheet"]["snsf"]
    return abs(px - sx) + abs(py - sy)


def ohm(kit, terms):
    """Ohm of [(kind, name, amount)]: ("sheet", layer, squares) or ("cut", layer, 1/count)."""
    return sum(kit[SHEETS[n]] * a if k == "sheet" else kit[CUTS[n]] * a for k, n, a in terms)


def path_terms(geo):
    m4, m2, c2, c3 = ps_terms(geo)
    b2, b3, bc2 = bat_terms(geo)
    return {
        "vdd": [("sheet", VDD_ROUTE[0], VDD_ROUTE[2] / VDD_ROUTE[1])],
        "strap": [("sheet", "met5", strap_length(geo) / STRAP_W), ("cut", "via4", 2.0 / STRAP_VIA4)],
        "ps": [("sheet", "met4", m4), ("sheet", "met2", m2), ("cut", "via2", c2), ("cut", "via3", c3)],
        "bat": [("sheet", "met2", b2), ("sheet", "met3", b3), ("cut", "via2", bc2)],
        "pad": [("sheet", BAT_ROUTE[0], BAT_ROUTE[2] / BAT_ROUTE[1])],
    }


def spice(geo, source):
    """The core_wiring subcircuit; every resistance follows the corner through the kit's devices
    and via parameters, and scales with wiring_scale."""
    t = path_terms(geo)
    lines = [f"* Generated by tools/wiring_estimate.py from {source} (layout/core.py); do not edit",
             "* The 10 mA path of the drawn core and of its routes to the pads. wiring_scale multiplies",
             "* every resistance (1: as drawn).",
             ".param wiring_scale=1",
             ".subckt core_wiring VDD VDDF SNSF PS BATC BAT"]
    model = {"met2": "m2", "met3": "m3", "met4": "m4", "met5": "m5"}
    width = 10.0

    def chain(prefix, a, b, terms, about):
        lines.append(f"* {about}")
        nodes = [a] + [f"{prefix.lower()}{i}" for i in range(1, len(terms))] + [b]
        for i, (kind, name, amount) in enumerate(terms):
            n0, n1 = nodes[i], nodes[i + 1]
            if kind == "sheet":
                lines.append(f"R{prefix}{i + 1} {n0} {n1} sky130_fd_pr__res_generic_{model[name]} "
                             f"w={{{width:g}/wiring_scale}} l={amount * width:.6g}")
            else:
                lines.append(f"R{prefix}{i + 1} {n0} {n1} {{wiring_scale*{CUTS[name]}*{amount:.6g}}}")

    chain("WVDD", "VDD", "VDDF", t["vdd"], "VDD pad to VDDF: the top level's met5 route, not drawn in the core")
    chain("WSNS", "SNSF", "psa", t["strap"],
          f"SNSF to the PS port: the top level's met5 strap, {STRAP_W:g} um wide, "
          f"{strap_length(geo):.0f} um between the ports")
    chain("WPS", "psa", "PS", t["ps"], "PS in the core: the met4 sheet, its via3 and via2 feeds and the rows' "
          "source bars between feeds, as the pass sees them on average")
    chain("WBS", "BATC", "bata", t["bat"], "pass drain to the BAT port: the rows' drain bars, their via2 and the "
          "BAT spine")
    chain("WBAT", "bata", "BAT", t["pad"], "BAT port to the pad: the top level's met5 route, not drawn in the core")
    lines.append(".ends core_wiring")
    return "\n".join(lines) + "\n"


def report(geo, kits):
    """Lines that make layout prints; fails (Garbled) if a chain's share reaches the limit."""
    out = []
    worst = {}
    for corner, kit in kits.items():
        # the K network carries the set and the replica current (1.25 x the set current): it
        # adds to the set chain's drop as 1.25 x its resistance; the replica's source follows
        # K's node, so it leaves the replica's ratio alone
        k_eff = kelvin_parts(geo, kit)
        for chain, name, total in (("T", "Rset", SET_OHM), ("R", "Rrep", REP_OHM)):
            metal, rest = chain_parts(geo, kit, chain)
            shared = K_SHARE * k_eff if chain == "T" else 0.0
            share = 100 * (metal + rest + shared) / total
            more = f", {shared:.3f} ohm K network" if chain == "T" else ""
            out.append(f"{name} links at {corner}: {metal + rest + shared:.3f} ohm ({share:.4f} % of {total:.0f} ohm): "
                       f"{metal:.3f} ohm marked metal (in the extraction), {rest:.3f} ohm stubs, vias and routes"
                       f"{more} (estimated, not simulated)")
            worst[name] = max(worst.get(name, 0.0), share)
        terms = path_terms(geo)
        out.append(f"10 mA path at {corner}: " + ", ".join(f"{n} {ohm(kit, terms[n]):.4f} ohm" for n in terms))
    for name, share in worst.items():
        if share >= SHARE_LIMIT:
            raise Garbled(f"{name}'s links are {share:.4f} % of the chain, not below {SHARE_LIMIT} %")
    return out


def scale(text, factor):
    """An extracted netlist with every metal resistor's resistance times factor (ngspice's
    resistor scale, which leaves its w and l, and so its match to the schematic, alone)."""
    count = 0
    lines = []
    for line in text.splitlines():
        if re.search(r"\bsky130_fd_pr__res_generic_m\d\b", line, re.I):
            if re.search(r"\bscale\s*=", line, re.I):
                raise Garbled(f"a metal resistor already scaled: {line}")
            line = f"{line} scale={factor:g}"
            count += 1
        lines.append(line)
    if not count:
        raise Garbled("no metal resistor found")
    return "\n".join(lines) + "\n", count


# figure: (what, how its move is measured, the largest move allowed)
MOVES = {"ichg_ma": ("full scale", "%", 0.2), "rep_err_pct": ("replica error", "point", 0.5)}


def figures(path):
    """{name: value} of the lines "name = number" in a run's log."""
    found = {}
    with open(path) as f:
        for line in f:
            m = re.fullmatch(r"\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*", line)
            if m:
                found[m.group(1)] = float(m.group(2))
    return found


def moves(drawn, doubled):
    """[(run, what, drawn value, doubled value, move, unit, limit)] over the runs of two spec
    folders; a run or a figure that one of them lacks fails."""
    out = []

    def runs(folder):
        # a run's folder may carry the wiring_scale it was run at
        return {pathlib.Path(re.sub(r"_wiring_scale_[^/_]+", "", str(p.relative_to(folder)))): p
                for p in pathlib.Path(folder).rglob("run.log")}

    mine, theirs = runs(drawn), runs(doubled)
    if not mine:
        raise Garbled(f"no run in {drawn}")
    for run in sorted(mine):
        a = figures(mine[run])
        other = theirs.get(run, pathlib.Path(doubled) / run)
        if not other.exists():
            raise Garbled(f"{other} is missing")
        b = figures(other)
        names = [n for n in MOVES if n in a]
        if not names:
            raise Garbled(f"{pathlib.Path(drawn) / run}: no figure of {', '.join(MOVES)}")
        for name in names:
            if name not in b:
                raise Garbled(f"{other}: no {name}")
            what, unit, limit = MOVES[name]
            move = 100 * (b[name] / a[name] - 1) if unit == "%" else b[name] - a[name]
            out.append((str(run.parent), what, a[name], b[name], move, unit, limit))
    return out


def load(path):
    with open(path) as f:
        try:
            geo = json.load(f)
        except json.JSONDecodeError as problem:
            raise Garbled(f"not JSON: {problem}") from None
    for key in ("rnet", "ps", "bat", "rs_route"):
        if key not in geo:
            raise Garbled(f"no {key} in the record")
    return geo


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="command", required=True)
    est = sub.add_parser("estimate")
    est.add_argument("geometry")
    est.add_argument("-o", "--output", required=True)
    est.add_argument("--kit", default=KIT, help="the kit's r+c folder")
    scl = sub.add_parser("scale")
    scl.add_argument("netlist")
    scl.add_argument("factor", type=float)
    scl.add_argument("-o", "--output", required=True)
    mov = sub.add_parser("moves")
    mov.add_argument("drawn")
    mov.add_argument("doubled")
    args = ap.parse_args(argv)
    try:
        if args.command == "estimate":
            geo = load(args.geometry)
            kits = {"typical": kit_values(os.path.join(args.kit, "res_typical__cap_typical.spice")),
                    "res high": kit_values(os.path.join(args.kit, "res_high__cap_high.spice"))}
            lines = report(geo, kits)
            text = spice(geo, args.geometry)
            text = text.replace("\n.param", "\n" + "".join(f"* report: {line}\n" for line in lines) + ".param", 1)
            with open(args.output, "w") as f:
                f.write(text)
            for line in lines:
                print(line)
            print(f"wiring_estimate: wrote {args.output}")
        elif args.command == "moves":
            over = 0
            for run, what, a, b, move, unit, limit in moves(args.drawn, args.doubled):
                bad = abs(move) >= limit
                over += bad
                print(f"{run}: {what} {a:.6g} -> {b:.6g}, moved {move:+.4f} {unit} "
                      f"({'not ' if bad else ''}below {limit:g} {unit})")
            if over:
                raise Garbled(f"{over} figure(s) moved too far with the wiring doubled")
        else:
            with open(args.netlist) as f:
                text, count = scale(f.read(), args.factor)
            with open(args.output, "w") as f:
                f.write(text)
            print(f"wiring_estimate: {count} metal resistors scaled by {args.factor:g} in {args.output}")
    except (OSError, Garbled, KeyError, TypeError, ValueError) as problem:
        print(f"wiring_estimate: {problem!r}" if isinstance(problem, KeyError) else f"wiring_estimate: {problem}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
