#!/usr/bin/env python3
"""Phase margin of feedback loops opened inside a netlist by double injection."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

SWEEP_START_HZ = 0.1
SWEEP_STOP_HZ = 1e8
POINTS_PER_DECADE = 40

MOS_PINS = ("d", "g", "s", "b")
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
GROUND = ("0", "gnd")

# A false res_xhigh_po solution shows nodes at tens or hundreds of volts.
NODE_LIMIT_V = 5.0

# Node counts by element letter; e, g and x lines are read apart.
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2,
               "h": 2, "w": 2, "m": 4, "j": 3, "z": 3, "q": 3, "t": 4, "s": 4,
               "o": 4, "u": 3, "k": 0}
CONTROLLED_KEYWORDS = ("poly", "value", "vol", "cur", "table", "laplace", "freq")

FATAL_LOG = re.compile(
    r"error|aborted|timestep too small|no such vector|not available|could not find|"
    r"unknown|undefined|transient op failed",
    re.IGNORECASE)
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)

# The sweep pass starts from the first pass's solution and must land on it again.
REPEAT_TOLERANCE_V = 1e-3


class ProbeError(Exception):
    pass


# NETLIST READING

def strip_comment(line):
    line = re.sub(r"(^|\s)\$.*$", "", line)
    return line.split(";", 1)[0]


def tokenize(text):
    text = re.sub(r"\s*=\s*", "=", strip_comment(text))
    tokens, current, depth = [], "", 0
    quote = None
    for char in text:
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char in "({":
            depth += 1
        elif char in ")}":
            depth = max(depth - 1, 0)
        if char.isspace() and depth == 0 and quote is None:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if current:
        tokens.append(current)
    return tokens


def logical_lines(text):
    """Return (first, last, text) with '+' continuations joined; comment lines stand alone."""
    result = []
    for index, raw in enumerate(text.splitlines()):
        stripped = raw.strip()
        if stripped.startswith("+"):
            owner = next((k for k in range(len(result) - 1, -1, -1)
                          if not result[k][2].lstrip().startswith("*")), None)
            if owner is not None:
                first, _, joined = result[owner]
                result[owner] = (first, index, joined + " " + stripped[1:])
                continue
        result.append((index, index, raw))
    return result


def split_params(tokens):
    for index, token in enumerate(tokens):
        if token.lower() == "params:" or "=" in token:
            return tokens[:index], tokens[index:]
    return tokens, []


def element_nodes(tokens):
    """Node positions (indices into tokens) and, for an x line, its subcircuit."""
    name = tokens[0].lower()
    kind = name[0]
    if kind == "x":
        names, _ = split_params(tokens[1:])
        if len(names) < 1:
            raise ProbeError(f"instance {tokens[0]} names no subcircuit")
        return list(range(1, len(names))), names[-1].lower()
    if kind in ("e", "g"):
        if len(tokens) > 3 and ("=" in tokens[3] or tokens[3].lower().startswith(CONTROLLED_KEYWORDS)):
            count = 2
        else:
            count = 4
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
    else:
        return [], None
    return list(range(1, min(count + 1, len(tokens)))), None


class Subckt:
    def __init__(self, name, ports, header_tail):
        self.name = name
        self.ports = ports
        self.header_tail = header_tail
        self.body = []  # token lists, dot lines included

    def element(self, name):
        for tokens in self.body:
            if tokens[0].lower() == name:
                return tokens
        return None

    def instances(self):
        for tokens in self.body:
            if tokens[0][0].lower() == "x":
                positions, child = element_nodes(tokens)
                yield tokens, child

    def nets(self):
        nets = set(self.ports)
        for tokens in self.body:
            positions, _ = element_nodes(tokens)
            nets.update(tokens[i].lower() for i in positions)
        return nets


def include_target(tokens, base):
    if len(tokens) < 2:
        raise ProbeError(f"{tokens[0]} with no file")
    path = Path(tokens[1].strip("'\""))
    if not path.is_absolute():
        path = base / path
    return path.resolve()


def in_kit(path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    return kit == path or kit in path.parents


def substitute_environment(text, template):
    def replace(match):
        name = match.group(1) or match.group(2)
        if name not in os.environ:
            raise ProbeError(f"{template}: ${name} is used but not set")
        return os.environ[name]
    return re.sub(r"\$\{([A-Z_][A-Z0-9_]*)\}|\$([A-Z_][A-Z0-9_]*)", replace, text)


# TEMPLATE

class Line:
    def __init__(self, origin, text, tokens=()):
        self.origin = origin
        self.text = text
        self.tokens = list(tokens)
        self.replacement = None


class Loop:
    def __init__(self, name, cell, path, nets, pins, side):
        self.name = name
        self.cell = cell
        self.path = path
        self.nets = nets  # two nets are opened together and injected in common mode
        self.net = ",".join(nets)
        self.pins = pins
        self.side = side  # "driver": the named pins drive the loop net; "load": they are driven


class Check:
    def __init__(self, name, low, high, expression):
        self.name = name
        self.low = low
        self.high = high
        self.expression = expression


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ProbeError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ProbeError(f"{where}: '{text}' is not a finite number")
    return value


def parse_loop(text, where):
    fields = text.split()
    if len(fields) < 2:
        raise ProbeError(f"{where}: *loop needs a name")
    keys = {}
    for field in fields[1:]:
        if "=" not in field:
            raise ProbeError(f"{where}: '{field}' is not key=value")
        key, value = field.split("=", 1)
        keys[key.lower()] = value.lower()
    unknown = set(keys) - {"cell", "path", "net", "driver", "load"}
    if unknown:
        raise ProbeError(f"{where}: unknown key(s) {', '.join(sorted(unknown))}")
    for key in ("cell", "net"):
        if key not in keys:
            raise ProbeError(f"{where}: *loop {fields[0]} has no {key}=")
    if ("driver" in keys) == ("load" in keys):
        raise ProbeError(f"{where}: *loop {fields[0]} needs exactly one of driver= and load=")
    side = "driver" if "driver" in keys else "load"
    pins = []
    for pin in keys[side].split(","):
        if pin.count(":") != 1 or not all(pin.split(":")):
            raise ProbeError(f"{where}: pin '{pin}' is not INSTANCE:PIN")
        pins.append(tuple(pin.split(":")))
    nets = keys["net"].split(",")
    if not all(nets) or len(nets) > 2 or len(set(nets)) != len(nets):
        raise ProbeError(f"{where}: net= takes one net or two different nets, not '{keys['net']}'")
    return Loop(fields[0].lower(), keys["cell"], keys.get("path"), tuple(nets), pins, side)


def parse_check(text, where):
    fields = text.split(None, 3)
    if len(fields) < 4:
        raise ProbeError(f"{where}: *check needs NAME MIN MAX EXPRESSION")
    if not re.fullmatch(r"[a-z][a-z0-9_]*", fields[0].lower()):
        raise ProbeError(f"{where}: check name '{fields[0]}' must be a plain word")
    return Check(fields[0].lower(), parse_number(fields[1], where), parse_number(fields[2], where),
                 fields[3])


class Template:
    """The deck template with every netlist it includes read in line by line."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise ProbeError(f"deck template {self.path} does not exist")
        header = os.environ.get("SIGNOFF_HEADER")
        self.skip = {Path(header).resolve()} if header else set()
        self.loops, self.checks = [], []
        self.lines = []
        self.flatten(self.path.resolve(), [], True)
        self.subckts = {}
        self.top = []
        self.parse()
        if not self.loops:
            raise ProbeError(f"{self.path}: no *loop line")
        names = [loop.name for loop in self.loops]
        if len(set(names)) != len(names):
            raise ProbeError(f"{self.path}: loop names repeat")

    def flatten(self, path, stack, is_template):
        if not path.is_file():
            raise ProbeError(f"included file {path} does not exist")
        text = path.read_text()
        if is_template:
            text = substitute_environment(text, path)
        for first, _, raw in logical_lines(text):
            where = f"{path}:{first + 1}"
            if is_template and first == 0:
                self.lines.append(Line(where, raw))
                continue
            lower = raw.strip().lower()
            if is_template and lower.startswith("*loop "):
                self.loops.append(parse_loop(raw.strip()[6:], where))
            elif is_template and lower.startswith("*check "):
                self.checks.append(parse_check(raw.strip()[7:], where))
            tokens = tokenize(raw)
            if not tokens or tokens[0].startswith("*"):
                self.lines.append(Line(where, raw))
                continue
            word = tokens[0].lower()
            if word in (".control", ".endc"):
                raise ProbeError(f"{where}: a control block is not allowed; the probe writes its own")
            if word == ".end":
                if is_template:
                    return
                continue
            if word in (".include", ".inc"):
                target = include_target(tokens, path.parent)
                if not target.is_file():
                    raise ProbeError(f"{where}: included file {target} does not exist")
                if target in self.skip or in_kit(target):
                    self.lines.append(Line(where, f".include {target}"))
                    continue
                if target in stack:
                    raise ProbeError(f"{where}: {target} includes itself")
                self.lines.append(Line(where, f"* {target}"))
                self.flatten(target, stack + [target], False)
                continue
            if word == ".lib" and len(tokens) >= 3:
                target = include_target(tokens, path.parent)
                self.lines.append(Line(where, f".lib {target} {' '.join(tokens[2:])}"))
                continue
            self.lines.append(Line(where, raw, tokens))

    def parse(self):
        current = None
        for line in self.lines:
            if not line.tokens:
                continue
            word = line.tokens[0].lower()
            if word == ".subckt":
                if current is not None:
                    raise ProbeError(f"{line.origin}: nested .subckt inside {current.name}")
                if len(line.tokens) < 2:
                    raise ProbeError(f"{line.origin}: .subckt with no name")
                ports, tail = split_params(line.tokens[2:])
                name = line.tokens[1].lower()
                if name in self.subckts:
                    raise ProbeError(f"{line.origin}: subcircuit {name} is defined twice")
                current = Subckt(name, [p.lower() for p in ports], tail)
                self.subckts[name] = current
            elif word == ".ends":
                if current is None:
                    raise ProbeError(f"{line.origin}: .ends with no .subckt")
                current = None
            elif current is not None:
                current.body.append(line.tokens)
            elif word[0] == "x":
                self.top.append(line)
        if current is not None:
            raise ProbeError(f"subcircuit {current.name} has no .ends")

    def top_instance(self, name):
        for line in self.top:
            if line.tokens[0].lower() == name:
                return line
        return None


