import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "benches" / "loop_probe.py"
CASES = ROOT / "tests" / "cases"


def run(case, folder, *options, env=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    environment.update(env or {})
    result = subprocess.run([sys.executable, str(PROBE), str(CASES / case), *options],
                            capture_output=True, text=True, env=environment, timeout=60)
    return result


def figures(stdout):
    """Return [(loop label, {name: value})] in printed order."""
    loops = []
    for line in stdout.splitlines():
        match = re.match(r"loop (\S+): \S+ at ", line)
        if match:
            loops.append((match.group(1), {}))
            continue
        match = re.match(r"(\w+) = (\S+)$", line)
        if match:
            loops[-1][1][match.group(1)] = float(match.group(2))
    return loops


def only_loop(result):
    assert result.returncode == 0, result.stderr
    loops = figures(result.stdout)
    assert len(loops) == 1
    return loops[0][1]


# KNOWN ANSWERS

def two_pole_answer(gain, pole1_hz, pole2_hz):
    w1, w2 = 2 * math.pi * pole1_hz, 2 * math.pi * pole2_hz
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - gain ** 2
    wc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(wc / w1) + math.atan(wc / w2))
    return wc / (2 * math.pi), margin


def dense_answer(gain_function):
    frequency = np.logspace(3, 7, 400001)
    gain = gain_function(2j * math.pi * frequency)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    steps = np.where(np.diff(np.sign(magnitude - 1)) != 0)[0]
    first_down = next(frequency[k] for k in steps if magnitude[k] > 1)
    return first_down, min(180 - abs(phase[k]) for k in steps), len(steps)


ONE_POLE_HZ = 1 / (2 * math.pi * 1e6 * 1e-9)
SLOW_POLE_HZ = 1 / (2 * math.pi * 1e3 * 1.4147e-9)
FAST_POLE_HZ = 1 / (2 * math.pi * 1e3 * 0.1e-9)


