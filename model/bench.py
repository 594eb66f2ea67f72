"""Model bench: parameters of one gm_cell and the node capacitances from block simulations at the
run's corner, the model's cutoff against the transistor-level ac bench, printed as name = value."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
from scipy import optimize

from .nodal import cutoff_hz, dc_gain_db, offset_sigma_mv, output_noise_uv, thd_dbc
from .parameters import LADDER, CellParameters, FilterParameters, save_parameters

KT = 1.380649e-23

# Pins of each node: cells whose output drives it and cells whose input senses it, from
# cells/darter_quad.spice. Each node also carries one cmfb, whose inputs are measured with it.
NODE_NETS = {1: ("n1p", "n1n"), 2: ("n2p", "n2n"), 3: ("outp", "outn")}
NODE_CAPS = {1: "xc1", 2: "xc2", 3: "xc3"}
NEXT_STAGE_F = 1e-12  # cloadp and cloadn of benches/fixture.spice, on the output node
OFFSET_CELLS = 30  # mismatch samples of the cell, as the offset row's count
OFFSET_SEED = 11


class BenchError(Exception):
    pass


# NETLIST READING

def read_top(root):
    """Node capacitor instances, wire capacitors and cell pins of the filter's own netlist."""
    text = (root / "cells" / "darter_quad.spice").read_text()
    node_caps, wires, outputs, inputs = {}, {node: 0.0 for node in NODE_NETS}, {}, {}
    net_node = {net: node for node, nets in NODE_NETS.items() for net in nets}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[-1] == "gm_cell":
            name, inp, outp = words[0], words[3], words[5]
            if inp in net_node:
                inputs[net_node[inp]] = inputs.get(net_node[inp], 0) + 1
            if outp in net_node:
                outputs[net_node[outp]] = outputs.get(net_node[outp], 0) + 1
        elif words[0] in NODE_CAPS.values():
            node_caps[words[0]] = line.split(None, 1)[1]
        elif words[0].startswith("cw") and words[1] in net_node:
            # the same value sits on both sides, so one side's value is the node's
            if words[1].endswith("p"):
                wires[net_node[words[1]]] += spice_number(words[3])
    for node, name in NODE_CAPS.items():
        if name not in node_caps:
            raise BenchError(f"cells/darter_quad.spice has no node capacitor {name}")
        if node not in outputs or node not in inputs:
            raise BenchError(f"cells/darter_quad.spice: no cell pins found on node {node}")
    return node_caps, wires, outputs, inputs


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    try:
        return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)
    except (AttributeError, ValueError):
        raise BenchError(f"cannot read the SPICE number {text!r}") from None


# DECKS

def hints(root, copies):
    """The filter's operating-point hints (benches/op_hints.spice), with the hints of the filter's
    own instance repeated for each copy of a block, as {copy: instance} names it, in every block
    of the file."""
    path = root / "benches" / "op_hints.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines, found = [], dict.fromkeys(copies, 0)
    for line in path.read_text().splitlines():
        lines.append(line)
        match = re.fullmatch(r"\.nodeset v\(xdut\.([^.()]+)\.([^()]+)\)=(.+)", line.strip())
        if not match:
            continue
        instance, net, value = match.groups()
        for copy, source in copies.items():
            if source == instance:
                lines.append(f".nodeset v({copy}.{net})={value}")
                found[copy] += 1
    missing = [copy for copy, count in found.items() if not count]
    if missing:
        raise BenchError(f"{path.name} holds no hint for the instance of {', '.join(missing)}")
    return "\n".join(lines)


def fixture(root):
    text = (root / "benches" / "fixture.spice").read_text()
    return text.replace(".include ../cells/", f".include {root}/cells/")