# PROBE PLACEMENT

class Node:
    """One instance on the way to a probed copy; each gets its own subcircuit copy."""

    def __init__(self, path, cell, copy_name):
        self.path = path
        self.cell = cell
        self.copy_name = copy_name
        self.children = {}
        self.probes = []


class Probe:
    def __init__(self, loop, path, index):
        self.loop = loop
        self.path = path
        self.index = index
        self.label = loop.name if loop.path != "*" else f"{loop.name}@{'.'.join(path)}"
        count = len(loop.nets)
        suffixes = [""] if count == 1 else [f"_{k + 1}" for k in range(count)]
        self.vsources = [f"vprobe{index}{suffix}" for suffix in suffixes]
        self.isources = [f"iprobe{index}{suffix}" for suffix in suffixes]
        self.forward = []
        self.back = []


def resolve_paths(template, loop):
    subckts = template.subckts
    if loop.cell not in subckts:
        raise ProbeError(f"loop {loop.name}: subcircuit {loop.cell} is not in the netlist")
    if loop.path in (None, "*"):
        found = []

        def walk(prefix, instances, trail):
            for tokens, child in instances:
                if child not in subckts or child in trail:
                    continue
                path = prefix + (tokens[0].lower(),)
                if child == loop.cell:
                    found.append(path)
                walk(path, list(subckts[child].instances()), trail | {child})

        walk((), [(line.tokens, element_nodes(line.tokens)[1]) for line in template.top], frozenset())
        if not found:
            raise ProbeError(f"loop {loop.name}: no instance of {loop.cell} in the deck")
        if loop.path is None and len(found) > 1:
            raise ProbeError(f"loop {loop.name}: {loop.cell} has {len(found)} instances "
                             f"({', '.join('.'.join(p) for p in found)}); name one with path=")
        return found
    path = tuple(loop.path.split("."))
    entry = template.top_instance(path[0])
    if entry is None:
        raise ProbeError(f"loop {loop.name}: no instance {path[0]} at the top of the deck")
    cell = element_nodes(entry.tokens)[1]
    for step in path[1:]:
        if cell not in subckts:
            raise ProbeError(f"loop {loop.name}: {cell} on path {loop.path} is not a netlist subcircuit")
        tokens = subckts[cell].element(step)
        if tokens is None or step[0] != "x":
            raise ProbeError(f"loop {loop.name}: no instance {step} in {cell}")
        cell = element_nodes(tokens)[1]
    if cell != loop.cell:
        raise ProbeError(f"loop {loop.name}: path {loop.path} is a {cell}, not a {loop.cell}")
    return [path]


