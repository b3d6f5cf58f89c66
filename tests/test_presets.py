import math
import os
import struct

import pytest

from ribflo import decks, presets
from ribflo.freq import MeasureError

HEADER = """* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.option seed=1
.temp 27
.param vdd=1.2
"""
CELLS = """* The cells of bench trim
.subckt ribflo_vco VDDA VSS PD VCTRL CLK
XMN1 a b c VSS sg13_lv_nmos w=1u l=1u
XMN2 d b c VSS sg13_lv_nmos w=2u l=1u
.ends ribflo_vco
"""
MACRO = """* macro
.subckt ribflo VDDA VDDD VSS PD CLK_OUT
xvco VDDA VSS PD VCTRL CLK ribflo_vco
cw_clk CLK VSS 12f
.ends ribflo
"""
FIXTURE = """.param b0=0 tstep=1
xdut vdda vdda 0 pd clk_out ribflo
cload clk_out 0 50f
"""
RTL = """// Ready sequencer.
module ribflo_seq (input logic clk, output logic ready);
endmodule
"""


def circuit(tmp_path, header=HEADER, cells=CELLS, macro=MACRO, fixture=FIXTURE, rtl=RTL):
    """A run's circuit files under tmp_path, and its settings."""
    root = tmp_path / "root"
    for path, text in ((root / "spice" / "ribflo.spice", macro), (root / "benches" / "macro.inc", fixture),
                       (root / "rtl" / "ribflo_seq.sv", rtl), (tmp_path / "header.spice", header),
                       (tmp_path / "cells.spice", cells)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return {"root": root, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "corner": "typical", "temp": 27.0, "vdd": 1.2}


def key(tmp_path, **texts):
    return presets.run_key(circuit(tmp_path, **texts))


def stored(values, freq=3.97e6, bound=1e-5):
    return presets.Stored(values, freq, bound)


# CIRCUIT KEY
def test_key_ignores_comments_and_blank_lines(tmp_path):
    first = key(tmp_path / "a")
    assert key(tmp_path / "b", cells="* other title\n\n" + CELLS, macro=MACRO + "\n* end\n",
               rtl="// other\n" + RTL) == first


@pytest.mark.parametrize("change", [
    {"macro": MACRO.replace("xvco VDDA VSS PD VCTRL CLK", "xvco VDDA VSS PD CLK VCTRL")},   # top-level wire
    {"cells": CELLS.replace(".subckt ribflo_vco VDDA VSS PD VCTRL CLK",
                            ".subckt ribflo_vco VDDA VSS PD CLK VCTRL")},                  # port order
    {"fixture": FIXTURE.replace("tstep=1", "tstep=2")},                                    # .param line
    {"header": HEADER.replace("mos_tt", "mos_ss")},                                        # corner library
    {"header": HEADER.replace("seed=1", "seed=2")},                                        # mismatch seed
    {"cells": CELLS.replace("XMN1 a b c VSS sg13_lv_nmos w=1u l=1u\nXMN2 d b c VSS sg13_lv_nmos w=2u l=1u",
                            "XMN2 d b c VSS sg13_lv_nmos w=2u l=1u\nXMN1 a b c VSS sg13_lv_nmos w=1u l=1u")},
    {"macro": MACRO.replace("12f", "20f")},                                                # wire estimate
    {"rtl": RTL.replace("output logic ready", "output logic ready_n")},                    # sequencer
])
def test_key_follows_every_part_of_the_circuit(tmp_path, change):
    assert key(tmp_path / "changed", **change) != key(tmp_path / "first")


def test_key_leaves_the_condition_to_the_run(tmp_path):
    # the supply bench's points at -20 and 80 C get headers of their own temperature
    moved = HEADER.replace(".temp 27", ".temp -20").replace(".param vdd=1.2", ".param vdd=1.1")
    assert key(tmp_path / "moved", header=moved) == key(tmp_path / "first")
    assert key(tmp_path / "range", header=HEADER + ".param vdd_max=1.4\n") != key(tmp_path / "first")


def test_key_reads_includes(tmp_path):
    (tmp_path / "part.spice").write_text(CELLS)
    included = circuit(tmp_path / "inc", cells=f".include {tmp_path / 'part.spice'}\n")
    assert presets.run_key(included) == key(tmp_path / "plain")
    (tmp_path / "part.spice").write_text(CELLS.replace("w=2u", "w=3u"))
    assert presets.run_key(included) != key(tmp_path / "plain")


def test_key_of_missing_file_fails(tmp_path):
    run = circuit(tmp_path)
    os.remove(run["root"] / "benches" / "macro.inc")
    with pytest.raises(MeasureError, match="cannot read"):
        presets.run_key(run)
    run = circuit(tmp_path, cells=".include /nowhere/cells.spice\n")
    with pytest.raises(MeasureError, match="cannot read"):
        presets.run_key(run)


# TABLES
def test_table_round_trip(tmp_path):
    columns = {"27_1.2_64": stored({"xdut.vctrl": 0.4267, "xdut.vn": 0.2801}, 3.9716e6, 2e-5),
               "-20_1.1_64": stored({"xdut.vctrl": 0.5002, "xdut.vn": 0.2157}, 3.9880e6, 1e-5)}
    presets.write_table(tmp_path / "t.csv", "abc", columns)
    mark, found = presets.read_table(tmp_path / "t.csv")
    assert mark == "abc" and set(found) == set(columns)
    for name in columns:
        assert found[name].values == columns[name].values
        assert found[name].freq == pytest.approx(columns[name].freq, rel=1e-9)
        assert found[name].bound == pytest.approx(columns[name].bound, rel=1e-3)


GOOD = "# circuit abc\n# settled 27_1.2_64 3.97e6 1e-5\nnode,27_1.2_64\nxdut.vn,0.28\n"


@pytest.mark.parametrize("text", [
    GOOD.replace("# circuit abc\n", ""),                        # no circuit line
    GOOD.replace("# settled 27_1.2_64 3.97e6 1e-5\n", ""),      # no settled frequency
    GOOD.replace("3.97e6", "3.9x7e6"),                          # garbled frequency
    GOOD.replace("0.28", "0.2x8"),                              # garbled number
    GOOD.replace("0.28", "0.28,0.3"),                           # extra field
    GOOD.replace("node,27_1.2_64", "node,warm"),                # column is no condition
    GOOD.replace("0.28", "nan"),                                # not finite
])
def test_bad_table_fails(tmp_path, text):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(MeasureError):
        presets.read_table(tmp_path / "t.csv")


def test_good_table_reads(tmp_path):
    (tmp_path / "t.csv").write_text(GOOD)
    assert presets.read_table(tmp_path / "t.csv")[1]["27_1.2_64"].freq == 3.97e6


def table(tmp_path, mark, columns):
    presets.write_table(tmp_path / "typical.csv", mark, {name: stored(values) for name, values in columns.items()})
    return tmp_path


def test_find_exact_and_nearest(tmp_path):
    folder = table(tmp_path, "k1", {"27_1.2_64": {"xdut.vctrl": 0.42, "xdut.vn": 0.28},
                                    "27_1.2_61": {"xdut.vctrl": 0.41, "xdut.vn": 0.28},
                                    "80_1.3_64": {"xdut.vctrl": 0.38, "xdut.vn": 0.33}})
    found, exact, condition = presets.find("typical", 27, 1.2, 61, "k1", folder)
    assert exact and condition == (27, 1.2, 61) and found.values["xdut.vctrl"] == 0.41
    found, exact, condition = presets.find("typical", 27, 1.2, 60, "k1", folder)
    assert not exact and condition == (27, 1.2, 61)
    found, exact, condition = presets.find("typical", 80, 1.1, 64, "k1", folder)
    assert not exact and condition == (80, 1.3, 64)


def test_find_ignores_another_circuit(tmp_path):
    folder = table(tmp_path, "0123456789abcdef", {"27_1.2_64": {"xdut.vctrl": 0.42}})
    assert presets.find("typical", 27, 1.2, 64, "fedcba9876543210", folder) is None


def test_reset_node_starts_low():
    lines = presets.ic_lines({"xdut.rst_n": 1.2, "xdut.vctrl": 0.42})
    assert ".ic v(xdut.rst_n)=0" in lines
    assert ".ic v(xdut.vctrl)=0.42" in lines


# RAW FILES
def raw_file(path, names, points, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = b"".join(struct.pack(f"<{len(names)}d", *point) for point in points)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])
    return path


