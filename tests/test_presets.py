import math
import os
import struct

import pytest

from ribflo import decks, presets
from ribflo.freq import MeasureError

NETLIST = """* cells
.subckt ribflo_vco VDDA VSS PD VCTRL CLK
XMN1 a b c VSS sg13_lv_nmos w=1u l=1u
.ends ribflo_vco
"""


def netlist(tmp_path, text=NETLIST, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def table(tmp_path, mark, columns):
    presets.write_table(tmp_path / "typical.csv", mark, columns)
    return tmp_path


def test_fingerprint_follows_devices_not_comments(tmp_path):
    first = presets.fingerprint(netlist(tmp_path))
    assert presets.fingerprint(netlist(tmp_path, "* other\n" + NETLIST, "b.spice")) == first
    assert presets.fingerprint(netlist(tmp_path, NETLIST.replace("w=1u", "w=2u"), "c.spice")) != first


def test_fingerprint_of_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        presets.fingerprint(tmp_path / "none.spice")


def test_table_round_trip(tmp_path):
    columns = {"27_1.2_64": {"xdut.vctrl": 0.4267, "xdut.vn": 0.2801},
               "-20_1.1_64": {"xdut.vctrl": 0.5002, "xdut.vn": 0.2157}}
    presets.write_table(tmp_path / "t.csv", "abc", columns)
    mark, found = presets.read_table(tmp_path / "t.csv")
    assert mark == "abc"
    assert found == columns


@pytest.mark.parametrize("text", [
    "node,27_1.2_64\nxdut.vn,0.28\n",                           # no netlist line
    "# netlist abc\nnode,27_1.2_64\nxdut.vn,0.2x8\n",           # garbled number
    "# netlist abc\nnode,27_1.2_64\nxdut.vn,0.28,0.3\n",        # extra field
    "# netlist abc\nnode,warm\nxdut.vn,0.28\n",                 # column is no condition
    "# netlist abc\nnode,27_1.2_64\nxdut.vn,nan\n",             # not finite
])
def test_bad_table_fails(tmp_path, text):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(MeasureError):
        presets.read_table(tmp_path / "t.csv")


def test_find_exact_and_nearest(tmp_path):
    path = netlist(tmp_path)
    mark = presets.fingerprint(path)
    folder = table(tmp_path, mark, {"27_1.2_64": {"xdut.vctrl": 0.42, "xdut.vn": 0.28},
                                    "27_1.2_61": {"xdut.vctrl": 0.41, "xdut.vn": 0.28},
                                    "80_1.3_64": {"xdut.vctrl": 0.38, "xdut.vn": 0.33}})
    values, exact, found = presets.find("typical", 27, 1.2, 61, path, folder)
    assert exact and found == (27, 1.2, 61) and values["xdut.vctrl"] == 0.41
    values, exact, found = presets.find("typical", 27, 1.2, 60, path, folder)
    assert not exact and found == (27, 1.2, 61)
    values, exact, found = presets.find("typical", 80, 1.1, 64, path, folder)
    assert not exact and found == (80, 1.3, 64)


def test_find_ignores_another_netlist(tmp_path):
    path = netlist(tmp_path)
    folder = table(tmp_path, "0123456789abcdef", {"27_1.2_64": {"xdut.vctrl": 0.42}})
    assert presets.find("typical", 27, 1.2, 64, path, folder) is None


def test_reset_node_starts_low():
    lines = presets.ic_lines({"xdut.rst_n": 1.2, "xdut.vctrl": 0.42})
    assert ".ic v(xdut.rst_n)=0" in lines
    assert ".ic v(xdut.vctrl)=0.42" in lines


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


def start_near(tmp_path, monkeypatch, stored_code, code):
    path = netlist(tmp_path)
    folder = table(tmp_path, presets.fingerprint(path), {f"27_1.2_{stored_code}": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}})
    monkeypatch.setattr(presets, "FOLDER", folder)
    run = {"corner": "typical", "netlist": path}
    return decks.start_for(run, 27, 1.2, code, capacitance=lambda c: 300 + 2 * c)


def vctrl(start):
    return float(next(line for line in start.lines.splitlines() if "vctrl" in line).split("=")[1])


