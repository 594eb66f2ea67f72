import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("margins", ROOT / "benches" / "margins.py")
margins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(margins)

LIBRARY = ("gm_cell", "cmfb", "node_cap", "tune_amp", "bias_gen")
FAKE_NGSPICE = CASES / "margins_ngspice.py"


def cell(case):
    return margins.read_netlist(CASES / case, {})["cell"]


def device(subckt, name):
    return next(entry for entry in subckt.devices if entry.name == name)


def library_netlist(folder):
    """The schematic library cells in one file, as signoff hands them to a command bench."""
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in LIBRARY))
    return path


# MATCHING

def test_swapped_drain_and_source_is_the_same_device():
    schematic, extracted = cell("margins_schematic.spice"), cell("margins_extracted.spice")
    assert margins.find_device(device(schematic, "xc"), extracted).name == "x4"
    assert margins.find_device(device(schematic, "xs1"), extracted).name == "x5"


def test_drain_end_segment_of_a_stack():
    schematic, extracted = cell("margins_schematic.spice"), cell("margins_extracted.spice")
    top = margins.find_device(device(schematic, "xl1"), extracted)
    assert top.name == "x0" and {top.drain, top.source} == {"fp", "l1"}
    assert margins.find_device(device(schematic, "xl2"), extracted).name == "x1"


def test_parallel_copies_are_one_device():
    schematic, extracted = cell("margins_schematic.spice"), cell("margins_extracted.spice")
    follower = margins.find_device(device(schematic, "xf"), extracted)
    assert follower.name in ("x2", "x3") and follower.size[:2] == (10.0, 12.0)
    source = margins.find_device(device(schematic, "xp1"), extracted)
    assert source.name in ("x7", "x8") and source.size[0] == 2.0


def test_schematic_netlist_keeps_each_name():
    schematic = cell("margins_schematic.spice")
    for name in ("xf", "xl1", "xc", "xs1", "xp1", "xp3"):
        assert margins.find_device(device(schematic, name), schematic).name == name


def test_missing_device_fails():
    schematic, extracted = cell("margins_schematic.spice"), cell("margins_missing.spice")
    with pytest.raises(margins.BenchError, match="xc cannot be judged"):
        margins.find_device(device(schematic, "xc"), extracted)


def test_matches_of_different_size_fail():
    schematic, extracted = cell("margins_schematic.spice"), cell("margins_sizes.spice")
    with pytest.raises(margins.BenchError, match="different size"):
        margins.find_device(device(schematic, "xp1"), extracted)


# JUDGED DEVICES

def test_every_schematic_device_is_judged_or_left_out():
    for name, relative in margins.SCHEMATICS.items():
        subckt = margins.read_netlist(ROOT / relative, {})[name]
        judged = margins.judged_devices(name, subckt)
        assert [entry.name for entry in judged] == list(margins.JUDGED[name])


def test_unlisted_device_fails(tmp_path):
    text = (ROOT / "cells" / "gm_cell.spice").read_text()
    text = text.replace(".ends gm_cell", "xextra op vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends gm_cell")
    path = tmp_path / "gm_cell.spice"
    path.write_text(text)
    with pytest.raises(margins.BenchError, match="xextra .* neither judged nor left out"):
        margins.judged_devices("gm_cell", margins.read_netlist(path, {})["gm_cell"])


def test_copy_moved_to_another_net_fails(tmp_path):
    text = (ROOT / "cells" / "cmfb.spice").read_text()
    assert "xsf3 sense vbp vdd" in text
    path = tmp_path / "cmfb.spice"
    path.write_text(text.replace("xsf3 sense vbp vdd", "xsf3 sense vbn vdd"))
    with pytest.raises(margins.BenchError, match="xsf3 .* neither judged nor left out"):
        margins.judged_devices("cmfb", margins.read_netlist(path, {})["cmfb"])


def test_every_filter_instance_is_judged(tmp_path):
    judged, notes = margins.judged_list(ROOT, library_netlist(tmp_path), set())
    paths = {(entry[0], entry[1]) for entry in judged}
    gm_cells = sorted(".".join(path) for path, name in paths if name == "gm_cell")
    cmfbs = sorted(".".join(path) for path, name in paths if name == "cmfb")
    assert gm_cells == sorted(f"xdut.{name}" for name in
                              ("xin1", "xin2", "xt1", "xg12", "xg21", "xg32", "xg23", "xt3", "xtune.xrep"))
    assert cmfbs == ["xdut.xcm1", "xdut.xcm2", "xdut.xcm3"]

    # the replica's cmc is on vss, which turns its steered sinks off
    assert notes == ["not judged: xtune.xrep xopc1, gate cmc on vss, so off",
                     "not judged: xtune.xrep xonc1, gate cmc on vss, so off"]
    count = 9 * len(margins.JUDGED["gm_cell"]) - 2 + 3 * len(margins.JUDGED["cmfb"])
    assert len(judged) == count


