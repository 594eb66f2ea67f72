#!/usr/bin/env python3
"""Saturation margins of every gm_cell and cmfb of the filter, nodes at vcm +/-0.12 V."""

import argparse
import fnmatch
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
from loop_probe import GROUND, in_kit, split_params, strip_comment  # noqa: E402
from model import bench as model_bench  # noqa: E402

SCHEMATICS = {"gm_cell": "cells/gm_cell.spice", "cmfb": "cells/cmfb.spice"}
FILTER = "xdut"  # the filter's instance in benches/fixture.spice
INPUT_V = 0.24  # differential, so every node side sits 0.12 V off vcm
NODESET = (".nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.12 v(xdut.n1n)=0.88 "
           "v(xdut.n2p)=1.12 v(xdut.n2n)=0.88 v(outp)=1.12 v(outn)=0.88")

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_")
SIZE_KEYS = ("w", "l", "nf", "m", "mult")
FATAL_LOG = re.compile(r"^\s*error|simulation\(s\) aborted|doanalyses|no such vector|not available",
                       re.IGNORECASE | re.MULTILINE)

# JUDGED DEVICES
# A series stack of equal devices with one gate is judged at its drain-end segment, which
# saturates exactly when the stack does.
JUDGED = {
    "gm_cell": (
        "xfp", "xfn",                      # followers
        "xlp1", "xln1",                    # follower loads
        "xspc", "xsnc", "xmpc", "xmnc",    # shunt and mirror cascodes
        "xsp1", "xsn1", "xmp1", "xmn1",    # shunts and output mirrors
        "xop", "xon",                      # sink cascodes
        "xop1", "xon1", "xopc1", "xonc1",  # fixed and steered sinks
    ),
    "cmfb": (
        "xap", "xam", "xbp", "xbm",        # difference pairs
        "xtp1", "xtn1", "xsp1", "xsn1",    # tails
        "xsf1", "xsd", "xso1",             # sense sources, sense diode, output mirror
        # The hold stack is in: it sinks the integrator's current from sense, a current source
        # whose gate moves, and out of saturation its current would follow sense.
        "xa1",
        "xmd", "xmo",                      # integrating mirror
        "xr1",                             # cmc diodes
        "xrf1",                            # start-up source
    ),
}

# Every other device of the two cells is a parallel copy of a judged one, on the same nets, or is
# left out here by name with its reason; any other device stops the bench.
LEFT_OUT = {
    "gm_cell": (
        (("xqa*", "xqb*"), "the triode quad"),
        (("xsbpn", "xsbpp", "xsbpo", "xsbnn", "xsbnp", "xsbno"),
         "range switches, in triode when on"),
        (("xlp[2-8]", "xln[2-8]", "xsp2", "xsn2", "xmp2", "xmn2", "xop[2-4]", "xon[2-4]", "xopc2", "xonc2"),
         "source-end segments of series stacks, in triode by design"),
    ),
    "cmfb": (
        (("xtp[2-4]", "xtn[2-4]", "xsp[2-4]", "xsn[2-4]", "xa[2-4]"),
         "source-end segments of series stacks, in triode by design"),
        (("xtpe", "xtne", "xspe", "xsne", "xrce", "xes", "xer", "xem", "xeh", "xec", "xep", "xen"),
         "enable switches, in triode when on and without current when off"),
        (("xcp", "xcq", "xcn", "xcr"),
         "integrating pairs, neither source nor mirror; their drain hold is the integrator's "
         "output, which the loop sets wherever the hold stack needs it"),
        (("xrc",), "start-up clamp, which turns off as reference falls"),
        (("xrd", "xup[1-4]", "xun[1-4]"), "start-up rectifier and its outputs, off at balance"),
    ),
}


class BenchError(Exception):
    pass


# NETLIST READING