def test_raw_end_reads_the_last_point(tmp_path):
    names = ["time", "v(xdut.vctrl)", "v(n.xdut.xm1.nsg13_lv_nmos#gp)", "v(level0)", "v(xdut.vn)"]
    path = raw_file(tmp_path / "end.raw", names, [[0, 0.1, 0.5, 1.2, 0.2], [1e-9, 0.42, 0.6, 1.2, 0.28]])
    assert presets.read_raw_end(path) == {"xdut.vctrl": 0.42, "xdut.vn": 0.28}


def test_truncated_raw_fails(tmp_path):
    path = raw_file(tmp_path / "end.raw", ["time", "v(xdut.vn)"], [[0, 0.2], [1e-9, 0.28]], cut=3)
    with pytest.raises(MeasureError, match="truncated"):
        presets.read_raw_end(path)


def test_text_raw_fails(tmp_path):
    (tmp_path / "end.raw").write_text("Title: test\nValues:\n0 0.2\n")
    with pytest.raises(MeasureError):
        presets.read_raw_end(tmp_path / "end.raw")


# STARTS
def stored_run(tmp_path, monkeypatch, tables, seed=None):
    """A run whose stored tables carry its own circuit key."""
    run = circuit(tmp_path / "circuit")
    run["seed"] = seed
    folder = tmp_path / "stored"
    folder.mkdir()
    for name, columns in tables.items():
        presets.write_table(folder / f"{name}.csv", presets.run_key(run),
                            {condition: stored(values) for condition, values in columns.items()})
    monkeypatch.setattr(presets, "FOLDER", folder)
    return run


