import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import (INPUT, LADDER, Cell, CellParameters, FilterParameters, Topology,  # noqa: E402
                   cutoff_hz, dc_gain_db, gain_db, load_parameters, offset_sigma_mv, output_noise_uv,
                   response, save_parameters, thd_dbc, transconductance)

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
G = 1e-6
C = 8e-12
TAU = C / G
CUTOFF = 1 / (2 * math.pi * TAU)
SECTION = Topology(1, (Cell("xin", INPUT, 1, +1), Cell("xt", 1, 1, -1)))


def ideal(transconductance_s=G, **changes):
    values = dict(transconductance_s=transconductance_s, output_conductance_s=0.0, pole_hz=None,
                  zero_hz=None, pole_q=None, cubic_per_v2=0.0, offset_sigma_v=0.0, noise_white_v2_per_hz=0.0,
                  flicker_corner_hz=0.0)
    values.update(changes)
    return CellParameters(**values)


def ladder(capacitances=(C, 2 * C, C), overrides=None, **changes):
    return FilterParameters(LADDER, capacitances, ideal(**changes), overrides or {})


def butterworth(frequency):
    s = 2j * np.pi * np.asarray(frequency) * TAU
    return 1 / (1 + 2 * s + 2 * s ** 2 + s ** 3)


# TOPOLOGY

def test_ladder_matches_the_netlist():
    nets = {"inp": INPUT, "inn": INPUT, "n1p": 1, "n1n": 1, "n2p": 2, "n2n": 2, "outp": 3, "outn": 3}
    found = set()
    for line in (ROOT / "cells" / "darter_quad.spice").read_text().splitlines():
        words = line.split()
        if not words or words[-1] != "gm_cell":
            continue
        name, _, _, inp, inn, outp, outn = words[:7]
        polarity = (1 if inp.endswith("p") else -1) * (1 if outp.endswith("p") else -1)
        assert nets[inp] == nets[inn] and nets[outp] == nets[outn]
        found.add(Cell(name, nets[inp], nets[outp], polarity))
    assert found == set(LADDER.cells)


def test_nodal_equations_written_out():
    gains = {"xin1": 1.0, "xin2": 1.1, "xt1": 0.9, "xg12": 1.2, "xg21": 0.8, "xg32": 1.05, "xg23": 0.95,
             "xt3": 1.15}
    overrides = {name: {"transconductance_s": value * G} for name, value in gains.items()}
    parameters = ladder((C, 1.7 * C, 1.3 * C), overrides, output_conductance_s=0.01 * G,
                        pole_hz=20 * CUTOFF, zero_hz=30 * CUTOFF)
    for frequency in (0.0, 0.3 * CUTOFF, CUTOFF, 4 * CUTOFF):
        s = 2j * math.pi * frequency
        shape = (1 + s / (2 * math.pi * 30 * CUTOFF)) / (1 + s / (2 * math.pi * 20 * CUTOFF))
        g = {name: value * G * shape for name, value in gains.items()}
        load = 0.01 * G
        admittance = np.array([
            [s * C + 4 * load + g["xt1"], g["xg12"], 0],
            [-g["xg21"], s * 1.7 * C + 2 * load, g["xg32"]],
            [0, -g["xg23"], s * 1.3 * C + 2 * load + g["xt3"]]])
        drive = np.array([g["xin1"] + g["xin2"], 0, 0])
        expected = np.linalg.solve(admittance, drive)[2]
        assert response(parameters, frequency) == pytest.approx(expected, rel=1e-12)