class Device:
    def __init__(self, name, drain, gate, source, model, params, origin):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.model = model
        self.params = params
        self.origin = origin

    @property
    def size(self):
        """w, l, nf, m and mult; read only where devices are compared, since other cells give theirs
        as expressions."""
        values = {}
        for param in self.params:
            key, _, value = param.partition("=")
            if key in SIZE_KEYS:
                try:
                    values[key] = round(model_bench.spice_number(value), 9)
                except model_bench.BenchError as error:
                    raise BenchError(f"{self.origin}: {self.name}: {error}") from None
        if "w" not in values or "l" not in values:
            raise BenchError(f"{self.origin}: {self.name} has no w or l")
        return tuple(values.get(key, 1.0) for key in SIZE_KEYS)

    def same_nets(self, other):
        return (self.model == other.model and self.gate == other.gate
                and {self.drain, self.source} == {other.drain, other.source})

    def describe(self):
        return f"{self.model} with gate {self.gate} between {self.drain} and {self.source}"


class Subckt:
    def __init__(self, name, ports, origin):
        self.name = name
        self.ports = ports
        self.origin = origin
        self.devices = []
        self.instances = []  # (name, nets, cell)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation line with nothing before it: {raw.strip()}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_netlist(path, subckts, top=None, skip=()):
    """Subcircuits of a netlist and the files it includes; top collects instances outside them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    current = None
    for line in logical_lines(path.read_text()):
        tokens = re.sub(r"\s*=\s*", "=", line.lower()).split()
        word = tokens[0]
        if word in (".include", ".inc"):
            target = (path.parent / tokens[1].strip("'\"")).resolve() if len(tokens) > 1 else None
            if target is None:
                raise BenchError(f"{path}: .include with no file")
            if target not in skip and not in_kit(target):
                read_netlist(target, subckts, top, skip)
        elif word == ".subckt":
            if current is not None:
                raise BenchError(f"{path}: .subckt {tokens[1]} inside {current.name}")
            ports, _ = split_params(tokens[2:])
            if tokens[1] in subckts:
                raise BenchError(f"{path}: subcircuit {tokens[1]} is already defined in {subckts[tokens[1]].origin}")
            current = Subckt(tokens[1], ports, path)
            subckts[current.name] = current
        elif word == ".ends":
            if current is None:
                raise BenchError(f"{path}: .ends with no .subckt")
            current = None
        elif word[0] == "x":
            nets, params = split_params(tokens[1:])
            if not nets:
                raise BenchError(f"{path}: instance {word} names no subcircuit")
            nets, cell = nets[:-1], nets[-1]
            if KIT_MOS.match(cell):
                if len(nets) != 4:
                    raise BenchError(f"{path}: {word} has {len(nets)} nets, a kit transistor has 4")
                if current is None:
                    raise BenchError(f"{path}: transistor {word} outside a subcircuit")
                drain, gate, source, _ = nets
                current.devices.append(Device(word, drain, gate, source, cell, params, path))
            elif current is not None:
                current.instances.append((word, nets, cell))
            elif top is not None:
                top.append((word, nets, cell))
    if current is not None:
        raise BenchError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


# JUDGED DEVICES

def judged_devices(cell, subckt):
    """The schematic's judged devices, after checking that every other one is a copy or left out."""
    names = {device.name: device for device in subckt.devices}
    for name in JUDGED[cell]:
        if name not in names:
            raise BenchError(f"{cell}: judged device {name} is not a transistor of {subckt.origin}")
    judged = [names[name] for name in JUDGED[cell]]
    for device in subckt.devices:
        reasons = [reason for patterns, reason in LEFT_OUT[cell]
                   if any(fnmatch.fnmatchcase(device.name, pattern) for pattern in patterns)]
        covered = device.name in JUDGED[cell] or any(device.same_nets(other) for other in judged)
        if covered and reasons:
            raise BenchError(f"{cell}: device {device.name} of {subckt.origin} is judged and left out")
        if not covered and len(reasons) != 1:
            state = "neither judged nor left out" if not reasons else "left out twice"
            raise BenchError(f"{cell}: device {device.name} of {subckt.origin} is {state}")
    return judged