def test_one_pole(tmp_path):
    values = only_loop(run("one_pole.cir", tmp_path))
    crossover = ONE_POLE_HZ * math.sqrt(1000 ** 2 - 1)
    assert values["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert values["ugf_hz"] == pytest.approx(crossover, rel=0.01)
    assert values["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(1000)), abs=0.5)


def test_two_pole(tmp_path):
    values = only_loop(run("two_pole.cir", tmp_path))
    crossover, margin = two_pole_answer(1000, ONE_POLE_HZ, SLOW_POLE_HZ)
    assert margin == pytest.approx(45, abs=0.5)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["ugf_hz"] == pytest.approx(crossover, rel=0.02)


@pytest.mark.parametrize("case", ["common_mode_pair.cir", "common_mode_pair_driver.cir"])
def test_common_mode_pair(tmp_path, case):
    values = only_loop(run(case, tmp_path))
    crossover, margin = two_pole_answer(1000, ONE_POLE_HZ, SLOW_POLE_HZ)
    assert values["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["ugf_hz"] == pytest.approx(crossover, rel=0.02)


def test_every_gate_on_the_net(tmp_path):
    values = only_loop(run("two_pole_gates.cir", tmp_path))
    crossover, margin = two_pole_answer(1000, ONE_POLE_HZ, SLOW_POLE_HZ)
    assert values["dc_gain_db"] == pytest.approx(60.0, abs=0.05)
    assert values["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert values["ugf_hz"] == pytest.approx(crossover, rel=0.02)
    copies = (tmp_path / "loop_probed.spice").read_text().lower()
    assert re.search(r"^xfirst_a n1 n0_probe1 half_stage$", copies, re.MULTILINE)
    assert re.search(r"^xfirst_b n1 n0_probe1 half_stage$", copies, re.MULTILINE)
    assert re.search(r"^xbystander n2 n1 half_stage$", copies, re.MULTILINE)


def test_worst_of_several_crossings(tmp_path):
    result = run("resonant.cir", tmp_path)
    values = only_loop(result)

    def gain(s):
        tank = 1 / (158.31e-6 * 1e-9 * s ** 2 + 132.63 * 1e-9 * s + 1)
        return 1000 / (1 + s * 1e6 * 1e-9) * tank

    first_down, worst, count = dense_answer(gain)
    assert count == 3
    assert "3 unity-gain crossings" in result.stdout
    assert worst < 0
    assert values["pm_deg"] == pytest.approx(worst, abs=1.0)
    assert values["ugf_hz"] == pytest.approx(first_down, rel=0.02)


def test_unstable_loop_has_negative_margin(tmp_path):
    values = only_loop(run("three_poles.cir", tmp_path))
    crossover = math.sqrt(15.625 ** (2 / 3) - 1)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(15.625), abs=0.05)
    assert values["ugf_hz"] == pytest.approx(crossover * 1e6 / (2 * math.pi), rel=0.02)
    assert values["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossover)), abs=1.0)


@pytest.mark.parametrize("case, order", [("two_loops_ab.cir", ["slow", "fast"]),
                                         ("two_loops_ba.cir", ["fast", "slow"])])
def test_two_loops_in_either_order(tmp_path, case, order):
    result = run(case, tmp_path)
    assert result.returncode == 0, result.stderr
    loops = figures(result.stdout)
    assert [label for label, _ in loops] == order
    expected = {"slow": two_pole_answer(1000, ONE_POLE_HZ, SLOW_POLE_HZ),
                "fast": two_pole_answer(1000, ONE_POLE_HZ, FAST_POLE_HZ)}
    assert expected["fast"][1] - expected["slow"][1] > 20
    for label, values in loops:
        assert values["pm_deg"] == pytest.approx(expected[label][1], abs=1.0)
        assert values["ugf_hz"] == pytest.approx(expected[label][0], rel=0.02)
    assert result.stdout.count("pm_deg = ") == 2


def test_every_instance(tmp_path):
    result = run("every_instance.cir", tmp_path)
    assert result.returncode == 0, result.stderr
    loops = dict(figures(result.stdout))
    assert set(loops) == {"double@x1", "double@x2"}
    assert loops["double@x1"]["pm_deg"] == pytest.approx(
        two_pole_answer(1000, ONE_POLE_HZ, SLOW_POLE_HZ)[1], abs=1.0)
    assert loops["double@x2"]["pm_deg"] == pytest.approx(
        two_pole_answer(1000, ONE_POLE_HZ, FAST_POLE_HZ)[1], abs=1.0)


def test_only_named_instance_gets_the_copy(tmp_path):
    values = only_loop(run("one_of_two.cir", tmp_path))
    assert values["pm_deg"] == pytest.approx(two_pole_answer(1000, ONE_POLE_HZ, FAST_POLE_HZ)[1], abs=1.0)
    copies = (tmp_path / "loop_probed.spice").read_text()
    assert re.findall(r"^\.subckt (\S+)", copies, re.MULTILINE) == ["two_pole_set_probe_x2"]
    deck = (tmp_path / "loop_sweep.cir").read_text().lower()
    assert re.search(r"^x1 two_pole_set cback=1.4147n$", deck, re.MULTILINE)
    assert re.search(r"^x2 two_pole_set_probe_x2 cback=0.1n$", deck, re.MULTILINE)


def test_port_net_one_level_down(tmp_path):
    values = only_loop(run("nested.cir", tmp_path))
    assert values["ugf_hz"] == pytest.approx(ONE_POLE_HZ * math.sqrt(1000 ** 2 - 1), rel=0.01)
    assert values["pm_deg"] == pytest.approx(90, abs=0.5)


def test_header_is_included(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param gm_value=1m\n")
    values = only_loop(run("header.cir", tmp_path, env={"SIGNOFF_HEADER": str(header)}))
    assert values["pm_deg"] == pytest.approx(90, abs=0.5)


# FAILURES

@pytest.mark.parametrize("case, message", [
    ("positive_feedback.cir", "positive feedback at DC"),
    ("three_right_poles.cir", "circles -1 counterclockwise (2 turns"),
    ("weak_loop.cir", "never exceeds 1"),
    ("wrong_side.cir", "never exceeds 1"),
    ("no_net.cir", "net nothere is not in one_pole"),
    ("no_pin.cir", "gout has no pin 7"),
    ("no_instance.cir", "no element gnothere"),
    ("pin_elsewhere.cir", "pin gout:2 is on net 0, not n"),
    ("pair_wrong_net.cir", "pin rm:1 is on net m, not p or n"),
    ("pair_one_side.cir", "no listed pin is on net n"),
    ("no_gate_on_net.cir", "no listed pin is on net n0"),
    ("ambiguous_path.cir", "has 2 instances"),
    ("missing_include.cir", "not_there.spice does not exist"),
    ("unknown_subckt.cir", "unknown subckt"),
    ("failed_op.cir", "ngspice: Error"),
    ("op_check.cir", "operating point check level"),
    ("false_op.cir", "a false solution"),
    ("not_there.cir", "does not exist"),
    ("header.cir", "$SIGNOFF_HEADER is used but not set"),
])
def test_fails_with_message(tmp_path, case, message):
    result = run(case, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_deg" not in result.stdout


def test_one_bad_loop_holds_back_every_figure(tmp_path):
    result = run("good_and_bad.cir", tmp_path)
    assert result.returncode != 0
    assert "loop turned: positive feedback at DC" in result.stderr
    assert re.search(r"not printed as a figure: loop sound: margin 90\.\d+ deg", result.stderr)
    assert " = " not in result.stdout


def test_no_run_folder():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(PROBE), str(CASES / "one_pole.cir")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_missing_ngspice(tmp_path):
    result = run("one_pole.cir", tmp_path, "--ngspice", str(tmp_path / "not_there"))
    assert result.returncode != 0
    assert "not installed" in result.stderr


FAKE_NGSPICE = """#!{python}
import pathlib, subprocess, sys
result = subprocess.run([{ngspice!r}] + sys.argv[1:], capture_output=True, text=True)
sweep = "loop_sweep" in sys.argv[-1]
data = pathlib.Path("loop1_voltage.txt")
mode = {mode!r}
if sweep and mode == "number":
    lines = data.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    data.write_text("\\n".join(lines) + "\\n")
if sweep and mode == "short":
    lines = data.read_text().splitlines()
    data.write_text("\\n".join(lines[:200]) + "\\n")
if sweep and mode == "lost":
    data.unlink()
if sweep and mode == "error":
    print("Error: no convergence in the ac analysis")
output = result.stdout
if sweep and mode == "cut":
    output = output.replace("loop_probe_finished", "")
sys.stdout.write(output)
sys.exit(3 if sweep and mode == "exit" else result.returncode)
"""


@pytest.mark.parametrize("mode, message", [
    ("number", "is not a number"),
    ("short", "frequencies, expected"),
    ("lost", "ngspice wrote no loop1_voltage.txt"),
    ("error", "ngspice: Error: no convergence"),
    ("exit", "ngspice exited with 3"),
    ("cut", "stopped before the end"),
])
def test_garbled_ngspice_output(tmp_path, mode, message):
    fake = tmp_path / "fake_ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, ngspice=shutil.which("ngspice"), mode=mode))
    fake.chmod(0o755)
    result = run("one_pole.cir", tmp_path, "--ngspice", str(fake))
    assert result.returncode != 0
    assert message in result.stderr
    assert "pm_deg" not in result.stdout
