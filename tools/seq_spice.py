#!/usr/bin/env python3
"""Turn Yosys's JSON netlist of the test sequencer into a SPICE subcircuit of kit cells.

The netlist instances sky130_fd_sc_hd cells in the kit's own port order, read from the .subckt
lines of the kit's SPICE file; the cells' definitions are not copied (the simulator supplies them).
Power pins: VPWR and VPB go to the logic supply, VGND and VNB to ground. Anything it does not
understand (a cell missing from the kit, a pin it cannot map, an undriven or doubly driven net, an
untied constant, a garbled file) stops it with a message and a non-zero exit.

    seq_spice.py --json build/seq/test_seq.json --kit KIT.spice --top test_seq --subckt seq \
        [--ports "CLK RST_N ..."] [--supply VDD18] [--ground VSS] -o build/seq/test_seq.spice
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    """Something in the inputs that the generator does not understand."""


def read_kit_ports(path):
    """Map each .subckt name in a SPICE file to its port list (continuation lines joined)."""
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise NetlistError(f"cannot read the kit's SPICE file {path}: {e.strerror}")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports = {}
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    if not ports:
        raise NetlistError(f"no .subckt line in the kit's SPICE file {path}")
    return ports


def spice_name(text):
    """A name that SPICE takes as one node or instance name."""
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


def _bits(value, where):
    if not isinstance(value, list) or not value:
        raise NetlistError(f"{where}: expected a non-empty list of bits, got {value!r}")
    for b in value:
        if isinstance(b, bool) or not isinstance(b, (int, str)):
            raise NetlistError(f"{where}: bad bit {b!r}")
    return value


def convert(netlist, kit_ports, top, subckt, ports=None, supply="VDD18", ground="VSS",
            source="?", kit_path="?"):
    """Return the SPICE text of the subcircuit, or raise NetlistError."""
    if not isinstance(netlist, dict) or not isinstance(netlist.get("modules"), dict):
        raise NetlistError("not a Yosys JSON netlist: no 'modules' object")
    modules = netlist["modules"]
    if top not in modules:
        raise NetlistError(f"module {top!r} not in the netlist (has: {', '.join(sorted(modules)) or 'none'})")
    mod = modules[top]
    if not isinstance(mod, dict) or not isinstance(mod.get("ports"), dict) \
            or not isinstance(mod.get("cells", {}), dict):
        raise NetlistError(f"module {top!r} has no 'ports' object or a bad 'cells' entry")

    # Module ports -> port names (upper case; a bus gives NAME0, NAME1, ...).
    net_of_bit = {}        # bit id -> node name
    drivers = {}           # bit id -> list of what drives it
    used_by = {}           # bit id -> list of what reads it
    derived = []
    for pname, p in mod["ports"].items():
        if not isinstance(p, dict):
            raise NetlistError(f"port {pname!r}: not an object")
        bits = _bits(p.get("bits"), f"port {pname!r}")
        direction = p.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {pname!r}: direction {direction!r} is not input or output")
        for i, b in enumerate(bits):
            node = spice_name(pname).upper() + (str(i) if len(bits) > 1 else "")
            if isinstance(b, str):
                raise NetlistError(f"port {node}: tied to constant {b!r}, not to a net")
            if b in net_of_bit:
                raise NetlistError(f"port {node} is the same net as port {net_of_bit[b]} "
                                   "(a port fed straight from another needs a cell between)")
            net_of_bit[b] = node
            derived.append(node)
            if direction == "input":
                drivers.setdefault(b, []).append(f"input port {node}")
            else:
                used_by.setdefault(b, []).append(f"output port {node}")
    if ports is None:
        ports = derived
    elif sorted(ports) != sorted(derived):
        raise NetlistError("the ports asked for (" + " ".join(ports) + ") differ from the module's ("
                           + " ".join(derived) + ")")
    for rail in (supply, ground):
        if rail in derived:
            raise NetlistError(f"rail {rail} clashes with a module port")

    taken = {n.lower() for n in derived} | {supply.lower(), ground.lower()}

    def fresh(base):
        name, k = base, 1
        while name.lower() in taken:
            name, k = f"{base}_{k}", k + 1
        taken.add(name.lower())
        return name

    # Internal nets: readable names from netnames where Yosys kept one.
    netnames = mod.get("netnames", {})
    if not isinstance(netnames, dict):
        raise NetlistError("'netnames' is not an object")
    named = []
    for nname, n in netnames.items():
        if not isinstance(n, dict) or not isinstance(n.get("bits"), list):
            raise NetlistError(f"netname {nname!r}: no bits")
        if n.get("hide_name", 0):
            continue
        for i, b in enumerate(n["bits"]):
            if isinstance(b, int) and not isinstance(b, bool):
                label = nname + (f"_{i}" if len(n["bits"]) > 1 else "")
                named.append((len(label), label, b))
    for _, label, b in sorted(named):
        if b not in net_of_bit:
            net_of_bit[b] = fresh(spice_name(label))

    def node(b, where):
        if isinstance(b, str):
            if b in ("0", "1"):
                raise NetlistError(f"{where}: constant {b} is not tied by a tie cell")
            raise NetlistError(f"{where}: undriven or unknown bit {b!r}")
        if b not in net_of_bit:
            net_of_bit[b] = fresh(f"n{b}")
        return net_of_bit[b]

    # Cells.
    lines = []
    counts = {}
    inst_taken = set()
    for k, (cname, cell) in enumerate(mod.get("cells", {}).items()):
        if not isinstance(cell, dict) or not isinstance(cell.get("connections"), dict):
            raise NetlistError(f"cell {cname!r}: no connections")
        ctype = cell.get("type")
        if ctype not in kit_ports:
            raise NetlistError(f"cell {cname!r}: type {ctype!r} is not in the kit's SPICE file")
        conns = cell["connections"]
        dirs = dict(cell.get("port_directions", {}) or {})
        box = modules.get(ctype)
        if isinstance(box, dict) and isinstance(box.get("ports"), dict):
            for pin, p in box["ports"].items():
                if isinstance(p, dict) and "direction" in p:
                    dirs.setdefault(pin, p["direction"])
        kit = kit_ports[ctype]
        for pin in conns:
            if pin not in kit:
                raise NetlistError(f"cell {cname!r} ({ctype}): pin {pin} is not a port of the kit cell")
        inst = "X" + (spice_name(cname) if not cell.get("hide_name", 0) else f"c{k}")
        while inst.lower() in inst_taken:
            inst += "_"
        inst_taken.add(inst.lower())
        nodes = []
        for pin in kit:
            where = f"cell {cname!r} ({ctype}) pin {pin}"
            if pin in SUPPLY_PINS:
                nodes.append(supply)
                continue
            if pin in GROUND_PINS:
                nodes.append(ground)
                continue
            direction = dirs.get(pin)
            if pin not in conns:
                if direction == "output":
                    nodes.append(fresh(f"nc_{inst[1:]}_{pin}"))   # unused output, left open
                    continue
                raise NetlistError(f"{where}: not connected and not known to be an output")
            bits = _bits(conns[pin], where)
            if len(bits) != 1:
                raise NetlistError(f"{where}: {len(bits)} bits on a one-bit pin")
            if direction not in ("input", "output"):
                raise NetlistError(f"{where}: direction {direction!r} is unknown")
            n = node(bits[0], where)
            if direction == "output":
                drivers.setdefault(bits[0], []).append(where)
            else:
                used_by.setdefault(bits[0], []).append(where)
            nodes.append(n)
        counts[ctype] = counts.get(ctype, 0) + 1
        lines.append(wrap(" ".join([inst] + nodes + [ctype])))

    for b, readers in used_by.items():
        d = drivers.get(b, [])
        if not d:
            raise NetlistError(f"net {net_of_bit[b]} is undriven (read by {readers[0]})")
    for b, d in drivers.items():
        if len(d) > 1:
            raise NetlistError(f"net {net_of_bit[b]} has {len(d)} drivers: {', '.join(d)}")

    head = [
        f"* Generated by tools/seq_spice.py from {source} (Yosys netlist of module {top}),",
        f"* cell port order from {kit_path}. Do not edit; rebuild with make.",
        wrap(f"{sum(counts.values())} cells: "
             + ", ".join(f"{t.split('__')[-1]}({n})" for t, n in sorted(counts.items())), lead="* "),
        f"* Rails: VPWR, VPB -> {supply}; VGND, VNB -> {ground}.",
        wrap(" ".join([".subckt", subckt] + list(ports) + [supply, ground])),
    ]
    return "\n".join(head + lines + [f".ends {subckt}", ""])


def wrap(text, width=100, lead="+ "):
    """Split a long SPICE line with '+' continuations (lead '* ': a comment over several lines)."""
    first = "* " if lead == "* " else ""
    out, words = [], []
    for w in text.split():
        prefix = first if not out else lead
        if words and len(prefix) + len(" ".join(words + [w])) > width:
            out.append(prefix + " ".join(words))
            words = []
        words.append(w)
    out.append((first if not out else lead) + " ".join(words))
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--json", required=True, help="Yosys write_json netlist")
    ap.add_argument("--kit", required=True, help="the kit's cell SPICE file (for port orders)")
    ap.add_argument("--top", required=True, help="module to convert")
    ap.add_argument("--subckt", required=True, help="name of the SPICE subcircuit")
    ap.add_argument("--ports", help="exact port order (space separated); default: the module's")
    ap.add_argument("--supply", default="VDD18")
    ap.add_argument("--ground", default="VSS")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        try:
            with open(a.json, encoding="utf-8") as f:
                netlist = json.load(f)
        except OSError as e:
            raise NetlistError(f"cannot read {a.json}: {e.strerror}")
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise NetlistError(f"{a.json} is not valid JSON: {e}")
        text = convert(netlist, read_kit_ports(a.kit), a.top, a.subckt,
                       a.ports.split() if a.ports else None, a.supply, a.ground,
                       source=a.json, kit_path=a.kit)
    except NetlistError as e:
        print(f"seq_spice: error: {e}", file=sys.stderr)
        return 1
    with open(a.output, "w", encoding="utf-8") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