def find_device(device, subckt):
    """The simulated netlist's device of a schematic one: same model, gate and drain-source nets."""
    candidates = [other for other in subckt.devices if other.same_nets(device)]
    if not candidates:
        raise BenchError(f"{subckt.name}: no {device.describe()} in {subckt.origin}, "
                         f"so {device.name} cannot be judged")

    # Copies of the schematic's own size come first: cmfb's sense sources xsf1 to xsf3 share
    # their nets at two widths.
    same_size = [other for other in candidates if other.size == device.size]
    if same_size:
        candidates = same_size
    sizes = {other.size for other in candidates}
    if len(sizes) > 1:
        listed = ", ".join(f"{other.name} (w={other.size[0]:g} l={other.size[1]:g})" for other in candidates)
        raise BenchError(f"{subckt.name}: {device.name} matches devices of different size in "
                         f"{subckt.origin}: {listed}")
    return next((other for other in candidates if other.name == device.name), candidates[0])


# FILTER INSTANCES

def cell_instances(subckts, top, cells):
    """(path, cell, port nets seen from the top) of every instance of the cells below the top."""
    found = []

    def walk(path, cell, nets, trail):
        subckt = subckts[cell]
        if len(nets) != len(subckt.ports):
            raise BenchError(f"{'.'.join(path)} connects {len(nets)} nets to {cell}, which has "
                             f"{len(subckt.ports)} ports")
        ports = dict(zip(subckt.ports, nets))
        if cell in cells:
            found.append((path, cell, ports))
        for name, inner_nets, child in subckt.instances:
            if child not in subckts:
                continue
            if child in trail:
                raise BenchError(f"{child} instances itself")
            flat = [flat_net(net, path, ports) for net in inner_nets]
            walk(path + (name,), child, flat, trail | {child})

    for name, nets, cell in top:
        if cell in subckts:
            walk((name,), cell, ["0" if net in GROUND else net for net in nets], frozenset({cell}))
    return found


def flat_net(net, path, ports):
    if net in GROUND:
        return "0"
    if net in ports:
        return ports[net]
    return ".".join(path + (net,))


def off_rail(device, ports):
    """The rail that holds a transistor off in this instance (nfet gate on vss, pfet gate on vdd)."""
    rail = "vss" if KIT_MOS.match(device.model).group(1) == "n" else "vdd"
    if device.gate in ports and rail in ports and ports[device.gate] == ports[rail]:
        return rail
    return None


def instance_name(path):
    """An instance's path below the filter, as the margin lines name it."""
    return ".".join(path[1:]) if path[0] == FILTER and len(path) > 1 else ".".join(path)


# DECK

DECK = """* gm_cell and cmfb saturation margins, nodes at vcm +/-0.12 V
.include {header}
.include {netlist}
{fixture}
vsupply vdd 0 {{vdd}}
ven en_drive 0 {{vdd}}
vin vdiff 0 dc {input_v}

{nodeset}

.control
set num_threads=1
op
echo node1 $&v(xdut.n1p) $&v(xdut.n1n) node2 $&v(xdut.n2p) $&v(xdut.n2n) node3 $&v(outp) $&v(outn)
{probes}
echo margins_finished
.endc
.end
"""


def probe_lines(judged):
    """ngspice lines that print vds and vdsat of each judged transistor by its index."""
    lines = []
    for index, (path, _, _, simulated) in enumerate(judged):
        vector = f"@m.{'.'.join(path)}.{simulated.name}.m{simulated.model}"
        lines.append(f"let vds{index} = {vector}[vds]")
        lines.append(f"let vdsat{index} = {vector}[vdsat]")
        lines.append(f"echo device_op {index} $&vds{index} $&vdsat{index}")
    return "\n".join(lines)


def run_ngspice(ngspice, deck, directory):
    path = directory / "margins.sp"
    path.write_text(deck)
    log_path = directory / "margins.log"
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=directory, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"ngspice ({ngspice}) is not installed or not on PATH") from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    match = FATAL_LOG.search(log)
    if match:
        line = log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"ngspice: {line.strip()} (see {log_path})")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} (see {log_path})")
    if not re.search(r"^margins_finished\s*$", log, re.MULTILINE):
        raise BenchError(f"ngspice stopped before the end of {path.name} (see {log_path})")
    return log


