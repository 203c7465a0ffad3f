#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_split.py    core netlist with its supply split by block
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Consumers and rules
# ------------------------------------------------------------------------------
# Every consumer gets its own supply port, VDD_<key>, on each split copy that
# holds part of it. An instance that touches VDD and matches no rule of its
# subcircuit is an error, and so is any device of a drawn (flat) subcircuit
# that no net rule assigns. Instance rules are shell patterns on the instance
# name, case-insensitive, and the first match wins. Instances of a subcircuit
# that has rules of its own are split in turn.

CONSUMERS = [
    ("precharge",  "Precharge and equalize"),
    ("write",      "Write drivers"),
    ("sense",      "Sense amplifiers"),
    ("out_latch",  "Output latches"),
    ("dout",       "DOUT drivers"),
    ("in_latch",   "Input latches and latch-enable buffers"),
    ("cells",      "Bit cells and access gates"),
    ("wordline",   "Wordline drivers and row decoder"),
    ("wl_en",      "WL_EN lead and driver"),
    ("far_copy",   "Far-end wordline copy"),
    ("dwl",        "DWL path and replica column"),
    ("sae",        "SAE driver and delay line"),
    ("timer",      "Write replica"),
    ("access",     "Access latch and set pulse"),
    ("clock",      "Clock, precharge, latch-open and enable logic"),
]

INSTANCE_RULES = {
    "sram16x16_core": [
        ("xreplica*",   "dwl"),
        ("xdelay*",     "sae"),
        ("xdecoder*",   "wordline"),
    ],
    "io": [
        ("xgate*",      "in_latch"),
        ("xlat_*",      "in_latch"),
        ("xout*",       "out_latch"),
        ("xdrv*",       "dout"),
    ],
    "timing_control": [
        ("xlead*",      "wl_en"),
        ("xfire_b",     "wl_en"),
        ("xcwl_en",     "wl_en"),
        ("xwl_far*",    "far_copy"),
        ("xfar*",       "far_copy"),
        ("xcwl_far",    "far_copy"),
        ("xdwl*",       "dwl"),
        ("xcdwl",       "dwl"),
        ("xrpch*",      "dwl"),
        ("xrdet_n",     "dwl"),
        ("xwrite_rep*", "timer"),
        ("xwdone",      "timer"),
        ("xpulse*",     "access"),
        ("xset_b",      "access"),
        ("xreset_b",    "access"),
        ("xact*",       "access"),
        ("*",           "clock"),
    ],
    # schematic column, for runs on the schematic
    "column": [
        ("xcell*",      "cells"),
        ("xprecharge*", "precharge"),
        ("xwrite*",     "write"),
        ("xsense*",     "sense"),
    ],
}

# Devices of the drawn column are assigned by their nets, because extraction
# keeps no instance names. A transistor goes by its gate and a capacitor by its
# first net off the rails, in the order of this table. Net names are whole,
# case-insensitive regular expressions.
NET_RULES = {
    "column": [
        (r"PCH_B|BL|BLB",           "precharge"),
        (r"WE_EN|D|xwrite_\w+",     "write"),
        (r"SAE|SO|SOB|xsense_\w+",  "sense"),
        (r"WL\d+|xcell\d+_\w+",     "cells"),
    ],
}

# A transistor with every terminal on the rails is one of the shorted dummies
# drawn beside the amplifier's latch. A capacitor between the rails goes with
# the cells, whose rails carry most of it. Neither carries current.
TIED_DEVICE = {"column": "sense"}
RAIL_CAPACITOR = {"column": "cells"}

SUPPLY = "VDD"
GROUND = "VSS"
SUFFIX = "__split"
MOS_TERMINALS = 4


class SplitError(RuntimeError):
    """A netlist that cannot be split as the rules stand."""


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    tokens: list