CELL_DECK = """* gm_cell and node capacitors in the filter's own bias, for the model
.include {header}
.include {netlist}
{fixture}
vsupply vdd 0 {{vdd}}
ven en_drive 0 {{vdd}}
vin vdiff 0 dc 0

* CELL UNDER TEST
* Differential drive vd around vcm; outputs held at vcm, their currents read through the sources.
ecmi cin 0 vcm 0 1
vd vdc 0 dc 0 ac 1
einp inp_t cin vdc 0 0.5
einn inn_t cin vdc 0 -0.5
vinp inp_s inp_t dc 0
vinn inn_s inn_t dc 0
vo vo_c 0 dc 0 ac 0
eoutp outp_s cin vo_c 0 0.5
eoutn outn_s cin vo_c 0 -0.5
vholdp outp_s outp_t dc 0
vholdn outn_s outn_t dc 0
xcell vdd 0 inp_s inn_s outp_t outn_t xdut.vc1 xdut.vc2 xdut.cmc1 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
hsensep nsp 0 vholdp 1meg
hsensen nsn 0 vholdn 1meg

* NODE CAPACITORS
* Copies of the filter's three, each with a copy of its cmfb whose output is held at the
* filter's own cmc, driven differentially around vcm.
vc cc 0 dc 0 ac 0
ecp cp_t cin cc 0 0.5
ecn cn_t cin cc 0 -0.5
{node_caps}

{hints}

.control
set num_threads=1
op
print v(vcm) v(xdut.vc1) v(xdut.vc2)

* transconductance and its cubic term
dc vd -0.15 0.15 0.025
wrdata {dir}/model_dc.txt i(vholdn) i(vholdp)

* transconductance against frequency, and the input capacitance
ac dec 20 10 2meg
wrdata {dir}/model_g.txt i(vholdn) i(vholdp) i(vinp)

* output admittance
alter @vd[acmag] = 0
alter @vo[acmag] = 1
ac dec 20 10 2meg
wrdata {dir}/model_out.txt i(vholdp)

* node capacitors
alter @vo[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 10 2meg
wrdata {dir}/model_caps.txt {cap_currents}

* input-referred noise
alter @vc[acmag] = 0
alter @vd[acmag] = 1
noise v(nsp, nsn) vd dec 10 10 2meg
setplot previous
wrdata {dir}/model_noise.txt inoise_spectrum
.endc
.end
"""


OFFSET_DECK = """* gm_cell input-referred offset, mismatch samples in the filter's own bias, for the model
.include {header}
.include {netlist}
{fixture}
vsupply vdd 0 {{vdd}}
ven en_drive 0 {{vdd}}
vin vdiff 0 dc 0
ecmi cin 0 vcm 0 1

* CELLS UNDER TEST
* Every copy draws its own mismatch. Inputs and outputs sit at vcm, and each output current is
* read through its holding source.
{cells}

{hints}

.control
set num_threads=1
op
wrdata {dir}/model_offset.txt {currents}
.endc
.end
"""


def run_ngspice(deck, directory, name):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=directory)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise BenchError(f"ngspice failed on {path.name}, see {log}")
    return text