def cell_of(template, path):
    cell = element_nodes(template.top_instance(path[0]).tokens)[1]
    for step in path[1:]:
        cell = element_nodes(template.subckts[cell].element(step))[1]
    return cell


def pin_names(subckts, tokens, child):
    if child is not None and child in subckts:
        return subckts[child].ports
    if (child is not None and KIT_MOS.match(child)) or tokens[0][0].lower() == "m":
        return MOS_PINS
    return None


def pin_position(subckts, tokens, pin, loop):
    positions, child = element_nodes(tokens)
    if pin.isdigit():
        number = int(pin)
        if not 1 <= number <= len(positions):
            raise ProbeError(f"loop {loop.name}: {tokens[0]} has no pin {pin}")
        return positions[number - 1]
    ports = pin_names(subckts, tokens, child)
    if ports is None:
        raise ProbeError(f"loop {loop.name}: pins of {tokens[0]} are known by number only")
    if pin not in ports or ports.index(pin) >= len(positions):
        raise ProbeError(f"loop {loop.name}: {tokens[0]} has no pin {pin}")
    return positions[ports.index(pin)]


def move_every_pin(body, subckts, pin, loop, moved):
    """Move pin PIN of every element on a loop net; extracted netlists number their devices."""
    used = set()
    for tokens in body:
        if tokens[0].startswith("."):
            continue
        positions, child = element_nodes(tokens)
        ports = pin_names(subckts, tokens, child)
        if ports is None or pin not in ports or ports.index(pin) >= len(positions):
            continue
        position = positions[ports.index(pin)]
        net = tokens[position].lower()
        if net in loop.nets:
            tokens[position] = moved[net]
            used.add(net)
    return used