def test_follower_pole_and_lead_zero():
    lag = ideal(pole_hz=1e5)
    assert transconductance(lag, 1e5) == pytest.approx(G / (1 + 1j), rel=1e-12)
    lead = ideal(zero_hz=1e5)
    assert transconductance(lead, 1e5) == pytest.approx(G * (1 + 1j), rel=1e-12)
    cancelled = ideal(pole_hz=1e5, zero_hz=1e5)
    assert transconductance(cancelled, 3e5) == pytest.approx(G, rel=1e-12)
    pair = ideal(pole_hz=1e5, pole_q=1.3)
    assert transconductance(pair, 1e5) == pytest.approx(-1j * 1.3 * G, rel=1e-12)
    assert abs(transconductance(pair, 1e7)) == pytest.approx(G * 1e-4, rel=1e-3)
    right_half = ideal(zero_hz=-1e5)
    assert transconductance(right_half, 1e5) == pytest.approx(G * (1 - 1j), rel=1e-12)


# GAIN AND CUTOFF

def test_ideal_ladder_is_butterworth():
    parameters = ladder()
    frequencies = np.array([0.05, 0.3, 0.7, 1.0, 1.5, 3.0, 10.0]) * CUTOFF
    assert np.allclose(response(parameters, frequencies), butterworth(frequencies), rtol=1e-9, atol=0)
    assert cutoff_hz(parameters) == pytest.approx(CUTOFF, rel=1e-3)
    assert abs(dc_gain_db(parameters)) < 1e-6


def test_doubled_tau_halves_the_cutoff():
    assert cutoff_hz(ladder((2 * C, 4 * C, 2 * C))) == pytest.approx(CUTOFF / 2, rel=1e-3)
    assert cutoff_hz(ladder(transconductance_s=G / 2)) == pytest.approx(CUTOFF / 2, rel=1e-3)


@pytest.mark.parametrize("capacitances", [(2 * C, C, C), (C, C, 2 * C)])
def test_wrong_node_order_is_not_butterworth(capacitances):
    parameters = ladder(capacitances)
    frequencies = np.array([0.3, 0.7, 1.0, 1.5]) * CUTOFF
    assert not np.allclose(response(parameters, frequencies), butterworth(frequencies), rtol=0.01)
    assert abs(cutoff_hz(parameters) / CUTOFF - 1) > 0.1


def test_output_conductance_lowers_the_dc_gain():
    # Four cells load node 1, two each load nodes 2 and 3
    load = 0.05 * G
    parameters = ladder(output_conductance_s=load)
    admittance = np.array([[G + 4 * load, G, 0], [-G, 2 * load, G], [0, -G, G + 2 * load]])
    expected = np.linalg.solve(admittance, [2 * G, 0, 0])[2]
    assert dc_gain_db(parameters) == pytest.approx(20 * math.log10(expected), abs=1e-9)
    assert dc_gain_db(parameters) < -0.5


# DISTORTION

def test_section_hd3_is_a3_amplitude_squared_over_four():
    # Only the input cell is nonlinear, so at low frequency the node follows its current.
    amplitude, cubic = 0.1, 1.0
    parameters = FilterParameters(SECTION, (C,), ideal(), {"xin": {"cubic_per_v2": cubic}})
    expected = 20 * math.log10(cubic * amplitude ** 2 / 4)
    assert thd_dbc(parameters, 2 * amplitude, CUTOFF / 50, at="input") == pytest.approx(expected, abs=0.2)
    assert thd_dbc(parameters, 4 * amplitude, CUTOFF / 50, at="input") == pytest.approx(expected + 12.04, abs=0.3)


def test_matched_termination_cancels_low_frequency_distortion():
    amplitude, cubic = 0.1, 1.0
    parameters = FilterParameters(SECTION, (C,), ideal(cubic_per_v2=cubic), {})
    single = 20 * math.log10(cubic * amplitude ** 2 / 4)
    assert thd_dbc(parameters, 2 * amplitude, CUTOFF / 50, at="input") < single - 20


def test_linear_ladder_has_no_distortion():
    assert thd_dbc(ladder(), 0.3, CUTOFF / 5) < -150