@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    elements: list = field(default_factory=list)
    text: list = field(default_factory=list)
    source: str = ""


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(path, library, base, seen):
    """Adds every subcircuit of path and of its includes to library; the first definition stands, as in ngspice."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"cannot read {path}")
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = Path(name) if Path(name).is_absolute() else base / name
            parse(target, library, base, seen)
        elif keyword == ".subckt":
            if current is not None:
                raise SplitError(f"{path}: .subckt {words[1]} inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            current = Subckt(words[1].lower(), ports, params, source=str(path))
            current.text.append(line)
        elif keyword == ".ends":
            if current is None:
                raise SplitError(f"{path}: .ends outside a subcircuit")
            current.text.append(line)
            library.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.text.append(line)
            if keyword.startswith("."):
                if keyword not in (".param",):
                    raise SplitError(f"{path}: {words[0]} inside .subckt {current.name} is not handled")
                continue
            current.elements.append(Element(words[0], words))
    if current is not None:
        raise SplitError(f"{path}: .subckt {current.name} has no .ends")


def load(core, overrides):
    library, seen = {}, set()
    for path in overrides:
        parse(path, library, ROOT, seen)
    parse(core, library, ROOT, seen)
    return library


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

def instance_parts(element, library):
    """Nets and subcircuit of an X line: the model is the last word that is no parameter."""
    words = [word for word in element.tokens[1:] if "=" not in word]
    if not words:
        raise SplitError(f"{element.name}: no nets")
    return words[:-1], words[-1].lower()


def is_instance(element, library):
    return element.name[0] in "xX" and instance_parts(element, library)[1] in library


def nets_of(element, library):
    kind = element.name[0].lower()
    if kind == "x":
        return instance_parts(element, library)[0]
    if kind == "m":
        return element.tokens[1:1 + MOS_TERMINALS]
    if kind in "crlv":
        return element.tokens[1:3]
    raise SplitError(f"{element.name}: element kind {kind} is not handled")


def match_net(net, rules):
    for pattern, consumer in rules:
        if re.fullmatch(pattern, net, re.IGNORECASE):
            return consumer
    return None


def by_nets(subckt, element, library):
    """Consumer of a device in a flat subcircuit, by its nets."""
    rules = NET_RULES[subckt.name]
    nets = nets_of(element, library)
    rails = {SUPPLY.lower(), GROUND.lower()}
    off_rails = [net for net in nets if net.lower() not in rails]
    kind = element.name[0].lower()
    if kind in "xm" and len(nets) == MOS_TERMINALS:
        if not off_rails:
            if subckt.name in TIED_DEVICE:
                return TIED_DEVICE[subckt.name]
        else:
            consumer = match_net(nets[1], rules)
            if consumer:
                return consumer
        raise SplitError(f"{subckt.name}: device {element.name} (gate {nets[1]}) matches no net rule")
    if kind in "cr" and len(nets) == 2:
        if not off_rails and subckt.name in RAIL_CAPACITOR:
            return RAIL_CAPACITOR[subckt.name]
        for pattern, consumer in rules:
            if any(re.fullmatch(pattern, net, re.IGNORECASE) for net in off_rails):
                return consumer
        raise SplitError(f"{subckt.name}: device {element.name} ({' '.join(nets)}) matches no net rule")
    raise SplitError(f"{subckt.name}: device {element.name} is neither a four-terminal transistor nor a two-terminal element")


def by_name(subckt, element):
    for pattern, consumer in INSTANCE_RULES.get(subckt.name, []):
        if fnmatch.fnmatch(element.name.lower(), pattern):
            return consumer
    return None


# ------------------------------------------------------------------------------
# Splitter
# ------------------------------------------------------------------------------

KEYS = [key for key, _ in CONSUMERS]


def supply_port(key):
    return f"{SUPPLY}_{key}"


class Splitter:
    def __init__(self, library):
        self.library = library
        self.used = {}
        self.text = {}
        self.leaves = set()

    def split(self, name):
        """Split copy of name; returns the consumers that it holds, in table order."""
        if name in self.used:
            return self.used[name]
        subckt = self.library[name]
        if SUPPLY not in subckt.ports:
            raise SplitError(f"{name} has no {SUPPLY} port")
        used, body = set(), []
        for element in subckt.elements:
            line = " ".join(element.tokens)
            if is_instance(element, self.library):
                nets, child = instance_parts(element, self.library)
                if self.has_rules(child):
                    child_used = self.split(child)
                    used.update(child_used)
                    body.append(self.connect_split(subckt, element, nets, child, child_used))
                    continue
                self.leaves.add(child)
                touches = SUPPLY in nets
                consumer = by_name(subckt, element)
            else:
                touches = SUPPLY in nets_of(element, self.library)
                consumer = by_nets(subckt, element, self.library) if name in NET_RULES else by_name(subckt, element)
            if consumer is None:
                if touches:
                    raise SplitError(f"{name}: {element.name} is on {SUPPLY} and matches no rule")
                body.append(line)
                continue
            if consumer not in KEYS:
                raise SplitError(f"{name}: {element.name} goes to {consumer}, which is no consumer")
            used.add(consumer)
            body.append(" ".join(supply_port(consumer) if word == SUPPLY else word for word in element.tokens))
        ordered = [key for key in KEYS if key in used]
        if not ordered:
            raise SplitError(f"{name}: nothing is on {SUPPLY}")
        self.used[name] = ordered
        self.text[name] = (subckt, ordered, body)
        return ordered

    def has_rules(self, name):
        return name in INSTANCE_RULES or name in NET_RULES

    def connect_split(self, parent, element, nets, child, child_used):
        ports = self.library[child].ports
        if len(nets) != len(ports):
            raise SplitError(f"{parent.name}: {element.name} has {len(nets)} nets for the {len(ports)} ports of {child}")
        connected = []
        for net, port in zip(nets, ports):
            if port == SUPPLY:
                if net != SUPPLY:
                    raise SplitError(f"{parent.name}: {element.name} has {net} on its {SUPPLY} port")
                connected += [supply_port(key) for key in child_used]
            elif net == SUPPLY:
                raise SplitError(f"{parent.name}: {element.name} ties {port} to {SUPPLY}")
            else:
                connected.append(net)
        params = [word for word in element.tokens[1:] if "=" in word]
        return " ".join([element.name, *connected, child + SUFFIX, *params])

    def leaf_closure(self):
        """Every unsplit subcircuit that a split copy uses, with those that they use."""
        pending, found = list(self.leaves), set()
        while pending:
            name = pending.pop()
            if name in found:
                continue
            found.add(name)
            for element in self.library[name].elements:
                if is_instance(element, self.library):
                    pending.append(instance_parts(element, self.library)[1])
        return sorted(found)

    def render(self, top, sources):
        lines = [
            f"* {top}{SUFFIX}    {top} with its supply split by block",
            "* Generated by scripts/power_split.py from " + ", ".join(sources) + ". Do not edit.",
            "",
        ]
        for name in self.leaf_closure():
            lines += [*wrap_lines(self.library[name].text), ""]
        for name in self.text:
            subckt, used, body = self.text[name]
            ports = []
            for port in subckt.ports:
                ports += [supply_port(key) for key in used] if port == SUPPLY else [port]
            lines += wrap_lines([" ".join([".subckt", name + SUFFIX, *ports, *subckt.params]), *body, f".ends {name}{SUFFIX}"])
            lines.append("")
        return "\n".join(lines)


def wrap_lines(lines, width=100):
    out = []
    for line in lines:
        words, current = line.split(), ""
        for word in words:
            if current and len(current) + 1 + len(word) > width:
                out.append(current)
                current = "+ " + word
            else:
                current = f"{current} {word}" if current else word
        out.append(current)
    return out


def split_core(core, overrides, top="sram16x16_core"):
    """Text of the split copy and the consumers on its supply ports, in port order."""
    library = load(core, overrides)
    if top not in library:
        raise SplitError(f"no .subckt {top} in {core}")
    splitter = Splitter(library)
    used = splitter.split(top)
    sources = [Path(path).name for path in [*overrides, core]]
    return splitter.render(top, sources), used


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the core with one supply port per consumer.")
    parser.add_argument("--core", default=str(ROOT / "spice" / "sram16x16_core.sp"))
    parser.add_argument("--top", default="sram16x16_core")
    parser.add_argument("--override", action="append", default=[],
                        help="netlist whose subcircuits stand in for the core's own, such as the extracted column")
    parser.add_argument("--output", "-o", required=True)
    args = parser.parse_args(argv)
    try:
        text, used = split_core(args.core, args.override, args.top)
    except SplitError as error:
        print(f"error: power split: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text + "\n")
    print("supplies: " + " ".join(supply_port(key) for key in used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