def insert_probe(subckt, body, probe, subckts):
    loop = probe.loop
    nets = subckt.nets()
    for net in loop.nets:
        if net not in nets:
            raise ProbeError(f"loop {loop.name}: net {net} is not in {subckt.name}")
    names = {tokens[0].lower() for tokens in body}
    for name in probe.vsources + probe.isources:
        if name in names:
            raise ProbeError(f"loop {loop.name}: {subckt.name} already has an element {name}")
    moved = {}
    for net in loop.nets:
        moved[net] = f"{net}_probe{probe.index}"
        while moved[net] in nets:
            moved[net] += "_"
    elements = {tokens[0].lower(): tokens for tokens in body}
    used = set()
    for instance, pin in loop.pins:
        if instance == "*":
            used.update(move_every_pin(body, subckts, pin, loop, moved))
            continue
        tokens = elements.get(instance)
        if tokens is None:
            raise ProbeError(f"loop {loop.name}: no element {instance} in {subckt.name}")
        position = pin_position(subckts, tokens, pin, loop)
        net = tokens[position].lower()
        if net not in loop.nets:
            raise ProbeError(f"loop {loop.name}: pin {instance}:{pin} is on net "
                             f"{net}, not {' or '.join(loop.nets)}")
        tokens[position] = moved[net]
        used.add(net)

    for net in loop.nets:
        if net not in used:
            raise ProbeError(f"loop {loop.name}: no listed pin is on net {net}")
        remaining = net in subckt.ports or any(
            tokens[i].lower() == net for tokens in body for i in element_nodes(tokens)[0])
        if not remaining:
            raise ProbeError(f"loop {loop.name}: every connection of {net} was moved, "
                             f"so nothing is left on the other side of the probe")

    # A pair of nets takes equal voltage steps and shares one unit of current, so the figures
    # are those of the common-mode loop.
    share = f"{1 / len(loop.nets):.17g}"
    probe.current_share = share
    for net, vsource, isource in zip(loop.nets, probe.vsources, probe.isources):
        if loop.side == "driver":
            forward, back = net, moved[net]
        else:
            forward, back = moved[net], net
        probe.forward.append(forward)
        probe.back.append(back)
        body.append([vsource, forward, back, "dc", "0", "ac", "0"])
        body.append([isource, "0", forward, "dc", "0", "ac", "0"])