def test_bad_distortion_input_raises():
    with pytest.raises(ValueError, match="at"):
        thd_dbc(ladder(), 0.3, CUTOFF / 5, at="peak")
    with pytest.raises(ValueError, match="positive"):
        thd_dbc(ladder(), 0.3, 0.0)
    with pytest.raises(ValueError, match="positive"):
        thd_dbc(ladder(), -0.3, CUTOFF / 5)


# NOISE

def thermal(xi=1.0):
    return {"noise_white_v2_per_hz": 4 * BOLTZMANN * TEMPERATURE * xi / G}


def kt_over_c(capacitance):
    return BOLTZMANN * TEMPERATURE / capacitance


def test_section_noise_is_kt_over_c():
    # S = 4kT xi / G at the input becomes G^2 S = 4kT G xi at the node, the noise of a resistor 1/G.
    # Over Z = 1/(G + sC) that integrates to 4kT G xi / (4 G C) = xi kT/C.
    parameters = FilterParameters(SECTION, (C,), ideal(), {"xt": thermal()})
    power = (output_noise_uv(parameters, CUTOFF * 1e-4, CUTOFF * 1e4) * 1e-6) ** 2
    assert power == pytest.approx(kt_over_c(C), rel=0.02)


def test_both_section_cells_double_the_noise():
    parameters = FilterParameters(SECTION, (C,), ideal(**thermal()), {})
    power = (output_noise_uv(parameters, CUTOFF * 1e-4, CUTOFF * 1e4) * 1e-6) ** 2
    assert power == pytest.approx(2 * kt_over_c(C), rel=0.02)


@pytest.mark.parametrize("output_capacitance", [C, 3 * C])
def test_ladder_termination_noise_is_kt_over_output_capacitance(output_capacitance):
    # The gyrators are lossless, so two thermal terminations give kT over the output node's own C.
    parameters = ladder((C, 2 * C, output_capacitance), {"xt1": thermal(), "xt3": thermal()})
    power = (output_noise_uv(parameters, CUTOFF * 1e-4, CUTOFF * 1e4) * 1e-6) ** 2
    assert power == pytest.approx(kt_over_c(output_capacitance), rel=0.02)


def test_flicker_noise_in_the_flat_band():
    white, corner, low, high = 1e-14, 300.0, 1.0, CUTOFF / 1000
    parameters = FilterParameters(SECTION, (C,), ideal(),
                                  {"xt": {"noise_white_v2_per_hz": white, "flicker_corner_hz": corner}})
    expected = white * ((high - low) + corner * math.log(high / low))
    assert (output_noise_uv(parameters, low, high) * 1e-6) ** 2 == pytest.approx(expected, rel=1e-4)


def test_bad_noise_band_raises():
    with pytest.raises(ValueError):
        output_noise_uv(ladder(), 0.0, CUTOFF)
    with pytest.raises(ValueError):
        output_noise_uv(ladder(), CUTOFF, CUTOFF / 2)


# OFFSET

@pytest.mark.parametrize("name", LADDER.names)
@pytest.mark.parametrize("sigma", [1e-3, -1e-3])
def test_one_cell_offset_reaches_the_input_as_half(name, sigma):
    # Every node of the ideal ladder passes a DC current I to the output as I / 2G.
    assert offset_sigma_mv(ladder(overrides={name: {"offset_sigma_v": sigma}})) == pytest.approx(0.5, rel=1e-9)


def test_all_cell_offsets_add_as_root_sum_square():
    assert offset_sigma_mv(ladder(offset_sigma_v=1e-3)) == pytest.approx(math.sqrt(8) / 2, rel=1e-9)