def vctrl(start):
    return float(next(line for line in start.lines.splitlines() if "vctrl" in line).split("=")[1])


@pytest.mark.parametrize("stored_code,code", [(64, 70), (70, 64)])
def test_near_start_moves_vctrl_with_the_frequency(tmp_path, monkeypatch, stored_code, code):
    run = stored_run(tmp_path, monkeypatch, {"typical": {f"27_1.2_{stored_code}": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}}})
    start = decks.start_for(run, 27, 1.2, code, capacitance=lambda c: 300 + 2 * c)
    assert start.kind == "near" and start.stop == decks.NEAR_STOP
    # more capacitance locks lower, so VCTRL must fall; less, rise
    wanted = 0.40 + math.log((300 + 2 * stored_code) / (300 + 2 * code)) / decks.KV_PER_VOLT["typical"]
    assert vctrl(start) == pytest.approx(wanted, abs=1e-5)
    assert (vctrl(start) < 0.40) == (code > stored_code)


def test_exact_start_is_short_and_carries_its_frequency(tmp_path, monkeypatch):
    run = stored_run(tmp_path, monkeypatch, {"typical": {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}}})
    start = decks.start_for(run, 27, 1.2, 64)
    assert start.kind == "exact" and start.stop == decks.EXACT_STOP
    assert start.stored.freq == pytest.approx(3.97e6)


def test_changed_circuit_takes_the_short_preset(tmp_path, monkeypatch):
    run = stored_run(tmp_path, monkeypatch, {"typical": {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}}})
    macro = run["root"] / "spice" / "ribflo.spice"
    macro.write_text(macro.read_text().replace("12f", "13f"))
    assert decks.start_for(run, 27, 1.2, 64).kind == "table"


def test_ready_start_takes_the_short_preset(tmp_path, monkeypatch):
    run = stored_run(tmp_path, monkeypatch, {"typical": {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.rst_n": 1.2}}})
    assert decks.start_for(run, 27, 1.2, 64).kind == "exact"
    start = decks.start_for(run, 27, 1.2, 64, ready=True)
    assert start.kind == "table" and f".ic v(xdut.xbias.d)={decks.RESET_FRACTION * 1.2:.4f}" in start.lines


def test_sample_takes_its_own_state_or_the_short_preset(tmp_path, monkeypatch):
    tables = {"typical": {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}},
              "typical_seed3": {"27_1.2_64": {"xdut.vctrl": 0.45}}}
    run = stored_run(tmp_path, monkeypatch, tables, seed="3")
    start = decks.start_for(run, 27, 1.2, 64)
    assert start.kind == "exact" and vctrl(start) == pytest.approx(0.45)
    run["seed"] = "5"
    start = decks.start_for(run, 27, 1.2, 64)
    assert start.kind == "table" and start.stop >= decks.SAMPLE_STOP


def test_nominal_run_ignores_sample_states(tmp_path, monkeypatch):
    run = stored_run(tmp_path, monkeypatch, {"typical_seed3": {"27_1.2_64": {"xdut.vctrl": 0.45}}})
    assert decks.start_for(run, 27, 1.2, 64).kind == "table"


# MERGE
def snapshot(path, key, freq, node_value):
    path.write_text(f"# circuit {key}\n# settled {freq} 1e-05\nxdut.vn {node_value}\n")


def test_merge_keeps_the_newest_circuit_only(tmp_path):
    found = tmp_path / "found"
    (found / "typical").mkdir(parents=True)
    old = found / "typical" / "27_1.1_64.txt"
    snapshot(old, "aaaa", 3.96e6, 0.25)
    os.utime(old, (1000, 1000))
    snapshot(found / "typical" / "27_1.3_64.txt", "bbbb", 3.98e6, 0.30)
    out = tmp_path / "stored"
    out.mkdir()
    presets.merge(found, out)
    mark, merged = presets.read_table(out / "typical.csv")
    assert mark == "bbbb" and list(merged) == ["27_1.3_64"]
    assert merged["27_1.3_64"].values == {"xdut.vn": 0.30} and merged["27_1.3_64"].freq == 3.98e6


@pytest.mark.parametrize("text,message", [
    ("xdut.vn 0.25\n", "circuit line"),
    ("# circuit aaaa\nxdut.vn 0.25\n", "settled line"),
    ("# circuit aaaa\n# settled 3.9e6 1e-5\nxdut.vn 0.2#5\n", "not a number"),
])
def test_merge_of_a_bad_snapshot_fails(tmp_path, text, message):
    (tmp_path / "found" / "typical").mkdir(parents=True)
    (tmp_path / "found" / "typical" / "27_1.2_64.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        presets.merge(tmp_path / "found", tmp_path)