def place_probes(template):
    root = Node((), None, None)
    probes = []
    taken = set(template.subckts)
    for loop in template.loops:
        for path in resolve_paths(template, loop):
            node = root
            for depth in range(1, len(path) + 1):
                prefix = path[:depth]
                if prefix not in node.children:
                    cell = cell_of(template, prefix)
                    copy_name = f"{cell}_probe_{'_'.join(prefix)}"
                    while copy_name in taken:
                        copy_name += "_"
                    taken.add(copy_name)
                    node.children[prefix] = Node(prefix, cell, copy_name)
                node = node.children[prefix]
            probe = Probe(loop, path, len(probes) + 1)
            node.probes.append(probe)
            probes.append(probe)
    return root, probes


def write_copies(template, root):
    lines = []

    def emit(node):
        subckt = template.subckts[node.cell]
        body = [list(tokens) for tokens in subckt.body]
        for tokens in body:
            prefix = node.path + (tokens[0].lower(),)
            if tokens[0][0].lower() == "x" and prefix in node.children:
                positions, _ = element_nodes(tokens)
                tokens[len(positions) + 1] = node.children[prefix].copy_name
        for probe in node.probes:
            insert_probe(subckt, body, probe, template.subckts)
        lines.append(" ".join([".subckt", node.copy_name] + subckt.ports + subckt.header_tail))
        lines.extend(" ".join(tokens) for tokens in body)
        lines.append(f".ends {node.copy_name}")
        lines.append("")
        for child in node.children.values():
            emit(child)

    for child in root.children.values():
        emit(child)
    return lines


def flat_node(template, path, net):
    """ngspice name of a net seen from inside the instance at path."""
    while path:
        if net in GROUND:
            return "0"
        ports = template.subckts[cell_of(template, path)].ports
        if net not in ports:
            return ".".join(path + (net,))
        if len(path) == 1:
            tokens = template.top_instance(path[0]).tokens
        else:
            tokens = template.subckts[cell_of(template, path[:-1])].element(path[-1])
        positions, _ = element_nodes(tokens)
        net = tokens[positions[ports.index(net)]].lower()
        path = path[:-1]
    return "0" if net in GROUND else net


# DECK

def deck_body(template, root, folder):
    copies = folder / "loop_probed.spice"
    copies.write_text("\n".join(write_copies(template, root)) + "\n")
    for prefix, node in root.children.items():
        line = template.top_instance(prefix[0])
        tokens = list(line.tokens)
        positions, _ = element_nodes(tokens)
        tokens[len(positions) + 1] = node.copy_name
        line.replacement = " ".join(tokens)
    body = [line.replacement if line.replacement is not None else line.text for line in template.lines]
    body.append(f".include {copies}")
    return body


def operating_point_control(template):
    lines = ["set num_threads=1", "op", "echo operating_point_begin", "print all", "echo operating_point_end"]
    for check in template.checks:
        lines.append(f"let check_{check.name} = {check.expression}")
        lines.append(f"print check_{check.name}")
    lines.append("destroy all")
    return lines