def test_offset_follows_the_node_driven():
    load = 0.2 * G
    admittance = np.array([[G + 4 * load, G, 0], [-G, 2 * load, G], [0, -G, G + 2 * load]])
    transfer = np.linalg.solve(admittance.T, [0, 0, 1])
    gain = transfer[0] * 2 * G
    results = {}
    for name, node in (("xg12", 1), ("xg21", 2), ("xt3", 3)):
        parameters = ladder(overrides={name: {"offset_sigma_v": 1e-3}}, output_conductance_s=load)
        results[name] = offset_sigma_mv(parameters)
        assert results[name] == pytest.approx(abs(transfer[node - 1] * G * 1.0 / gain), rel=1e-9)
    assert abs(results["xg21"] / results["xg12"] - 1) > 0.5
    assert abs(results["xt3"] / results["xg12"] - 1) > 0.5


# PARAMETER FILE

CASE = ROOT / "tests" / "cases" / "model_parameters.txt"


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "parameters.txt"
    path.write_text(text.replace(old, new))
    return path


def test_loader_reads_the_case():
    parameters = load_parameters(CASE)
    assert parameters.capacitances_f == (7.96e-12, 15.92e-12, 7.96e-12)
    assert parameters.cell("xg21").pole_hz == 180e3
    assert parameters.cell("xin1").cubic_per_v2 == 0.5
    assert parameters.cell("xin2").cubic_per_v2 == 0.44
    assert parameters.cell("xt3").pole_hz is None
    assert parameters.cell("xt3").output_conductance_s == 2.0e-9
    assert set(parameters.overrides) == {"xin1", "xt3"}


@pytest.mark.parametrize("old, new, message", [
    ("flicker_corner_hz = 200\n", "", "missing key flicker_corner_hz"),
    ("transconductance_s = 1.0e-6", "transconductance_s = 1.2.3", "transconductance_s = '1.2.3' is not a number"),
    ("cubic_per_v2 = 0.44", "cubic_per_v2 = nan", "cubic_per_v2 must be finite"),
    ("offset_sigma_v = 1.0e-3", "offset_sigma_v = inf", "offset_sigma_v must be finite"),
    ("transconductance_s = 1.0e-6", "transconductance_s = -1.0e-6", "transconductance_s must be positive"),
    ("7.96e-12 15.92e-12", "-7.96e-12 15.92e-12", r"capacitances_f\[0\] must be positive"),
    ("7.96e-12 15.92e-12", "7.96e-12 15.92e-12 1e-12", "capacitances_f needs 3 values"),
    ("pole_hz = 180e3", "pole_hz = ", "expected 'key = value'"),
    ("zero_hz = 180e3", "zero_hz = 180e3\nzero_hz = 1e5", "zero_hz is given twice"),
    ("xt3.pole_hz", "xt4.pole_hz", "unknown key xt4.pole_hz"),
    ("xin1.cubic_per_v2 = 0.5", "xin1.cubic_per_v2 = none", "xin1.cubic_per_v2 = 'none' is not a number"),
    ("xin1.cubic_per_v2 = 0.5", "xin1.noise_white_v2_per_hz = -1e-14", "xin1.noise_white_v2_per_hz must not be negative"),
])
def test_loader_rejects_bad_input(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        load_parameters(variant(tmp_path, old, new))


def test_loader_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        load_parameters(tmp_path / "absent.txt")


def test_parameters_reject_bad_values():
    with pytest.raises(ValueError, match="transconductance_s"):
        ideal(transconductance_s=float("nan"))
    with pytest.raises(ValueError, match="capacitances_f"):
        ladder((C, 2 * C))
    with pytest.raises(ValueError, match="xg99"):
        ladder(overrides={"xg99": {"cubic_per_v2": 1.0}})


def test_saved_parameters_read_back_the_same(tmp_path):
    parameters = load_parameters(CASE)
    path = tmp_path / "saved.txt"
    save_parameters(parameters, path, "written by the test")
    again = load_parameters(path)
    assert again.capacitances_f == pytest.approx(parameters.capacitances_f, rel=1e-5)
    assert again.cell("xt3").pole_hz is None
    assert again.cell("xin1").cubic_per_v2 == pytest.approx(0.5)
    assert cutoff_hz(again) == pytest.approx(cutoff_hz(parameters), rel=1e-5)
