import math
from pathlib import Path

import numpy as np
import pytest

from tools.cutoff_temperature import check_corners, corner_name, drift
from tools.noise_density import integrated_uv
from tools.sweeps import (SweepError, gm_cell_is_extracted, model_parameter_file, read_table, run_figures,
                          xhigh_tc)

ROOT = Path(__file__).resolve().parents[1]

PRINTED = """\
ac tt_m40 rsel=0.0: gain_db=-0.0021, peak_db=9.7e-05, f3db_hz=1911.3, peaking_db=0
ac tt_m40 rsel=1.0: the measure f3db_hz found nothing, and other figures rest on it; see run.log
ac tt_85 rsel=0.0: gain_db=-0.0021, f3db_hz=1.2.3
ac tt_85 rsel=1.0: gain_db=nan, f3db_hz=19767
model tt_m40 rsel=0.0: model_cutoff_hz=1920, ac_cutoff_hz=1911.3
Not a sign-off. Schematic of bias_gen, cmfb, node_cap, tune_amp; runs in build/x/spec
"""


# RESISTOR COEFFICIENT

def test_xhigh_tc_at_the_temperature_ends():
    assert xhigh_tc(-40) == pytest.approx(1 + (-2.47e-3) * (-65) + 2.7e-6 * 4225, abs=1e-12)
    assert xhigh_tc(-40) == pytest.approx(1.17196, abs=5e-6)
    assert xhigh_tc(85) == pytest.approx(0.8615, abs=5e-5)
    assert xhigh_tc(25) == 1.0


def test_xhigh_tc_at_the_high_resistor_corner():
    assert xhigh_tc(-40, rs=2300) == pytest.approx(1.1817, abs=5e-5)


def test_temperature_configuration_follows_the_formula():
    check_corners(ROOT / "characterise" / "temperature.toml")


def test_temperature_configuration_with_a_wrong_value_raises(tmp_path):
    text = (ROOT / "characterise" / "temperature.toml").read_text()
    wrong = tmp_path / "temperature.toml"
    wrong.write_text(text.replace("xhigh_tc = 1.17196", "xhigh_tc = 1.1720"))
    with pytest.raises(SweepError, match="tt_m40 has xhigh_tc"):
        check_corners(wrong)


def test_corner_names():
    assert [corner_name(temp) for temp in (-40, -15, 10, 85)] == ["tt_m40", "tt_m15", "tt_10", "tt_85"]


# PRINTED FIGURES

def test_figures_of_a_good_run():
    figures = run_figures(PRINTED, "ac", "tt_m40", 0, ["f3db_hz", "gain_db"])
    assert figures == {"f3db_hz": 1911.3, "gain_db": -0.0021}
    assert run_figures(PRINTED, "model", "tt_m40", 0, ["model_cutoff_hz"]) == {"model_cutoff_hz": 1920.0}


@pytest.mark.parametrize("bench, corner, rsel, names, message", [
    ("ac", "tt_m40", 1, ["f3db_hz"], "found nothing"),
    ("ac", "tt_85", 0, ["f3db_hz"], "is not a number"),
    ("ac", "tt_85", 1, ["gain_db"], "nan"),
    ("ac", "tt_10", 0, ["f3db_hz"], "no result printed"),
    ("model", "tt_m40", 1, ["model_cutoff_hz"], "no result printed"),
    ("ac", "tt_m40", 0, ["stopband_db"], "stopband_db not printed"),
])
def test_failed_missing_or_garbled_run_raises(bench, corner, rsel, names, message):
    with pytest.raises(SweepError, match=message):
        run_figures(PRINTED, bench, corner, rsel, names)


def test_a_run_printed_twice_raises():
    with pytest.raises(SweepError, match="twice"):
        run_figures(PRINTED + PRINTED, "ac", "tt_m40", 0, ["f3db_hz"])


# WRITTEN TABLES

def test_table_reads_wrdata_columns(tmp_path):
    path = tmp_path / "response"
    path.write_text("".join(f" {10.0 ** (k / 10):.6e} {-0.01 * k:.6e} \n" for k in range(20)))
    table = read_table(path)
    assert table.shape == (20, 2) and table[3, 1] == pytest.approx(-0.03)


@pytest.mark.parametrize("text, message", [
    (None, "was not written"),
    ("1 2\n", "1 rows"),
    ("1 2\n2 3\nthree 4\n" + "5 6\n" * 10, "not a frequency and value pair"),
    ("".join(f"{k + 1} nan\n" for k in range(12)), "not finite"),
    ("".join(f"{12 - k} 1\n" for k in range(12)), "do not rise"),
])
def test_bad_table_raises(tmp_path, text, message):
    path = tmp_path / "response"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SweepError, match=message):
        read_table(path)


def test_extracted_and_schematic_gm_cell(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt gm_cell vdd vss inp\nX0 a inp b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                         "Cw0 a b 1e-16\n.ends\n.subckt cmfb a\nxm1 a a a a sky130_fd_pr__nfet_01v8\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt gm_cell vdd vss inp\nxqa1a dp inp qa1 vss sky130_fd_pr__nfet_01v8\n.ends\n")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cmfb a\n.ends\n")
    assert gm_cell_is_extracted(extracted)
    assert not gm_cell_is_extracted(schematic)
    with pytest.raises(SweepError, match="no gm_cell"):
        gm_cell_is_extracted(empty)


def test_missing_model_parameters_name_the_target(tmp_path):
    with pytest.raises(SweepError, match="make model-parameters"):
        model_parameter_file(tmp_path, "tt", 1)


# FIGURES

def test_white_noise_integrates_to_its_bandwidth():
    frequency = np.logspace(1, 6, 101)
    spectrum = np.column_stack([frequency, np.full_like(frequency, 100e-9)])
    assert integrated_uv(spectrum, 10, 200e3) == pytest.approx(100e-3 * math.sqrt(200e3 - 10), rel=1e-6)
    with pytest.raises(SweepError, match="outside the spectrum"):
        integrated_uv(spectrum, 10, 2e6)


def test_drift_of_a_straight_line():
    span, slope = drift([-40, 35, 85], [990.0, 1005.0, 1015.0])
    assert span == pytest.approx(100 * 25 / (3010 / 3))
    assert slope == pytest.approx(1e6 * 0.2 / (3010 / 3))
