# ======================================================================
#  decks.py  -  channel benches on transistors or on the model
# ======================================================================

import re
from pathlib import Path

from .spice import ROOT, SpiceError, osdi_lines

CHANNEL_PORTS = (
    [f"pd{k}" for k in range(16)] + ["pdark", "ibias"]
    + [f"code{k}" for k in range(4)] + [f"win{k}" for k in range(16)] + ["vdd", "vss"]
)


def channel_level():
    """The channel's own subcircuit, without the includes of its blocks."""
    text = (ROOT / "design" / "speckcentroid.spice").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def model_level(card):
    """The model standing where the channel stands."""
    ports = " ".join(CHANNEL_PORTS)
    return (osdi_lines() + card
            + f".subckt speckcentroid {ports}\n"
            + f"nmodel {ports} speckcentroid_model\n"
            + ".ends speckcentroid\n")


def defines_channel(netlist):
    """True when the netlist holds the channel itself (the drawn macro)."""
    path = Path(netlist)
    return path.exists() and re.search(r"^\.subckt\s+speckcentroid\b", path.read_text(),
                                       re.IGNORECASE | re.MULTILINE) is not None


def bench_file(path):
    """A bench file with the bench files that it includes copied in."""
    out = []
    for line in path.read_text().splitlines():
        if line.strip().lower().startswith(".include"):
            out.append(bench_file(path.parent / line.split()[1]).rstrip("\n"))
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(out) + "\n"


def channel_deck(bench, header, netlist=None, card=None, values=None):
    """Bench deck BENCH (a path under bench/) with the kit's corner from
    HEADER and either the transistor channel (NETLIST) or the model (CARD).
    VALUES replaces the deck's own .param lines of those names."""
    if (netlist is None) == (card is None):
        raise ValueError("give either a netlist or a model card")
    path = ROOT / bench
    out = []
    replaced = {"lib": 0, "channel": 0}
    in_ic = False
    for line in path.read_text().splitlines():
        lower = line.strip().lower()
        in_ic = lower.startswith(".ic") or (in_ic and lower.startswith("+"))
        if lower.startswith(".lib "):
            out.append(f".include {Path(header).resolve()}")
            replaced["lib"] += 1
        elif lower.startswith(".include") and "speckcentroid.spice" in lower:
            if netlist is not None:
                out.append(f".include {Path(netlist).resolve()}")
                if not defines_channel(netlist):
                    out.append(channel_level())
            else:
                out.append(model_level(card))
            replaced["channel"] += 1
        elif lower.startswith(".include"):
            # bench files are copied in, with the project's root filled in
            out.append(bench_file(path.parent / line.split()[1]))
        elif re.match(r"\.param\s+vdd\s*=", lower):
            # the corner's supply comes with the header
            continue
        elif values and lower.startswith(".param"):
            names = re.findall(r"(\w+)\s*=", line)
            given = [name for name in names if name in values]
            if given and len(given) != len(names):
                raise SpiceError(f"{bench}: {line} sets more than {', '.join(given)}")
            out.append(f".param {' '.join(f'{n}={values[n]}' for n in given)}" if given else line)
        elif card is not None and re.match(r"(save|let)\b.*xdut\.", lower):
            # nor do the checks that read them back
            continue
        elif card is not None and (lower.startswith(".ic") or (in_ic and lower.startswith("+"))):
            # inner nets of the transistor channel have no place in the model
            out.append(re.sub(r"v\(xdut\.[^)]*\)\s*=\s*\S+", "", line))
        elif lower == ".control":
            # several runs share the machine, so each keeps to one thread
            out += [line, "set num_threads=1"]
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
    if replaced != {"lib": 1, "channel": 1}:
        raise SpiceError(f"{bench}: expected one .lib line and one channel include, found {replaced}")
    return "\n".join(out) + "\n"