# NGSPICE OUTPUT

def test_operating_points_are_read_by_index():
    log = "node1 1.1 0.9\ndevice_op 1 -0.3 0.05\ndevice_op 0 0.25 0.04\nmargins_finished\n"
    assert margins.read_operating_points(log, 2) == [(0.25, 0.04), (-0.3, 0.05)]


@pytest.mark.parametrize("line", [
    "device_op 1 nan 0.05",
    "device_op 1 -0.3 -nan",
    "device_op 1 inf 0.05",
    "device_op 1 $&vds1 $&vdsat1",
    "device_op 1 -0.3",
    "device_op 1 -0.3 0.05 extra",
    "device_op x -0.3 0.05",
    "device_op 1 -0.3v 0.05",
])
def test_garbled_line_fails(line):
    with pytest.raises(margins.BenchError):
        margins.read_operating_points(f"device_op 0 0.25 0.04\n{line}\n", 2)


def test_missing_or_repeated_line_fails():
    with pytest.raises(margins.BenchError, match="no vds and vdsat for 1 of 2"):
        margins.read_operating_points("device_op 0 0.25 0.04\n", 2)
    with pytest.raises(margins.BenchError, match="repeated"):
        margins.read_operating_points("device_op 0 0.25 0.04\ndevice_op 0 0.25 0.04\n", 2)
    with pytest.raises(margins.BenchError, match="unexpected"):
        margins.read_operating_points("device_op 0 0.25 0.04\ndevice_op 2 0.25 0.04\n", 2)


# MARGINS

def test_worst_margin_is_the_minimum():
    schematic = cell("margins_schematic.spice")
    judged = [(("xdut", "xin1"), "cell", device(schematic, "xf"), None),
              (("xdut", "xin1"), "cell", device(schematic, "xc"), None),
              (("xdut", "xtune", "xrep"), "cell", device(schematic, "xl1"), None)]
    rows = margins.margin_rows(judged, [(0.30, 0.05), (-0.04, -0.06), (-0.20, 0.15)])
    assert [row[:2] for row in rows] == [("xin1", "xf"), ("xin1", "xc"), ("xtune.xrep", "xl1")]
    assert [row[4] for row in rows] == pytest.approx([250.0, -20.0, 50.0])
    assert margins.worst(rows)[:2] == ("xin1", "xc")
    with pytest.raises(margins.BenchError):
        margins.worst([])


# WHOLE BENCH

def run_bench(tmp_path, monkeypatch, fault=""):
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(library_netlist(tmp_path)))
    monkeypatch.setenv("MARGINS_FAULT", fault)
    return margins.main(["--ngspice", str(FAKE_NGSPICE)]), folder


def test_bench_prints_every_device_and_the_worst(tmp_path, monkeypatch, capsys):
    code, folder = run_bench(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert code == 0
    deck = (folder / "margins.sp").read_text()
    assert "vin vdiff 0 dc 0.24" in deck and "set num_threads=1" in deck and "\nop\n" in deck
    assert ".nodeset v(xdut.vc2)=0.21" in deck
    assert "@m.xdut.xin1.xfp.msky130_fd_pr__nfet_01v8[vdsat]" in deck
    rows = [line.split() for line in out.splitlines() if line.startswith("margin_mv ")]
    assert len(rows) == len(re.findall(r"^let vds\d+ = ", deck, re.MULTILINE))
    worst = min(float(row[5]) for row in rows)
    assert re.search(rf"^worst_margin_mv = {worst:.2f}$", out, re.MULTILINE)
    assert re.search(r"^worst_margin_at \S+ \S+$", out, re.MULTILINE)


@pytest.mark.parametrize("fault", ["nan", "garbage", "drop", "failed_op"])
def test_bench_fails_on_bad_output(tmp_path, monkeypatch, capsys, fault):
    code, _ = run_bench(tmp_path, monkeypatch, fault)
    captured = capsys.readouterr()
    assert code == 1
    assert "worst_margin_mv" not in captured.out and captured.err.startswith("margins: ")


def test_bench_fails_without_its_netlist(tmp_path, monkeypatch, capsys):
    run_bench(tmp_path, monkeypatch)
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert margins.main(["--ngspice", str(FAKE_NGSPICE)]) == 1
    assert "absent.spice does not exist" in capsys.readouterr().err
