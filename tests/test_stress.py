"""Known answers of the device stress measurement"""

from pathlib import Path

import numpy as np
import pytest

from diosar import stress
from diosar.waveforms import BenchDataError, read_table

CASE = Path(__file__).parent / "cases" / "stress"


def load(cells=None, case="cells.spice"):
    ports, body = stress.subcircuit(cells or (CASE / case).read_text(), "boost")
    nodes = stress.instance_nodes((CASE / "run.sp").read_text(), "xs", "boost")
    return stress.devices(ports, body, "xs", nodes)


def test_ports_and_inner_nodes_are_mapped():
    found = {name: terminals for name, _, terminals in load()}
    assert found["xm1"] == ["out", "gate", "in", "0"]
    assert found["xm2"] == ["gate", "xs.x", "vdd", "xs.x"]
    assert found["xc1"] == ["xs.x", "in"]


def test_gate_source_peak_is_found():
    table = read_table(CASE / "sampler.txt", ["time"])
    (value, where, time), (junction, _, junction_time) = stress.worst(table, load())
    assert value == pytest.approx(1.35, abs=1e-6)
    assert where == "xm1 g-s"
    assert time == pytest.approx(4e-9)
    assert junction == pytest.approx(0.35, abs=1e-6)
    assert junction_time == pytest.approx(7e-9)


def test_negative_excursion_counts():
    table = read_table(CASE / "sampler.txt", ["time"])
    table["gate"] = table["gate"].copy()
    table["gate"][6] = -0.2
    (value, where, time), _ = stress.worst(table, load())
    assert value == pytest.approx(1.7, abs=1e-6)
    assert where == "xm2 g-d"
    assert time == pytest.approx(6e-9)


def test_device_order_does_not_matter():
    table = read_table(CASE / "sampler.txt", ["time"])
    text = (CASE / "cells.spice").read_text().splitlines()
    swapped = "\n".join([text[0], text[1], text[4], text[3], text[2], text[5]])
    assert stress.worst(table, load(swapped))[0][:2] == stress.worst(table, load())[0][:2]


def test_capacitor_pair_is_checked():
    table = read_table(CASE / "sampler.txt", ["time"])
    table["xs.x"] = table["xs.x"].copy()
    table["xs.x"][8] = 1.9
    (value, where, time), _ = stress.worst(table, load())
    assert value == pytest.approx(1.6, abs=1e-6)
    assert where == "xc1 a-b"
    assert time == pytest.approx(8e-9)


def test_missing_node_fails():
    table = read_table(CASE / "sampler.txt", ["time"])
    del table["xs.x"]
    with pytest.raises(BenchDataError, match="xs.x"):
        stress.worst(table, load())


def test_unknown_device_fails():
    text = (CASE / "cells.spice").read_text().replace("cap_cmim", "cap_unknown")
    with pytest.raises(BenchDataError, match="xc1"):
        load(text)


def test_missing_cell_and_instance_fail():
    with pytest.raises(BenchDataError):
        stress.subcircuit((CASE / "cells.spice").read_text(), "sampler")
    with pytest.raises(BenchDataError):
        stress.instance_nodes((CASE / "run.sp").read_text(), "xq", "boost")


def test_garbled_data_fails(tmp_path):
    broken = tmp_path / "sampler.txt"
    lines = (CASE / "sampler.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e-01", "e-0x", 1)
    broken.write_text("\n".join(lines))
    with pytest.raises(BenchDataError):
        read_table(broken, ["time"])


def test_main_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASE))
    assert stress.main(["--cell", "boost"]) == 0
    printed = capsys.readouterr().out
    assert "stress_max_v = 1.3500" in printed
    assert "junction_max_v = 0.3500" in printed


def test_main_fails_without_data(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["--cell", "boost"]) == 1


def test_extracted_devices_are_taken_and_wiring_skipped():
    found = {name: (kind, terminals) for name, kind, terminals in load(case="extracted.spice")}
    assert sorted(found) == ["x0", "x1", "x2"]
    assert found["x0"] == ("mos", ["gate", "xs.x", "vdd", "xs.x"])
    assert found["x2"] == ("two", ["xs.x", "in"])


def test_extracted_peak_equals_schematic_peak():
    table = read_table(CASE / "sampler.txt", ["time"])
    (value, where, time), (junction, junction_where, junction_time) = stress.worst(table, load(case="extracted.spice"))
    assert value == pytest.approx(1.35, abs=1e-6)
    assert where == "x1 g-s"
    assert time == pytest.approx(4e-9)
    assert junction == pytest.approx(0.35, abs=1e-6)
    assert junction_where == "x0 s-b"
    assert junction_time == pytest.approx(7e-9)


def test_resistive_extraction_elements_are_skipped():
    text = (CASE / "extracted.spice").read_text().replace(
        ".ends", "Rw0 g a_10_20# 12.5\nRtie0 vss vdd 1m\nRsubstrate untied_substrate 0 1m\n.ends")
    assert len(load(text)) == 3


def test_extracted_unknown_model_fails():
    with pytest.raises(BenchDataError, match="x2 has a model"):
        load(case="extracted_unknown.spice")


def test_capacitor_with_a_model_is_not_wiring():
    text = (CASE / "extracted.spice").read_text().replace(".ends", "C5 x vss cnokit c=1f\n.ends")
    with pytest.raises(BenchDataError, match="c5"):
        load(text)


def test_main_reads_an_extracted_cell(monkeypatch, capsys, tmp_path):
    (tmp_path / "cells.spice").write_text((CASE / "extracted.spice").read_text())
    for name in ("run.sp", "sampler.txt"):
        (tmp_path / name).write_text((CASE / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main(["--cell", "boost"]) == 0
    printed = capsys.readouterr().out
    assert "checked 3 devices of boost" in printed
    assert "stress_max_v = 1.3500" in printed
    assert "junction_max_v = 0.3500" in printed