def read_columns(path, columns):
    """wrdata writes a scale and a value column per vector; complex vectors get real and imaginary."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != columns or not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"{path.name}: expected {columns} finite columns, got {data.shape[1]}")
    return data


# PARAMETER EXTRACTION

def transconductance_and_cubic(data):
    """Fit i = G v - G a3 v^3 (odd terms up to v^5) to the differential output current."""
    voltage = data[:, 0]
    current = data[:, 1] - data[:, 3]
    basis = numpy.column_stack([voltage, voltage ** 3, voltage ** 5])
    (g1, g3, _), *_ = numpy.linalg.lstsq(basis, current, rcond=None)
    if not g1 > 0:
        raise BenchError(f"transconductance from the DC sweep is {g1}")
    return g1, -g3 / g1


def pole_and_zero(data, fc):
    """Fit G(f)/G0 = (1 + j f/fz) / (1 + j f/(Q fp) - (f/fp)^2) from fc/10 to 5 fc.

    The follower loop is of second order, and the lead capacitors put a zero below its pole pair,
    so G rises a little towards ten times the cutoff before it falls. Further out more poles
    show, which the stopband alone sees."""
    frequency = data[:, 0]
    g = (data[:, 1] + 1j * data[:, 2]) - (data[:, 4] + 1j * data[:, 5])
    ratio = g / g[0]
    band = (frequency >= fc / 10) & (frequency <= 5 * fc)
    f, h = frequency[band], ratio[band]

    def residual(logs):
        fz, fp, q = numpy.exp(logs)
        model = (1 + 1j * f / fz) / (1 + 1j * f / (q * fp) - (f / fp) ** 2)
        error = model / h - 1
        return numpy.concatenate([error.real, error.imag])

    start = numpy.log([10 * fc, 10 * fc, 1.0])
    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    fz, fp, q = numpy.exp(result.x)
    worst = numpy.max(numpy.abs(result.fun))
    if not result.success or worst > 0.02:
        raise BenchError(f"G(f) fit is off by {100 * worst:.2g}% from fc/10 to 5 fc")
    return fp, fz, q, g[0].real


def input_capacitance(data, fc):
    """Per-side capacitance from the current into inp under a differential drive of 1 V."""
    frequency = data[:, 0]
    current = data[:, 7] + 1j * data[:, 8]
    index = numpy.argmin(abs(frequency - fc))
    return -current[index].imag / (2 * math.pi * frequency[index] * 0.5)


def output_admittance(data, fc):
    frequency = data[:, 0]
    current = data[:, 1] + 1j * data[:, 2]
    index = numpy.argmin(abs(frequency - fc))
    conductance = current[0].real / 0.5
    capacitance = current[index].imag / (2 * math.pi * frequency[index] * 0.5)
    return conductance, capacitance


def node_capacitances(data, fc):
    frequency = data[:, 0]
    index = numpy.argmin(abs(frequency - fc))
    values = []
    for node in range(3):
        current = data[index, 1 + 3 * node] + 1j * data[index, 2 + 3 * node]
        values.append(current.imag / (2 * math.pi * frequency[index] * 0.5))
    return values


def noise_density(data, fc):
    """S(f) = S_white (1 + f_corner / f), fitted on a log weight from 10 Hz to fc."""
    frequency, density = data[:, 0], data[:, 1] ** 2
    band = frequency <= fc
    f, s = frequency[band], density[band]
    basis = numpy.column_stack([numpy.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = numpy.linalg.lstsq(basis, numpy.ones_like(f), rcond=None)
    if not white > 0:
        raise BenchError(f"white noise fit gave {white}")
    return white, max(flicker, 0.0) / white


def offset_sigma(data, transconductance):
    """Input-referred offset sigma of one cell from the standing differential output currents."""
    currents = data[0, 1::2]
    if currents.size != 2 * OFFSET_CELLS:
        raise BenchError(f"model_offset.txt holds {currents.size} currents, expected {2 * OFFSET_CELLS}")
    offsets = (currents[1::2] - currents[0::2]) / transconductance
    return float(numpy.std(offsets, ddof=1))


def mismatch_header(header, directory):
    """A copy of the run's header with mismatch on and the bench's own seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M) or not re.search(r"^\.option seed=", text, re.M):
        raise BenchError(f"{header} sets no MC_MM_SWITCH=0 or seed, so mismatch cannot be switched on")
    text = re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text = re.sub(r"^\.option seed=.*$", f".option seed={OFFSET_SEED}", text, flags=re.M)
    path = directory / "mismatch_header.spice"
    path.write_text(text)
    return path


def extract(directory, fc, wires, outputs, inputs):
    """Model parameters from the written results of the cell deck."""
    g_dc, cubic = transconductance_and_cubic(read_columns(directory / "model_dc.txt", 4))
    pole, zero, quality, g_ac = pole_and_zero(read_columns(directory / "model_g.txt", 9), fc)
    c_in = input_capacitance(read_columns(directory / "model_g.txt", 9), fc)
    g_out, c_out = output_admittance(read_columns(directory / "model_out.txt", 3), fc)
    c_nodes = node_capacitances(read_columns(directory / "model_caps.txt", 9), fc)
    white, corner = noise_density(read_columns(directory / "model_noise.txt", 2), fc)
    offset = offset_sigma(read_columns(directory / "model_offset.txt", 4 * OFFSET_CELLS), g_dc)

    capacitances = []
    for node in (1, 2, 3):
        total = c_nodes[node - 1] + wires[node] + outputs[node] * c_out + inputs[node] * c_in
        if node == 3:
            total += NEXT_STAGE_F
        capacitances.append(total)

    cell = CellParameters(transconductance_s=g_ac, output_conductance_s=max(g_out, 0.0),
                          pole_hz=pole, zero_hz=zero, pole_q=quality, cubic_per_v2=cubic, offset_sigma_v=offset,
                          noise_white_v2_per_hz=white, flicker_corner_hz=corner)
    figures = {
        "cell_g_us": 1e6 * g_ac, "cell_g_dc_us": 1e6 * g_dc, "cell_gout_ns": 1e9 * g_out,
        "cell_pole_khz": 1e-3 * pole, "cell_pole_q": quality, "cell_zero_khz": 1e-3 * zero, "cell_cubic_per_v2": cubic,
        "cell_offset_mv": 1e3 * offset,
        "cell_cin_ff": 1e15 * c_in, "cell_cout_ff": 1e15 * c_out,
        "cell_noise_nv": 1e9 * math.sqrt(white), "cell_flicker_corner_hz": corner,
        "node1_pf": 1e12 * capacitances[0], "node2_pf": 1e12 * capacitances[1],
        "node3_pf": 1e12 * capacitances[2],
    }
    return FilterParameters(LADDER, tuple(capacitances), cell, {}), figures


