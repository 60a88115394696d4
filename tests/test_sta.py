"""obtrace.sta: the path over the pair, one-arc timing, the SDF round trip and the strict report reading.

Tests marked tools run OpenSTA (sta 3.1.0). Until the project's own Liberty and SPEF writers
exist they time the kit's tt Liberty (no CCS groups: ccs_ceff gives its NLDM results) with the
SPEF written for these tests in tests/cases/sta.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from obtrace.function import FunctionError

from obtrace import kit, spec
from obtrace.sta import arcs, logic, path, runner, sdf
from obtrace.sta.runner import StaError

CASES = Path(__file__).parent / "cases" / "sta"
SPEF = CASES / "pair_path.spef"
KIT_LOG = CASES / "time_path_kit_log.txt"
CELL = "sky130_fd_sc_hd__a21oi_1"
# The design these tests time (the SPEF of tests/cases/sta names its pins): project.toml's path
# a1_pair_b1.
DESIGN = {"u1_cell": CELL, "u1_input": "A1", "u1_ties": {"A2": 1, "B1": 0},
          "u2_cell": CELL, "u2_input": "B1", "u2_ties": {"A1": 0, "A2": 1}}


def _kit_lib() -> Path:
    return kit.ref_liberty_path("tt")


def _table_range(cell: str, related: str, pin: str, table: str) -> tuple[float, float]:
    vals = [v for a in kit.ref_cell("tt", cell).arcs_for(related, pin) if table in a.tables
            for v in a.tables[table].values.ravel()]
    assert vals, f"kit has no {table} for {cell} {related}->{pin}"
    return min(vals), max(vals)


# --------------------------------------------------------------------------------------------
# SDC


def _sdc_commands(text: str) -> dict[str, str]:
    cmds = {}
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            cmds.setdefault(line.split()[0], line)
    return cmds


def test_sdc_matches_limits(tmp_path):
    _, sdc_file = path.write_design(tmp_path, **DESIGN)
    sdc = spec.limits()["sdc"]
    cmds = _sdc_commands(sdc_file.read_text())
    period = re.search(r"-period\s+(\S+)", cmds["create_clock"]).group(1)
    assert float(period) == sdc["clock_period_ns"]
    assert float(cmds["set_input_transition"].split()[1]) == sdc["input_transition_ns"]
    assert "[all_inputs]" in cmds["set_input_transition"]
    load = cmds["set_load"].split()
    assert float(load[1]) == sdc["output_load_pf"] and "{out}" in cmds["set_load"]
    # No derate is set, which is what timing_derate = 1.0 asks (obtrace specification, §8.2).
    assert sdc["timing_derate"] == 1.0
    assert not any("derate" in c for c in cmds)
    # The values are in the reference Liberty's units, and the SDC says so for OpenSTA to check.
    assert cmds["set_units"].split()[1:] == ["-time", "ns", "-capacitance", "pF"]


def test_sdc_refuses_a_derate_it_cannot_write(tmp_path, monkeypatch):
    real = spec.limits()
    fake = {**real, "sdc": {**real["sdc"], "timing_derate": 1.05}}
    monkeypatch.setattr(path.spec, "limits", lambda: fake)
    with pytest.raises(StaError, match="timing_derate"):
        path.write_design(tmp_path, **DESIGN)


def test_design_ties_must_sensitise(tmp_path):
    with pytest.raises(StaError, match="do not sensitise"):
        path.write_design(tmp_path, **{**DESIGN, "u2_ties": {"A1": 1, "A2": 1}})
    with pytest.raises(StaError, match="exactly the other inputs"):
        path.write_design(tmp_path, **{**DESIGN, "u1_ties": {"A2": 1}})
    with pytest.raises(StaError, match="has no input A9"):
        path.write_design(tmp_path, **{**DESIGN, "u1_input": "A9"})
    with pytest.raises(StaError, match="not found in reference Liberty"):
        path.write_design(tmp_path, **{**DESIGN, "u2_cell": "sky130_fd_sc_hd__nocell_1"})
    verilog, _ = path.write_design(tmp_path, **{**DESIGN, "u2_ties": {"A1": 1, "A2": 0}})
    assert ".A1(1'b1), .A2(1'b0), .B1(a)" in verilog.read_text()


def test_side_state_from_the_cells_function():
    """Ties given are checked against the cell's function in the kit's reference Liberty; ties
    left out are the first sensitising state (other inputs by name, counted in binary from 0)."""
    assert path.side_state(CELL, "A1") == ({"A2": 1, "B1": 0}, "negative_unate")
    assert path.side_state(CELL, "B1") == ({"A1": 0, "A2": 0}, "negative_unate")
    assert path.side_state(CELL, "B1", {"A1": 0, "A2": 1}) == ({"A1": 0, "A2": 1}, "negative_unate")
    assert path.side_state("sky130_fd_sc_hd__and2_1", "B") == ({"A": 1}, "positive_unate")
    assert path.cell_io("sky130_fd_sc_hd__and2_1")[1] == "X"
    with pytest.raises(StaError, match="do not sensitise"):
        path.side_state(CELL, "A1", {"A2": 0, "B1": 0})


def test_design_of_two_cells(tmp_path):
    """u1 and u2 may be different cells: each instance names its own cell, pins and output."""
    verilog, _ = path.write_design(tmp_path, u1_cell="sky130_fd_sc_hd__and2_1", u1_input="B",
                                   u2_cell=CELL, u2_input="A2")
    text = verilog.read_text()
    assert "sky130_fd_sc_hd__and2_1 u1 (.A(1'b1), .B(in), .X(a));" in text
    assert f"{CELL} u2 (.A1(1'b1), .A2(a), .B1(1'b0), .Y(out));" in text


# --------------------------------------------------------------------------------------------
# Liberty functions


def test_functions_of_the_cells():
    f = logic.Function("(!A1&!B1) | (!A2&!B1)")      # the kit's function of a21oi's Y
    assert logic.sensitisation(f.text, ["A1", "A2", "B1"], "A1", {"A2": 1, "B1": 0}) == "negative_unate"
    assert logic.sensitising_states(f.text, ["A1", "A2", "B1"], "B1") == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert logic.Function("(A&!B) | (!A&B)")({"A": 1, "B": 0}) == 1
    assert logic.Function("A ^ B")({"A": 1, "B": 1}) == 0
    assert logic.Function("A' B + C")({"A": 0, "B": 1, "C": 0}) == 1
    with pytest.raises(FunctionError):
        logic.Function("(A & B")
    with pytest.raises(FunctionError):
        logic.Function("A % B")


# --------------------------------------------------------------------------------------------
# Report reading without OpenSTA: a captured log of OpenSTA 3.1.0 on the kit Liberty


def _kit_sections():
    log = KIT_LOG.read_text()
    return log, runner.sections(log, ["units", "annotation", "net a", "net b", "path rise",
                                      "path fall"])


def test_captured_report_parses():
    _, parts = _kit_sections()
    r = runner.parse_path(parts["path fall"], "in", "out", "fall")
    assert [p["pin"] for p in r["points"]] == ["in", "u1/A1", "u1/Y", "u2/B1", "u2/Y", "out"]
    assert [p["edge"] for p in r["points"]] == ["fall", "fall", "rise", "rise", "fall", "fall"]
    assert r["total_ns"] == pytest.approx(sum(s["delay_ns"] for s in r["stages"]), abs=1e-5)


@pytest.mark.parametrize("edit", [
    ("u1/Y (sky130_fd_sc_hd__a21oi_1)", "u1/Y sky130_fd_sc_hd__a21oi_1"),   # a broken point line
    ("0.349165    0.349165 ^ u1/Y", "0.349165    0.349165 ? u1/Y"),           # an unknown edge mark
    ("0.349165    0.349165 ^ u1/Y", "0.349165    0.359165 ^ u1/Y"),           # arrival != sum
    ("Path Type: max", "Path Type: min"),
    ("Startpoint: in (input", "Startpoint: b_quiet (input"),
    ("data arrival time\n\n", "data arrival time\nsomething else\n\n"),
])
def test_garbled_report_raises(edit):
    log, _ = _kit_sections()
    fall = log.index("==obtrace== path fall")
    old, new = edit
    assert old in log[fall:]
    garbled = log[:fall] + log[fall:].replace(old, new, 1)
    parts = runner.sections(garbled, ["units", "annotation", "net a", "net b", "path rise",
                                      "path fall"])
    with pytest.raises(StaError):
        runner.parse_path(parts["path fall"], "in", "out", "fall")


def test_missing_or_stray_sections_raise():
    log, _ = _kit_sections()
    required = ["units", "annotation", "net a", "net b", "path rise", "path fall"]
    with pytest.raises(StaError, match="lacks"):
        runner.sections(log.replace("==obtrace== path fall", "==obtrace== path fell"),
                        required)
    with pytest.raises(StaError, match="end mark"):
        runner.sections(log.replace("==obtrace== end", ""), required)
    with pytest.raises(StaError, match="before the first section"):
        runner.sections("Warning-free noise\n" + log, required)
    with pytest.raises(StaError, match="no path"):
        runner.parse_path(["No paths found."], "in", "out", "rise")
    with pytest.raises(StaError, match="incomplete"):
        runner.parse_path([], "in", "out", "rise")
    with pytest.raises(StaError):
        runner.parse_units([" time 1ps", " capacitance 1pF"])


def test_fill_is_strict():
    from obtrace.tools import TemplateError

    assert runner.fill("a @X@ b", {"X": "1"}) == "a 1 b"
    with pytest.raises(TemplateError):
        runner.fill("a @X@ @Y@", {"X": "1"})
    with pytest.raises(TemplateError):
        runner.fill("a @X@", {"X": "1", "Z": "2"})
    with pytest.raises(StaError):
        runner.tcl_word("a{b")


# --------------------------------------------------------------------------------------------
# OpenSTA runs


@pytest.fixture
def design(tmp_path):
    verilog, sdc = path.write_design(tmp_path, **DESIGN)
    return tmp_path, verilog, sdc


@pytest.mark.tools
def test_path_times_on_kit_liberty(design):
    wd, verilog, sdc = design
    r = path.time_path(_kit_lib(), verilog, SPEF, sdc, wd)
    limits = spec.limits()["sdc"]
    for edge in ("rise", "fall"):
        res = r[edge]
        pins = [p["pin"] for p in res["points"]]
        assert pins == ["in", "u1/A1", "u1/Y", "u2/B1", "u2/Y", "out"]
        assert res["total_ns"] > 0
        assert res["total_ns"] == pytest.approx(sum(s["delay_ns"] for s in res["stages"]), abs=1e-5)
        # The constraints arrive as written: the input slew and the output load of [sdc].
        assert res["points"][0]["slew_ns"] == limits["input_transition_ns"]
        assert res["points"][4]["cap_pf"] == limits["output_load_pf"]
        cells = [s for s in res["stages"] if s["kind"] == "cell"]
        nets = [s for s in res["stages"] if s["kind"] == "net"]
        assert [(s["from"], s["to"]) for s in cells] == [("u1/A1", "u1/Y"), ("u2/B1", "u2/Y")]
        # Plausible: each cell delay and slew inside the kit's own table range for that arc
        # and edge, the wire of line A delays less than a cell, and the edges alternate.
        for s, rel in zip(cells, ("A1", "B1")):
            lo, hi = _table_range(CELL, rel, "Y", f"cell_{s['edge']}")
            assert lo < s["delay_ns"] < hi, s
            lo, hi = _table_range(CELL, rel, "Y", f"{s['edge']}_transition")
            assert lo < s["slew_ns"] < hi, s
        wire = [s for s in nets if s["from"] == "u1/Y"][0]
        assert 0 < wire["delay_ns"] < min(s["delay_ns"] for s in cells)
        assert res["points"][2]["edge"] != edge and res["points"][4]["edge"] == edge
    # The SPEF's parasitics are on the pair: each line's wire capacitance is its *D_NET total.
    totals = re.findall(r"^\*D_NET \*\d+ (\S+)$", SPEF.read_text(), re.M)
    for net, total_ff in zip(("a", "b"), totals):
        assert r["nets"][net]["wire_cap_pf"][1] == pytest.approx(float(total_ff) * 1e-3, abs=1e-6)


@pytest.mark.tools
def test_sdc_as_opensta_reads_it(design):
    wd, verilog, sdc = design
    got = path.sdc_as_read(_kit_lib(), verilog, sdc, wd)
    assert path.sdc_mismatches(got) == []
    # Just past the limit, each way it can go: a derate set, a value off in its last digit.
    sdc_text = sdc.read_text()
    lim = spec.limits()["sdc"]
    num = runner.number

    def nudge(cmd: str, value: float) -> str:
        return sdc_text.replace(f"{cmd} {num(value)}", f"{cmd} {num(value * 1.001)}", 1)

    edits = [sdc_text + "set_timing_derate -late 1.001\n",
             nudge("set_input_transition", lim["input_transition_ns"]),
             nudge("-period", lim["clock_period_ns"]),
             nudge("set_load", lim["output_load_pf"])]
    for text in edits:
        assert text != sdc_text
        bad = wd / "bad.sdc"
        bad.write_text(text)
        assert path.sdc_mismatches(path.sdc_as_read(_kit_lib(), verilog, bad, wd)) != []


def _garble(src: Path, dst: Path, old: str, new: str) -> Path:
    text = src.read_text()
    assert old in text
    dst.write_text(text.replace(old, new, 1))
    return dst


@pytest.mark.tools
@pytest.mark.parametrize("old,new", [
    ("1 *3:Y *4:B1 89.3", "1 *3:Y *4:B1 8x9.3 zz"),      # a garbled *RES line: syntax error
    ("*1 a\n", "*1 nonet\n"),                           # a net the design lacks: Warning
    ("*I *4:B1 I", "*I *4:A9 I"),                       # a pin the cell lacks: Warning
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF"),                   # a unit that is no unit
])
def test_garbled_spef_raises(design, old, new):
    wd, verilog, sdc = design
    bad = _garble(SPEF, wd / "bad.spef", old, new)
    with pytest.raises(StaError):
        path.time_path(_kit_lib(), verilog, bad, sdc, wd)


@pytest.mark.tools
def test_spef_without_the_pair_raises(design):
    wd, verilog, sdc = design
    text = SPEF.read_text()
    start = text.index("*D_NET *1")
    end = text.index("*END", start) + len("*END")
    bad = wd / "no_a.spef"
    bad.write_text(text[:start] + text[end:])
    with pytest.raises(StaError, match="does not annotate net a"):
        path.time_path(_kit_lib(), verilog, bad, sdc, wd)


@pytest.mark.tools
def test_missing_or_garbled_liberty_raises(design):
    wd, verilog, sdc = design
    with pytest.raises(StaError, match="Liberty not found"):
        path.time_path(wd / "nokit.lib", verilog, SPEF, sdc, wd)
    garbled = wd / "garbled.lib"
    garbled.write_text('library (nokit) {\n  time_unit : "1ns" ;\n  cell (x) { pin (A) {\n')
    with pytest.raises(StaError):
        path.time_path(garbled, verilog, SPEF, sdc, wd)


@pytest.mark.tools
def test_sdf_round_trip(design):
    wd, verilog, sdc = design
    r = sdf.roundtrip(_kit_lib(), verilog, SPEF, sdc, wd)
    assert r["sdf"].is_file() and not list(wd.glob("*.tmp"))
    assert r["read"]["sdf_annotation"]["total"][2] == 0
    assert r["read"]["sdf_annotation"]["total"][0] > 0
    for edge in ("rise", "fall"):
        assert r["read"][edge]["total_ns"] == pytest.approx(r["written"][edge]["total_ns"], abs=5e-6)
    for run in ("written", "read"):
        text = Path(r[run]["log"]).read_text()
        assert "Warning" not in text and "Error" not in text


@pytest.mark.tools
def test_arcs_on_rc_nets_with_the_kit_library(tmp_path):
    """Many points of the kit's a21oi_1 (NLDM only) in one run: each delay lies within its table's
    range and the two edges differ; ties that do not sensitise the arc, and a non-positive
    element of a pi, are refused before OpenSTA runs."""
    lib = _kit_lib()
    side = (("A2", 1), ("B1", 0))
    pts = [arcs.ArcPoint("A1", "Y", side, "rise", 0.1, 200.0, 0.005, 0.005),
           arcs.ArcPoint("A1", "Y", side, "fall", 0.1, 200.0, 0.005, 0.005)]
    got = arcs.time_points(lib, CELL, pts, tmp_path / "ok", "ok")
    for (d, s), table in zip(got, ("cell_fall", "cell_rise")):
        lo, hi = _table_range(CELL, "A1", "Y", table)
        assert lo < d < hi and s > 0
    assert got[0] != got[1]
    with pytest.raises(StaError, match="do not sensitise"):
        arcs.time_points(lib, CELL, [arcs.ArcPoint("A1", "Y", (("A2", 0), ("B1", 0)), "fall", 0.1,
                                                   200.0, 0.005, 0.005)], tmp_path / "s", "s")
    for bad in ((0.0, 0.005, 0.005), (200.0, -1.0, 0.005), (200.0, 0.005, 0.0)):
        with pytest.raises(StaError, match="must be positive"):
            arcs.time_points(lib, CELL, [arcs.ArcPoint("A1", "Y", side, "fall", 0.1, *bad)],
                             tmp_path / "b", "b")
    with pytest.raises(StaError, match="no output pin"):
        arcs.time_points(lib, CELL, [arcs.ArcPoint("A1", "X", side, "fall", 0.1, 200.0, 0.005, 0.005)],
                         tmp_path / "p", "p")
