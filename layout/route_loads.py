# Route loads of the channel macro

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# Block pins and the macro nets that they join, where the names differ
BLOCKS = {"sos": {}, "readout": {"out": "mem"}, "bias": {}, "neuron": {}}

# Nets between blocks, each with a route load in the channel's benches
NETS = ["in", "range", "v1", "v2", "it1", "it2", "iq", "ir", "ith", "mem", "ilk", "irf", "req", "ack"]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class LoadError(Exception):
    pass


def value(text):
    """A SPICE number in farads, with or without a scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)f?", text.lower())
    if not match:
        raise LoadError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * (SCALE[match.group(2)] if match.group(2) else 1.0)


def net_loads(text, names=None):
    """Total wiring capacitance on each net of one extracted netlist: every capacitor with the
    net at either end, renamed through names."""
    names = names or {}
    loads = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise LoadError(f"capacitor line too short: {line!r}")
        farads = value(words[3])
        for net in {words[1].lower(), words[2].lower()}:
            net = names.get(net, net)
            loads[net] = loads.get(net, 0.0) + farads
    if not loads:
        raise LoadError("no capacitor in the netlist")
    return loads


def route_loads(macro, blocks):
    """The macro's load on each net less the loads that the blocks' own extractions hold."""
    loads = {}
    for net in NETS:
        if net not in macro:
            raise LoadError(f"net {net} is not in the macro's extraction")
        loads[net] = macro[net] - sum(block.get(net, 0.0) for block in blocks)
    return loads


def main():
    try:
        def read(cell):
            path = EXTRACTED / f"{cell}.spice"
            if not path.is_file():
                raise LoadError(f"{path} is missing (run signoff extract on its configuration)")
            return path.read_text()

        macro = net_loads(read("channel"))
        blocks = [net_loads(read(cell), names) for cell, names in BLOCKS.items()]
        loads = route_loads(macro, blocks)
    except LoadError as error:
        print(f"route_loads: {error}", file=sys.stderr)
        return 1
    for net, farads in loads.items():
        print(f"{net.upper():6s} {farads * 1e15:7.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
