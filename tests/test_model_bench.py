import math
from pathlib import Path

import numpy as np
import pytest

from model.bench import (OFFSET_CELLS, BenchError, hints, mismatch_header, noise_density, offset_sigma, pole_and_zero,
                         read_columns, read_top, spice_number, transconductance_and_cubic)

ROOT = Path(__file__).resolve().parents[1]


# NETLIST READING

def test_spice_numbers():
    assert spice_number("60f") == pytest.approx(60e-15)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2") == 2.0
    for text in ("1.2.3f", "abc", "5q"):
        with pytest.raises(BenchError):
            spice_number(text)


def test_node_pins_of_the_filter():
    node_caps, wires, outputs, inputs = read_top(ROOT)
    assert sorted(node_caps) == ["xc1", "xc2", "xc3"]
    assert outputs == {1: 4, 2: 2, 3: 2}
    assert inputs == {1: 2, 2: 2, 3: 2}
    assert wires[1] == pytest.approx(60e-15) and wires[3] == pytest.approx(40e-15)


def test_copies_of_a_block_take_the_hints_of_the_filter_instance():
    text = hints(ROOT, {"xcell3": "xin1", "xcm2m": "xcm2"})
    source = (ROOT / "benches" / "op_hints.spice").read_text()
    lines = text.splitlines()
    # every line of the file stays, in its order, so each copy's hints sit in every block
    assert [line for line in lines if not line.startswith((".nodeset v(xcell3.", ".nodeset v(xcm2m."))] \
        == source.splitlines()
    for copy, instance in (("xcell3", "xin1"), ("xcm2m", "xcm2")):
        copied = [line for line in lines if line.startswith(f".nodeset v({copy}.")]
        assert copied and len(copied) == source.count(f".nodeset v(xdut.{instance}.")
        assert all(line.replace(f"v({copy}.", f"v(xdut.{instance}.") in source for line in copied)
    with pytest.raises(BenchError):
        hints(ROOT, {"xcell": "no_such_block"})


# PARAMETER FITS

def test_transconductance_and_cubic_term():
    voltage = np.linspace(-0.15, 0.15, 13)
    g, a3 = 1.5e-6, 0.4
    current = g * voltage * (1 - a3 * voltage ** 2)
    data = np.column_stack([voltage, current / 2, voltage, -current / 2])
    assert transconductance_and_cubic(data) == pytest.approx((g, a3), rel=1e-6)
    with pytest.raises(BenchError):
        transconductance_and_cubic(np.column_stack([voltage, -current / 2, voltage, current / 2]))


def follower_response(frequency, fz, fp, q):
    return (1 + 1j * frequency / fz) / (1 + 1j * frequency / (q * fp) - (frequency / fp) ** 2)


def test_pole_pair_and_zero():
    frequency = np.logspace(1, 6.3, 107)
    g = 1.2e-6 * follower_response(frequency, 150e3, 210e3, 0.7)
    zeros = np.zeros_like(frequency)
    data = np.column_stack([frequency, g.real, g.imag, frequency, zeros, zeros, frequency, zeros, zeros])
    pole, zero, quality, g0 = pole_and_zero(data, 20e3)
    assert (pole, zero, quality) == pytest.approx((210e3, 150e3, 0.7), rel=1e-4)
    assert g0 == pytest.approx(1.2e-6, rel=1e-6)


def test_pole_fit_refuses_a_response_it_cannot_follow():
    frequency = np.logspace(1, 6.3, 107)
    g = 1.2e-6 * np.exp(-1j * frequency / 20e3)
    zeros = np.zeros_like(frequency)
    data = np.column_stack([frequency, g.real, g.imag, frequency, zeros, zeros, frequency, zeros, zeros])
    with pytest.raises(BenchError):
        pole_and_zero(data, 20e3)


def test_white_and_flicker_noise():
    frequency = np.logspace(1, 6, 51)
    density = 3e-15 * (1 + 200 / frequency)
    white, corner = noise_density(np.column_stack([frequency, np.sqrt(density)]), 20e3)
    assert white == pytest.approx(3e-15, rel=1e-6)
    assert corner == pytest.approx(200, rel=1e-6)


# RESULT FILES

def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_columns(tmp_path / "absent.txt", 2)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(BenchError):
        read_columns(short, 3)
    broken = tmp_path / "broken.txt"
    broken.write_text("1 nan\n3 4\n")
    with pytest.raises(BenchError):
        read_columns(broken, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2.3.4\n")
    with pytest.raises(BenchError):
        read_columns(garbled, 2)


# OFFSET

def offset_row(offsets, transconductance, standing=3e-9):
    """One op row as wrdata writes it: a scale column before each current."""
    row = []
    for offset in offsets:
        row += [0.0, standing, 0.0, standing + transconductance * offset]
    return np.array([row])


def test_offset_sigma_of_the_samples():
    rng = np.random.default_rng(5)
    offsets = rng.normal(0, 2e-3, OFFSET_CELLS)
    sigma = offset_sigma(offset_row(offsets, 1.5e-6), 1.5e-6)
    assert sigma == pytest.approx(np.std(offsets, ddof=1), rel=1e-9)
    assert offset_sigma(offset_row(offsets, 3e-6), 1.5e-6) == pytest.approx(2 * sigma, rel=1e-9)


def test_offset_sigma_refuses_a_short_row():
    with pytest.raises(BenchError):
        offset_sigma(offset_row(np.zeros(OFFSET_CELLS - 1), 1e-6), 1e-6)


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = mismatch_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=1 " not in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(BenchError):
        mismatch_header(header, tmp_path)
