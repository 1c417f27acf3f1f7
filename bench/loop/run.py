# ======================================================================
#  run.py  -  loop bench on schematic cells with extracted wiring
# ======================================================================

import re
import sys
from collections import defaultdict
from pathlib import Path

from model.decks import bench_file
from model.spice import ROOT, SpiceError, environment, run

DECK = ROOT / "bench" / "loop" / "loop.sp"
WIRING = "loop_wiring.spice"

# Nets that the loops run through. The run fails when the extraction has
# no such net, because the deck would then carry no wiring on them.
LOOP_NETS = ["xcore_c8", "xcore_v8", "sum", "vres", "xdac_srep", "xdac_fg"]

SUPPLIES = {"vdd", "vss", "0", "gnd"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


# ----------------------------------------------------------------------
#  Wiring from the extraction
# ----------------------------------------------------------------------

def wiring(netlist):
    """Total capacitance of each net of the flattened extraction, every
    coupling capacitor counted on both of its nets as if to ground."""
    totals = defaultdict(float)
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        value = float(fields[3])
        for net in fields[1:3]:
            totals[net.lower()] += value
    return totals


def deck_node(net):
    """The loop deck's node for a net of the extraction. The deck builds
    the ring from ring_cell at its own top, so the core's nets lose their
    xcore prefix and the cells' inner nets become hierarchical names."""
    if net in SUPPLIES or net.startswith("net_"):
        return None
    if net.startswith("xcore_xcell") or net.startswith("xcore_xdummy"):
        instance, _, inner = net[len("xcore_"):].partition("_")
        return f"{instance}.{inner}"
    if net.startswith("xcore_"):
        return net[len("xcore_"):]
    match = re.match(r"(xdac|xbias|xcomp\d+)_(\w+)$", net)
    if match:
        return f"{match.group(1)}.{match.group(2)}"
    return net


def wiring_lines(totals):
    missing = [net for net in LOOP_NETS if net not in totals]
    if missing:
        raise SpiceError(f"extraction has no net {', '.join(missing)}")
    lines = ["* Wiring of the drawn channel, written by bench/loop/run.py from its extraction"]
    placed = 0.0
    for index, net in enumerate(sorted(totals)):
        node = deck_node(net)
        if node is None:
            continue
        lines.append(f"cwire{index} {node} 0 {totals[net]:.6e}")
        placed += totals[net]
    return lines, placed


# ----------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------

def loop_deck(header):
    out = []
    for line in DECK.read_text().splitlines():
        lower = line.strip().lower()
        if lower.startswith(".lib "):
            out.append(f".include {Path(header).resolve()}")
        elif re.match(r"\.param\s+vdd\s*=", lower):
            continue
        elif lower.startswith(".include") and "../../design/" in line:
            out.append(f".include {(DECK.parent / line.split()[1]).resolve()}")
        elif lower.startswith(".include") and WIRING in line:
            out.append(line)
        elif lower.startswith(".include"):
            out.append(bench_file(DECK.parent / line.split()[1]).rstrip("\n"))
        elif lower == ".control":
            out += [line, "set num_threads=1"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def main():
    try:
        header, netlist, folder = environment()
        totals = wiring(netlist)
        lines, placed = wiring_lines(totals)
        (folder / WIRING).write_text("\n".join(lines) + "\n")
        log = run(folder, "loop", loop_deck(header))
    except SpiceError as error:
        print(f"loop bench: FAIL: {error}", file=sys.stderr)
        return 1

    figures = 0
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) != "crossover_deg":
            print(f"{match.group(1)} = {match.group(2)}")
            figures += 1
    if figures == 0:
        print("loop bench: FAIL: no figure in the ngspice log", file=sys.stderr)
        return 1
    for net in LOOP_NETS:
        print(f"* wiring {net} {totals[net] * 1e15:.2f} fF")
    print(f"* wiring placed on the schematic cells {placed * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