def sweep_control(template, probes):
    vectors = []
    for probe in probes:
        probe.currents = ["i(v." + ".".join(probe.path + (name,)) + ")" for name in probe.vsources]
        probe.forward_vectors = [f"v({flat_node(template, probe.path, net)})" for net in probe.forward]
        probe.back_vectors = [f"v({flat_node(template, probe.path, net)})" for net in probe.back]
        if "v(0)" in probe.forward_vectors + probe.back_vectors:
            raise ProbeError(f"loop {probe.label}: the probed net is ground")
        if len(set(probe.forward_vectors + probe.back_vectors)) != 2 * len(probe.forward):
            raise ProbeError(f"loop {probe.label}: the probed nets are one net seen from the top")
        vectors += probe.forward_vectors + probe.back_vectors + probe.currents
    lines = ["set wr_singlescale", "set wr_vecnames", "save " + " ".join(dict.fromkeys(vectors))]

    sweep = f"ac dec {POINTS_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}"
    for probe in probes:
        vsources = ["@v." + ".".join(probe.path + (name,)) for name in probe.vsources]
        isources = ["@i." + ".".join(probe.path + (name,)) for name in probe.isources]
        voltage_columns = " ".join(probe.forward_vectors + probe.back_vectors + probe.currents)
        current_columns = " ".join(probe.forward_vectors + probe.currents)
        lines += [f"alter {name}[acmag]=1" for name in vsources]
        lines += [sweep, f"wrdata loop{probe.index}_voltage.txt {voltage_columns}", "destroy all"]
        lines += [f"alter {name}[acmag]=0" for name in vsources]
        lines += [f"alter {name}[acmag]={probe.current_share}" for name in isources]
        lines += [sweep, f"wrdata loop{probe.index}_current.txt {current_columns}", "destroy all"]
        lines += [f"alter {name}[acmag]=0" for name in isources]
    return lines