@pytest.mark.parametrize("stored,code", [(64, 70), (70, 64)])
def test_near_start_moves_vctrl_with_the_frequency(tmp_path, monkeypatch, stored, code):
    start = start_near(tmp_path, monkeypatch, stored, code)
    assert start.kind == "near" and start.stop == decks.NEAR_STOP
    # more capacitance locks lower, so VCTRL must fall; less, rise
    wanted = 0.40 + math.log((300 + 2 * stored) / (300 + 2 * code)) / decks.KV_PER_VOLT["typical"]
    assert vctrl(start) == pytest.approx(wanted, abs=1e-5)
    assert (vctrl(start) < 0.40) == (code > stored)


def test_exact_start_is_short(tmp_path, monkeypatch):
    start = start_near(tmp_path, monkeypatch, 64, 64)
    assert start.kind == "exact" and start.stop == decks.EXACT_STOP


def test_ready_start_takes_the_short_preset(tmp_path, monkeypatch):
    path = netlist(tmp_path)
    folder = table(tmp_path, presets.fingerprint(path), {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.rst_n": 1.2}})
    monkeypatch.setattr(presets, "FOLDER", folder)
    run = {"corner": "typical", "netlist": path}
    assert decks.start_for(run, 27, 1.2, 64).kind == "exact"
    start = decks.start_for(run, 27, 1.2, 64, ready=True)
    assert start.kind == "table" and f".ic v(xdut.xbias.d)={decks.RESET_FRACTION * 1.2:.4f}" in start.lines


def sample_run(tmp_path, monkeypatch, tables):
    path = netlist(tmp_path)
    mark = presets.fingerprint(path)
    folder = tmp_path / "stored"
    folder.mkdir()
    for name, columns in tables.items():
        presets.write_table(folder / f"{name}.csv", mark, columns)
    monkeypatch.setattr(presets, "FOLDER", folder)
    return {"corner": "typical", "netlist": path, "seed": "3"}


@pytest.mark.parametrize("stored_seed,kind,stop,wanted", [
    ("3", "exact", decks.EXACT_STOP, 0.45),         # its own state
    ("5", "nominal", decks.SAMPLE_STOP, 0.40),      # another sample's only, so the nominal one
])
def test_sample_start(tmp_path, monkeypatch, stored_seed, kind, stop, wanted):
    run = sample_run(tmp_path, monkeypatch, {"typical": {"27_1.2_64": {"xdut.vctrl": 0.40, "xdut.vn": 0.28}},
                                             f"typical_seed{stored_seed}": {"27_1.2_64": {"xdut.vctrl": 0.45}}})
    start = decks.start_for(run, 27, 1.2, 64)
    assert start.kind == kind and start.stop == stop
    assert vctrl(start) == pytest.approx(wanted)


def test_nominal_run_ignores_sample_states(tmp_path, monkeypatch):
    run = sample_run(tmp_path, monkeypatch, {"typical_seed3": {"27_1.2_64": {"xdut.vctrl": 0.45}}})
    run["seed"] = None
    assert decks.start_for(run, 27, 1.2, 64).kind == "table"


def test_merge_keeps_the_newest_netlist_only(tmp_path):
    found = tmp_path / "found"
    (found / "typical").mkdir(parents=True)
    old = found / "typical" / "27_1.1_64.txt"
    old.write_text("# netlist aaaa\nxdut.vn 0.25\n")
    os.utime(old, (1000, 1000))
    (found / "typical" / "27_1.3_64.txt").write_text("# netlist bbbb\nxdut.vn 0.30\n")
    stored = tmp_path / "stored"
    stored.mkdir()
    presets.merge(found, stored)
    mark, merged = presets.read_table(stored / "typical.csv")
    assert mark == "bbbb" and merged == {"27_1.3_64": {"xdut.vn": 0.30}}


def test_merge_of_a_snapshot_without_its_netlist_line_fails(tmp_path):
    (tmp_path / "found" / "typical").mkdir(parents=True)
    (tmp_path / "found" / "typical" / "27_1.2_64.txt").write_text("xdut.vn 0.25\n")
    with pytest.raises(MeasureError, match="netlist line"):
        presets.merge(tmp_path / "found", tmp_path)
