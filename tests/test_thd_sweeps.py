import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("thd_sweeps", ROOT / "tools" / "thd_sweeps.py")
thd_sweeps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(thd_sweeps)

RUN = """thd tt amplitude=0.15 rsel=1.0: sin1=1.7151e-05, cos1=-7.607e-06, sin3=-2.978e-10, cos3=6.0985e-08, fundamental_mv=150.1, thd_dbc=-49.533
row thd, met on the schematic: -49.53296 dBc (at most -40) at tt amplitude=0.15 rsel=1.0
row thd_stretch, missed on the schematic: -49.53296 dBc (at most -50) at tt amplitude=0.15 rsel=1.0
Not a sign-off. Schematic of bias_gen, cmfb, node_cap, tune_amp; runs in build/thd_sweeps/probe_tt/spec
"""

FAILED = """thd tt ftone=0.0 rsel=1.0: ngspice: Error: TSTOP is invalid, must be greater than zero.: .tran 0.5u inf 0 1u, Simulation interrupted due to error! and 1 more; see run.log
row thd, not measured: 1 of 1 runs gave no value: at tt ftone=0.0 rsel=1.0
"""


# AMPLITUDES

def test_input_amplitude_is_half_the_output_over_the_gain():
    assert thd_sweeps.input_peak_v(0.3, 1.0) == pytest.approx(0.15)
    assert thd_sweeps.input_peak_v(0.3, 0.5) == pytest.approx(0.3)
    assert thd_sweeps.output_vpp(150.1) == pytest.approx(0.3002)


@pytest.mark.parametrize("output, gain", [(0.0, 1.0), (-0.3, 1.0), (0.3, 0.0), (0.3, float("nan")),
                                          (float("inf"), 1.0)])
def test_input_amplitude_refuses_bad_values(output, gain):
    with pytest.raises(ValueError):
        thd_sweeps.input_peak_v(output, gain)


# RUN OUTPUT

def test_figures_of_a_run():
    figures = thd_sweeps.parse_thd_run(RUN, "tt")
    assert figures["thd_dbc"] == -49.533
    assert figures["fundamental_mv"] == 150.1


@pytest.mark.parametrize("text", [
    "",
    FAILED,
    RUN.replace("thd_dbc=-49.533", "thd_dbc=-49.5x3"),
    RUN.replace("thd_dbc=-49.533", "thd_dbc=nan"),
    RUN.replace(", thd_dbc=-49.533", ""),
    RUN.replace("fundamental_mv=150.1", "fundamental_mv=0"),
    RUN.replace("fundamental_mv=150.1, ", "fundamental_mv = 150.1, "),
    RUN + RUN.splitlines()[0] + "\n",
    RUN.replace("thd tt", "thd ff_hot"),
], ids=["empty", "ngspice error", "garbled", "nan", "no thd", "no fundamental", "spaced", "twice",
        "other corner"])
def test_missing_or_garbled_run_output_raises(text):
    with pytest.raises(thd_sweeps.SweepError):
        thd_sweeps.parse_thd_run(text, "tt")


# PARAMETER FILES

def test_every_missing_parameter_file_is_named(tmp_path):
    assert len(thd_sweeps.missing_parameter_files(tmp_path)) == 6
    present = thd_sweeps.parameter_path(tmp_path, "tt", 1)
    present.parent.mkdir(parents=True)
    present.write_text("# model bench at tt rsel=1\n")
    missing = thd_sweeps.missing_parameter_files(tmp_path)
    assert len(missing) == 5 and present not in missing
    assert thd_sweeps.parameter_path(tmp_path, "ss_cold", 0) in missing
    assert present.parent.name == "tt_rsel_1.0"