def write_deck(folder, name, body, control):
    path = folder / name
    lines = body + [".control"] + control + ["echo loop_probe_finished", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck, folder, ngspice, timeout):
    log_path = deck.with_suffix(".log")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError:
        raise ProbeError(f"ngspice ({ngspice}) is not installed or not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ProbeError(f"ngspice did not finish {deck.name} within {timeout:g} s") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    for line in log.splitlines():
        if FATAL_LOG.search(line):
            raise ProbeError(f"ngspice: {line.strip()} (see {log_path})")
    if result.returncode != 0:
        raise ProbeError(f"ngspice exited with {result.returncode} (see {log_path})")
    if "loop_probe_finished" not in log:
        raise ProbeError(f"ngspice stopped before the end of {deck.name} (see {log_path})")
    return log


# RESULTS

def read_operating_point(log):
    """Reject an operating point with any node far outside the supplies."""
    match = re.search(r"^operating_point_begin\s*$(.*?)^operating_point_end\s*$", log,
                      re.DOTALL | re.MULTILINE)
    if not match:
        raise ProbeError("ngspice printed no operating point")
    solution = {}
    for line in match.group(1).splitlines():
        fields = line.split(" = ")
        if len(fields) != 2:
            if line.strip():
                raise ProbeError(f"operating point line '{line.strip()}' is not NAME = VALUE")
            continue
        name, text = fields[0].strip(), fields[1].strip()
        value = parse_number(text, f"operating point of {name}")
        if "#" in name:
            continue
        if abs(value) > NODE_LIMIT_V:
            raise ProbeError(f"operating point has {name} at {value:.4g} V, a false solution")
        solution[name] = value
    if not solution:
        raise ProbeError("the operating point printed no node")
    return solution


def read_checks(log, checks):
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*check_([a-z0-9_]+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    report = []
    for check in checks:
        if check.name not in values:
            raise ProbeError(f"operating point check {check.name} was not printed")
        value = parse_number(values[check.name], f"operating point check {check.name}")
        if not check.low <= value <= check.high:
            raise ProbeError(f"operating point check {check.name} ({check.expression}) is {value:.6g}, "
                             f"outside {check.low:g} to {check.high:g}")
        report.append(f"check {check.name}: {value:.6g} within {check.low:g} to {check.high:g}")
    return report


def read_wrdata(path, names):
    if not path.is_file():
        raise ProbeError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ProbeError(f"{path.name} is empty")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in (0, 1)]
    if header != expected:
        raise ProbeError(f"{path.name}: columns {header} are not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise ProbeError(f"{path.name}:{number}: {len(fields)} fields, expected {len(expected)}")
        rows.append([parse_number(field, f"{path.name}:{number}") for field in fields])
    points = int(round(math.log10(SWEEP_STOP_HZ / SWEEP_START_HZ) * POINTS_PER_DECADE)) + 1
    if len(rows) != points:
        raise ProbeError(f"{path.name}: {len(rows)} frequencies, expected {points}")
    data = np.array(rows)
    frequency = data[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise ProbeError(f"{path.name}: frequencies do not rise")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    return frequency, columns


def loop_gain(folder, probe):
    count = len(probe.forward_vectors)
    frequency, columns = read_wrdata(
        folder / f"loop{probe.index}_voltage.txt",
        probe.forward_vectors + probe.back_vectors + probe.currents)
    forwards, backs = columns[:count], columns[count:2 * count]
    frequency_i, columns_i = read_wrdata(
        folder / f"loop{probe.index}_current.txt", probe.forward_vectors + probe.currents)
    if not np.allclose(frequency, frequency_i, rtol=1e-9):
        raise ProbeError(f"loop {probe.label}: the two injections have different frequencies")
    for forward_k, back_k in zip(forwards, backs):
        if np.any(np.abs(forward_k - back_k - 1.0) > 1e-6 + 1e-7 * (np.abs(forward_k) + np.abs(back_k))):
            raise ProbeError(f"loop {probe.label}: voltage injection data do not show the 1 V source")

    # Common mode of a pair: mean voltage and summed current.
    forward, back = sum(forwards) / count, sum(backs) / count
    current_i = sum(columns_i[count:])

    # i(vprobe) flows from the forward side to the back side inside the source.
    back_current = -current_i
    forward_current = back_current + 1.0
    denominator = 2 * forward * forward_current - back * forward_current - forward * back_current
    if np.any(denominator == 0):
        raise ProbeError(f"loop {probe.label}: double injection is singular")
    gain = (back * back_current - forward * forward_current) / denominator
    if not np.all(np.isfinite(gain)):
        raise ProbeError(f"loop {probe.label}: loop gain is not finite")
    return frequency, gain


def winding(gain):
    """Turns of 1 + T around the origin, counterclockwise, over both signs of frequency."""
    angle = np.unwrap(np.angle(1 + gain))
    turns = (angle[-1] - angle[0]) / math.pi
    return turns, int(round(turns))


def margins(frequency, gain, label):
    """Return dc gain in dB, first unity-gain frequency and the smallest margin over crossings."""
    if np.any(gain == 0):
        raise ProbeError(f"loop {label}: loop gain is zero at {frequency[np.argmax(gain == 0)]:g} Hz")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if np.max(magnitude) <= 0:
        raise ProbeError(f"loop {label}: loop gain never exceeds 1 "
                         f"(largest {10 ** (np.max(magnitude) / 20):.3g})")
    if gain[0].real <= 0:
        raise ProbeError(f"loop {label}: positive feedback at DC, loop gain {gain[0].real:.4g} "
                         f"{gain[0].imag:+.4g}j at {frequency[0]:g} Hz (an open-loop right-half-plane "
                         f"pole, or the probe turned the wrong way); no margin is given")
    if magnitude[-1] > 0:
        raise ProbeError(f"loop {label}: loop gain is still above 1 at {frequency[-1]:g} Hz")

    log_frequency = np.log10(frequency)
    crossings = []
    for k in range(len(frequency) - 1):
        a, b = magnitude[k], magnitude[k + 1]
        if (a > 0 >= b) or (a <= 0 < b):
            t = a / (a - b)
            crossing = 10 ** (log_frequency[k] + t * (log_frequency[k + 1] - log_frequency[k]))
            angle = phase[k] + t * (phase[k + 1] - phase[k])
            crossings.append((crossing, angle, a > 0))

    # The margin is the angle from T to -1, which holds while the circuit opened at the probe is
    # stable. A counterclockwise turn around -1 means that it is not, and no margin follows from T
    # alone; a clockwise turn is an unstable loop, whose lag counted from DC gives a negative margin.
    turns, whole = winding(gain)
    distances = ", ".join(f"{180 - abs((angle + 180) % 360 - 180):.1f}" for _, angle, _ in crossings)
    if abs(turns - whole) > 0.25:
        raise ProbeError(f"loop {label}: 1 + T turns {turns:.2f} times around 0, not a whole number; "
                         f"the sweep does not settle the count")
    if whole > 0:
        raise ProbeError(f"loop {label}: the loop gain circles -1 counterclockwise ({whole} turns over "
                         f"both signs of frequency), so the circuit opened at the probe has "
                         f"right-half-plane poles and no margin follows from T alone (T lies "
                         f"{distances} deg from -1 where |T| = 1)")
    if whole == 0:
        worst = min(180 - abs((angle + 180) % 360 - 180) for _, angle, _ in crossings)
    else:
        worst = min(180 - abs(angle) for _, angle, _ in crossings)
    first_down = next(c for c in crossings if c[2])
    return magnitude[0], first_down[0], worst, len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("template", help="ac deck template with *loop and *check lines")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--timeout", type=float, default=1800.0, help="seconds for each ngspice run")
    args = parser.parse_args(argv)

    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ProbeError("no run folder: set SIGNOFF_DIR or pass --dir")
        folder = Path(folder).resolve()
        if not folder.is_dir():
            raise ProbeError(f"run folder {folder} does not exist")
        template = Template(args.template)
        root, probes = place_probes(template)
        body = deck_body(template, root, folder)
        for old in folder.glob("loop*_*.txt"):
            old.unlink()

        first = run_ngspice(write_deck(folder, "loop_operating_point.cir", body,
                                       operating_point_control(template)),
                            folder, args.ngspice, args.timeout)
        solution = read_operating_point(first)
        lines = read_checks(first, template.checks)
        if TRANSIENT_OP.search(first):
            if not template.checks:
                raise ProbeError("the operating point needed a transient start and the deck has no *check "
                                 "line to show that it is the intended state")
            lines.append("note: the operating point came from a transient start; its checks passed")
        nodeset = folder / "loop_nodeset.spice"
        nodeset.write_text("".join(f".nodeset v({name})={value!r}\n" for name, value in solution.items()))

        second = run_ngspice(write_deck(folder, "loop_sweep.cir", body + [f".include {nodeset}"],
                                        operating_point_control(template)
                                        + sweep_control(template, probes)),
                             folder, args.ngspice, args.timeout)
        if TRANSIENT_OP.search(second):
            raise ProbeError("the sweep pass needed a transient start from the first solution")
        repeat = read_operating_point(second)
        moved = [name for name, value in solution.items()
                 if abs(repeat.get(name, math.inf) - value) > REPEAT_TOLERANCE_V]
        if moved:
            raise ProbeError(f"the sweep pass found another operating point ({len(moved)} nodes moved, "
                             f"first {moved[0]})")
        read_checks(second, template.checks)

        # Every loop is judged before anything is printed, so one bad loop names the others too.
        failures, measured = [], []
        for probe in probes:
            try:
                frequency, gain = loop_gain(folder, probe)
                dc_db, ugf, margin, count = margins(frequency, gain, probe.label)
            except ProbeError as error:
                failures.append(str(error))
                continue
            measured.append(f"loop {probe.label}: margin {margin:.2f} deg at {ugf:.5g} Hz")
            lines.append(f"loop {probe.label}: {probe.loop.cell} at {'.'.join(probe.path)}, "
                         f"net {probe.loop.net}")
            if count > 1:
                lines.append(f"loop {probe.label}: {count} unity-gain crossings, smallest margin taken")
            lines.append(f"dc_gain_db = {dc_db:.2f}")
            lines.append(f"ugf_hz = {ugf:.5g}")
            lines.append(f"pm_deg = {margin:.2f}")
        if failures:
            raise ProbeError("\n".join(failures + [f"not printed as a figure: {text}" for text in measured]))
    except ProbeError as error:
        print(f"loop_probe: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