# RESULTS

def read_operating_points(log, count):
    """vds and vdsat of each judged transistor, in volts, by index; every one exactly once."""
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or fields[0] != "device_op":
            continue
        if len(fields) != 4 or not fields[1].isdigit():
            raise BenchError(f"cannot read the ngspice line '{line.strip()}'")
        index = int(fields[1])
        if index >= count or index in values:
            raise BenchError(f"unexpected or repeated ngspice line '{line.strip()}'")
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError:
            raise BenchError(f"cannot read the ngspice line '{line.strip()}'") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise BenchError(f"ngspice printed a value that is not finite: '{line.strip()}'")
        values[index] = (vds, vdsat)
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise BenchError(f"ngspice printed no vds and vdsat for {len(missing)} of {count} devices "
                         f"(first index {missing[0]})")
    return [values[index] for index in range(count)]


def margin_rows(judged, operating_points):
    """(instance, device, vds_mv, vdsat_mv, margin_mv), the instance named below the filter."""
    rows = []
    for (path, _, device, _), (vds, vdsat) in zip(judged, operating_points):
        instance = instance_name(path)
        vds_mv, vdsat_mv = 1e3 * abs(vds), 1e3 * abs(vdsat)
        rows.append((instance, device.name, vds_mv, vdsat_mv, vds_mv - vdsat_mv))
    return rows


def worst(rows):
    if not rows:
        raise BenchError("no device was judged")
    return min(rows, key=lambda row: row[4])


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def judged_list(root, netlist, skip):
    """(path, cell, schematic device, simulated device) for every judged transistor."""
    schematic = {}
    for cell, relative in SCHEMATICS.items():
        subckts = read_netlist(root / relative, {})
        if cell not in subckts:
            raise BenchError(f"{relative} defines no subcircuit {cell}")
        schematic[cell] = judged_devices(cell, subckts[cell])

    subckts, top = {}, []
    read_netlist(netlist, subckts, skip=skip)
    read_netlist(root / "benches" / "fixture.spice", subckts, top, skip)
    for cell in SCHEMATICS:
        if cell not in subckts:
            raise BenchError(f"the simulated netlist {netlist} defines no subcircuit {cell}")
    instances = [entry for entry in cell_instances(subckts, top, SCHEMATICS) if entry[0][0] == FILTER]
    for cell in SCHEMATICS:
        if not any(entry[1] == cell for entry in instances):
            raise BenchError(f"the filter has no instance of {cell}")

    matches = {cell: [(device, find_device(device, subckts[cell])) for device in devices]
               for cell, devices in schematic.items()}
    judged, notes = [], []
    for path, cell, ports in instances:
        for device, simulated in matches[cell]:
            rail = off_rail(device, ports)
            if rail:
                notes.append(f"not judged: {instance_name(path)} {device.name}, gate {device.gate} "
                             f"on {rail}, so off")
                continue
            judged.append((path, cell, device, simulated))
    return judged, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)
    try:
        root = Path.cwd()
        directory = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        for path in (directory, header, netlist):
            if not path.exists():
                raise BenchError(f"{path} does not exist")
        judged, notes = judged_list(root, netlist, {header.resolve()})
        deck = DECK.format(header=header, netlist=netlist, fixture=model_bench.fixture(root), input_v=INPUT_V,
                           nodeset=NODESET, probes=probe_lines(judged))
        log = run_ngspice(args.ngspice, deck, directory)
        rows = margin_rows(judged, read_operating_points(log, len(judged)))
        instance, device, _, _, margin = worst(rows)
    except BenchError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for row in rows:
        print("margin_mv {} {} {:.2f} {:.2f} {:.2f}".format(*row))
    print(f"worst_margin_at {instance} {device}")
    print(f"worst_margin_mv = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
