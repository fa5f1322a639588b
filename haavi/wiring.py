import re
from collections import defaultdict
from os import PathLike

from .model import Wiring

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

# chain nets of the core, and the stage port that each stage puts on them
CHAIN = ("in", "ld1", "ld2", "out")
STAGE_PORTS = {"in": ("in",), "ld1": ("out", "in"), "ld2": ("out",), "out": ()}


class NetlistError(ValueError):
    pass


def spice_value(text: str) -> float:
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitors(path: str | PathLike, subckt: str) -> dict[tuple[str, str], float]:
    """Capacitance between each pair of nets of one subcircuit, from its C lines."""
    pairs: dict[tuple[str, str], float] = defaultdict(float)
    inside = found = False
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == subckt
                found |= inside
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c"):
                if len(words) < 4:
                    raise NetlistError(f"{path}:{number}: capacitor line without a value")
                pairs[tuple(sorted(words[1:3]))] += spice_value(words[3])
    if not found:
        raise NetlistError(f"{path} holds no subcircuit {subckt!r}")
    return dict(pairs)


def net_total(pairs: dict[tuple[str, str], float], net: str) -> float:
    return sum(value for nets, value in pairs.items() if net in nets)


def core_wiring(core: dict[tuple[str, str], float], stage: dict[tuple[str, str], float]) -> Wiring:
    """Capacitance on the chain nets of the core beyond what the two stage cells hold.

    Capacitance between two chain nets is kept as a bridge where the nets are the
    two ends of one block (ld2 and out across Cout). Any other is an error, because
    the chain has no place for it.
    """
    bridges = {nets: value for nets, value in core.items()
               if nets[0] in CHAIN and nets[1] in CHAIN and nets[0] != nets[1]}
    unknown = set(bridges) - {("ld2", "out")}
    if unknown:
        raise NetlistError(f"capacitance between chain nets {sorted(unknown)} has no place in the chain")
    ld2_to_out = bridges.get(("ld2", "out"), 0.0)

    shunt = {}
    for net in CHAIN:
        held = sum(net_total(stage, port) for port in STAGE_PORTS[net])
        extra = net_total(core, net) - held - (ld2_to_out if net in ("ld2", "out") else 0.0)
        if extra < -1e-18:
            raise NetlistError(f"net {net} holds {extra:.3g} F less in the core than in its stages")
        shunt[net] = max(extra, 0.0)
    return Wiring(shunt["in"], shunt["ld1"], shunt["ld2"], shunt["out"], ld2_to_out)