# MAIN

def main():
    root = Path.cwd()
    directory = Path(os.environ["SIGNOFF_DIR"])
    rsel = float(os.environ["SIGNOFF_RSEL"])
    fc = 2e3 + 18e3 * rsel
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    node_caps, wires, outputs, inputs = read_top(root)
    cap_lines = "\n".join(f"vcp{index} cp_t cp{index} dc 0\nvcn{index} cn_t cn{index} dc 0\n"
                          f"x{name}m cp{index} cn{index} 0 xdut.rselb {body.split(None, 4)[4]}\n"
                          f"ecmc{index} cmc{index}m 0 xdut.cmc{index} 0 1\n"
                          f"xcm{index}m vdd 0 cp{index} cn{index} vcm cmc{index}m xdut.vbn xdut.vbp en "
                          f"xdut.enb cmfb"
                          for index, (name, body) in enumerate(sorted(node_caps.items()), 1))
    cap_currents = " ".join(f"i(vcp{index})" for index in range(1, 4))
    # Each copy starts from the hints of the filter's block that sits in the same bias: the cell
    # under test from the first input cell, the node capacitors and their cmfb from the filter's own.
    copies = {"xcell": "xin1"}
    for index, (name, _) in enumerate(sorted(node_caps.items()), 1):
        copies[f"x{name}m"] = name
        copies[f"xcm{index}m"] = f"xcm{index}"
    deck = CELL_DECK.format(header=header, netlist=netlist, fixture=fixture(root), fc=fc,
                            dir=directory, node_caps=cap_lines, cap_currents=cap_currents,
                            hints=hints(root, copies))
    run_ngspice(deck, directory, "model_cell")

    cells = "\n".join(f"vholdp{index} cin outp{index} dc 0\nvholdn{index} cin outn{index} dc 0\n"
                      f"xcell{index} vdd 0 cin cin outp{index} outn{index} xdut.vc1 xdut.vc2 xdut.cmc1 "
                      f"xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell"
                      for index in range(OFFSET_CELLS))
    currents = " ".join(f"i(vholdp{index}) i(vholdn{index})" for index in range(OFFSET_CELLS))
    deck = OFFSET_DECK.format(header=mismatch_header(header, directory), netlist=netlist,
                              fixture=fixture(root), dir=directory, cells=cells, currents=currents,
                              hints=hints(root, {f"xcell{index}": "xin1" for index in range(OFFSET_CELLS)}))
    run_ngspice(deck, directory, "model_offset")
    parameters, cell_figures = extract(directory, fc, wires, outputs, inputs)
    model_cutoff = cutoff_hz(parameters)
    # kept for the long sweeps, which run the model at this corner without these simulations
    save_parameters(parameters, directory / "model_parameters.txt",
                    f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')} rsel={rsel:g}, "
                    f"temp {os.environ.get('SIGNOFF_TEMP', '?')} C, vdd {os.environ.get('SIGNOFF_VDD', '?')} V")

    # the transistor-level ac bench, run here in its own folder
    ac_text = (root / "benches" / "ac.sp").read_text()
    ac_text = re.sub(r"^\.param rsel=.*$", "", ac_text, flags=re.M)
    ac_text = ac_text.replace(".include fixture.spice",
                              f".include {header}\n.include {netlist}\n{fixture(root)}")
    ac_text = ac_text.replace(".include op_hints.spice", f".include {root}/benches/op_hints.spice")
    ac_dir = directory / "ac"
    ac_dir.mkdir(exist_ok=True)
    log = run_ngspice(ac_text, ac_dir, "ac")
    match = re.search(r"^f3db_hz\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BenchError("the ac bench printed no f3db_hz")
    ac_cutoff = float(match.group(1))
    if not ac_cutoff > 0:
        raise BenchError(f"the ac bench printed f3db_hz = {ac_cutoff}")

    figures = {
        **cell_figures,
        "model_gain_db": dc_gain_db(parameters), "model_cutoff_hz": model_cutoff,
        "ac_cutoff_hz": ac_cutoff,
        "model_noise_uv": output_noise_uv(parameters, 10.0, 10 * fc),
        "model_thd_dbc": thd_dbc(parameters, 0.3, 4e3 if rsel else 400.0),
        "model_offset_mv": offset_sigma_mv(parameters),
        "cutoff_error_pct": 100 * abs(model_cutoff - ac_cutoff) / ac_cutoff,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
