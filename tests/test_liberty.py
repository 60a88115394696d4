"""Liberty writer, reader and read checks (obtrace specification, §6, §13).

The cell under test is the synthetic a21oi_1-shaped cell of tests/cases/liberty/a21oi_synth.py
(numbers made up there, not taken from the kit). The header is compared with the kit's reference
header (§2.3), so $PDK_ROOT must hold the kit; tests marked tools run sta and yosys.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from obtrace import kit, spec
from obtrace.liberty import LibertyError, LibertySizeError, reader, writer
from synth_cell import SYN



LIMIT = spec.limits()["liberty"]["max_file_bytes"]


@pytest.fixture
def cell():
    return SYN.make_cell("3x3")


@pytest.fixture
def lib(tmp_path, cell):
    return writer.write_cell(cell, tmp_path / f"{cell.name}.lib")


def _edit(src: Path, dst: Path, fn) -> Path:
    dst.write_text(fn(src.read_text()))
    return dst


def _cut_last_row(text: str, table: str = "cell_rise") -> str:
    """Drop the last row of the first `table` group: a table cut short."""
    i = text.index(f"{table} (")
    j = text.index("values (", i)
    k = text.index(");", j)
    rows = text[j:k].split(", \\\n")
    assert len(rows) == 7
    return text[:j] + ", \\\n".join(rows[:-1]) + text[k:]


def _with_b1_whens(cell, whens):
    """cell with a copy of B1's group for each when of whens appended."""
    base = next(a for a in cell.arcs if a.related_pin == "B1")
    for when in whens:
        g = copy.deepcopy(base)
        g.when = when
        cell.arcs.append(g)
    return cell


def _line_of(text: str, needle: str) -> int:
    return text[:text.index(needle)].count("\n") + 1


# --------------------------------------------------------------------------------------------
# Writer and reader


def test_roundtrip_equal(lib, cell):
    back = reader.read_cell(lib)
    assert back.view == cell.view and back.corner == cell.corner
    assert back == cell                      # every table, vector, receiver cap, pin and comment


def test_case_has_unequal_7x7_tables(cell):
    for arc in cell.arcs:
        for name in spec.limits()["liberty"]["nldm_tables"]:
            t = arc.tables[name]
            assert len(t.index_1) == 7 and len(t.index_2) == 7
            flat = [v for row in t.values for v in row]
            assert len(set(flat)) == 49, (arc.label(), name)


def test_size_under_limit(lib):
    assert lib.stat().st_size < LIMIT


def test_full_ccs_grid_does_not_fit_and_nothing_is_written(tmp_path):
    """3 arcs, 7x7 tables, CCS vectors of 20 points at all 49 points per edge (294 vectors)."""
    big = SYN.make_cell("7x7")
    out = tmp_path / "big.lib"
    with pytest.raises(LibertySizeError) as err:
        writer.write_cell(big, out)
    e = err.value
    assert e.size >= e.limit == LIMIT
    assert e.vectors == 3 * 2 * 49
    assert "§6.3" in str(e) and "vectors fit" in str(e)
    assert not out.exists() and not list(tmp_path.iterdir())


def test_header_equals_reference(lib, cell):
    got = reader.read_library(lib)
    assert got.header == kit.ref_header(cell.corner)
    text = lib.read_text()
    assert 'delay_model : "table_lookup";' in text
    assert got.attributes["default_operating_conditions"] in text


def test_voltage_map(lib, cell):
    vpwr = spec.corner(cell.corner)["vpwr"]
    vmap = reader.read_library(lib).voltage_map
    assert vmap == {"VPWR": vpwr, "VPB": vpwr, "VGND": 0.0, "VNB": 0.0, "VDD": vpwr}


def test_pin_attributes(lib, cell):
    g = parse_liberty(lib.read_text()).get_group("cell", cell.name)
    y = g.get_group("pin", "Y")
    assert float(y["max_capacitance"]) == cell.arcs[0].tables["cell_rise"].index_2[-1]
    assert float(y["max_transition"]) == cell.arcs[0].tables["cell_rise"].index_1[-1]
    assert str(y["related_power_pin"]).strip('"') == "VPWR"
    assert str(y["related_ground_pin"]).strip('"') == "VGND"
    a1 = g.get_group("pin", "A1")
    rc = a1.get_groups("receiver_capacitance")
    assert len(rc) == 1 and {s.group_name for s in rc[0].groups} == set(
        spec.limits()["liberty"]["receiver_tables"])


def test_ccs_sign_in_liberty(lib, cell):
    """Liberty: output_current_rise >= 0, output_current_fall <= 0 (out of the pin into the
    load), as the model holds them."""
    g = parse_liberty(lib.read_text()).get_group("cell", cell.name)
    timing = g.get_group("pin", "Y").get_groups("timing")[0]
    for edge, sign in (("rise", 1), ("fall", -1)):
        vecs = timing.get_groups(f"output_current_{edge}")[0].get_groups("vector")
        for v, mv in zip(vecs, cell.arcs[0].ccs[f"output_current_{edge}"]):
            vals = [float(x) for x in str(v["values"][0]).strip('"').split(",")]
            assert all(sign * x >= 0 for x in vals) and any(sign * x > 0 for x in vals)
            assert vals == mv.currents


def test_reference_time_and_grid(lib):
    text = lib.read_text()
    assert text.count("reference_time :") == text.count("vector (")


def test_vector_without_reference_time_reads_with_none(lib, cell, tmp_path):
    """A vector that lost its reference_time is read (OpenSTA reads it too, with a warning, and
    times from NLDM), with no reference_time: §10.3 then says it is absent and times it from the
    axis's 0; the writer refuses to write such a vector."""
    cut = tmp_path / "cut.lib"
    cut.write_text(re.sub(r"reference_time : [^;]+; ", "", lib.read_text(), count=1))
    back = reader.read_cell(cut, cell.name, view=cell.view, corner=cell.corner)
    vecs = [v for a in back.arcs for vs in a.ccs.values() for v in vs]
    assert sum(v.reference_time is None for v in vecs) == 1
    with pytest.raises(LibertyError, match="reference_time"):
        writer.write_cell(back, tmp_path / "again.lib")


def test_merge(tmp_path, cell):
    other = copy.deepcopy(cell)
    other.name = "sky130_fd_sc_hd__a21oi_synthb"
    p1 = writer.write_cell(cell, tmp_path / "a.lib")
    p2 = writer.write_cell(other, tmp_path / "b.lib")
    merged = writer.merge_files([p2, p1], tmp_path / "merged.lib")
    got = reader.read_library(merged)
    assert got.name == writer.library_name(cell.corner, cell.view)
    assert list(got.cells) == sorted([cell.name, other.name])
    assert got.cells[cell.name] == cell and got.cells[other.name] == other
    assert got.header == kit.ref_header(cell.corner)
    assert merged.read_text().count('lu_table_template ("del_7x7_') == 1
    same = writer.write_library([cell, other], tmp_path / "direct.lib")
    assert same.read_text() == merged.read_text()


def test_merge_refuses_two_corners_or_a_foreign_file(tmp_path, cell):
    p1 = writer.write_cell(cell, tmp_path / "a.lib")
    foreign = tmp_path / "f.lib"
    foreign.write_text(p1.read_text().replace("obtrace_c_tt__", "someone_c_tt__"))
    with pytest.raises(LibertyError, match="not written by obtrace"):
        writer.merge_files([p1, foreign], tmp_path / "m.lib")
    cc = copy.deepcopy(cell)
    cc.view = "cc"
    p2 = writer.write_cell(cc, tmp_path / "b.lib")
    with pytest.raises(LibertyError, match="differs"):
        writer.merge_files([p1, p2], tmp_path / "m.lib")
    assert not (tmp_path / "m.lib").exists()


# --------------------------------------------------------------------------------------------
# Bad model data: the writer refuses, names the item, writes nothing


@pytest.mark.parametrize("damage, match", [
    (lambda c: c.arcs[0].tables["cell_rise"].values[3].__setitem__(2, float("nan")),
     r"A1->Y .*cell_rise values\[3\]\[2\]: value nan is not finite"),
    (lambda c: c.arcs[1].tables["cell_fall"].values.pop(), r"A2->Y .*cell_fall: values are 6 rows"),
    (lambda c: c.arcs[0].ccs["output_current_fall"].pop(4), r"do not fill the 3x3 grid"),
    (lambda c: setattr(c.arcs[0].ccs["output_current_rise"][1], "reference_time", 9.0),
     r"reference_time 9 differs"),
    (lambda c: c.arcs[0].ccs["output_current_rise"][0].times.reverse(),
     r"index_3: values not strictly increasing"),
    (lambda c: setattr(c.pins["Y"], "max_capacitance", 0.05), r"max_capacitance 0.05 is not the last"),
    (lambda c: c.comments.append("a */ b"), r"comment delimiter"),
    (lambda c: setattr(c.arcs[1].ccs["output_current_fall"][2], "currents",
                       [-x for x in c.arcs[1].ccs["output_current_fall"][2].currents]),
     r"A2->Y .*output_current_fall vector 2: charge .* wrong sign"),
    (lambda c: setattr(c.arcs[2], "related_pin", "C1"), r"related_pin C1 is not a pin"),
    (lambda c: c.arcs[0].tables.__setitem__("cell_rize", c.arcs[0].tables["cell_rise"]),
     r"table cell_rize is not one of"),
])
def test_writer_refuses_bad_data(tmp_path, cell, damage, match):
    damage(cell)
    out = tmp_path / "bad.lib"
    with pytest.raises(LibertyError, match=match):
        writer.write_cell(cell, out)
    assert not list(tmp_path.iterdir())


def test_numbers_six_significant_digits():
    assert writer.num(0.123456789, "x") == "0.123457"
    assert writer.num(-0.0, "x") == "0"
    assert writer.num(1.5e-5, "x") == "1.5e-05"
    with pytest.raises(LibertyError, match="not finite"):
        writer.num(float("inf"), "x")


# --------------------------------------------------------------------------------------------
# Bad Liberty text: the reader names the group and the line


def test_table_cut_short_fails_reader(tmp_path, lib):
    cut = _edit(lib, tmp_path / "cut.lib", _cut_last_row)
    line = _line_of(cut.read_text(), "cell_rise (")
    with pytest.raises(LibertyError, match=rf"line {line}: .*pin\(Y\) > timing\(related_pin A1"
                                           rf".*cell_rise.*6 row\(s\).*need 7 row\(s\) of 7"):
        reader.read_cell(cut)


def test_row_cut_short_fails_reader(tmp_path, lib):
    def short(text):
        i = text.index("rise_transition (")
        j = text.index("values (", i)
        k = text.index('"', text.index('"', j) + 1)        # end of the first row
        return text[:text.rindex(",", j, k)] + text[k:]
    bad = _edit(lib, tmp_path / "short.lib", short)
    with pytest.raises(LibertyError, match=r"rise_transition.*\[6, 7, 7, 7, 7, 7, 7\]"):
        reader.read_cell(bad)


def test_vector_cut_short_fails_reader(tmp_path, lib):
    def short(text):
        i = text.index("vector (")
        j = text.index("values (", i)
        k = text.index('");', j)
        return text[:text.rindex(",", j, k)] + text[k:]
    bad = _edit(lib, tmp_path / "vshort.lib", short)
    with pytest.raises(LibertyError, match=r"output_current_rise\(\) > vector\(ccs_current\): "
                                           r"values are 1 row\(s\) of \[19\]"):
        reader.read_cell(bad)


def test_garbled_line_fails_reader(tmp_path, lib):
    text = lib.read_text()
    lines = text.split("\n")
    n = next(i for i, ln in enumerate(lines) if "rise_capacitance" in ln)
    lines[n] = "      rise_capacitance 0.00231 ; @@ garbled"
    bad = tmp_path / "garbled.lib"
    bad.write_text("\n".join(lines))
    with pytest.raises(LibertyError, match=rf"line {n + 1}: unparsable"):
        reader.read_cell(bad)


def test_garbled_number_fails_reader(tmp_path, lib):
    bad = _edit(lib, tmp_path / "num.lib", lambda t: t.replace("0.0230506,", "0.02x30506,", 1))
    with pytest.raises(LibertyError, match=r"'0.02x30506' is not a number"):
        reader.read_cell(bad)


def test_misspelt_attribute_fails_reader(tmp_path, lib):
    bad = _edit(lib, tmp_path / "misspelt.lib",
                lambda t: t.replace("fall_capacitance :", "fall_capacitanze :", 1))
    with pytest.raises(LibertyError, match=r"pin\(A1\): attribute 'fall_capacitanze'"):
        reader.read_cell(bad)


def test_truncated_file_fails_reader(tmp_path, lib):
    text = lib.read_text()
    bad = tmp_path / "trunc.lib"
    bad.write_text(text[: len(text) // 2])
    with pytest.raises(LibertyError, match=r"line \d+"):
        reader.read_cell(bad)


def test_missing_file_fails_reader(tmp_path):
    with pytest.raises(LibertyError, match="not found"):
        reader.read_cell(tmp_path / "none.lib")


def test_reader_reads_the_kits_cell():
    """The kit's Liberty through the same reader (not strict: it carries groups obtrace doesn't
    write). Only its shape is used here: no table of it enters a model."""
    path = kit.ref_liberty_path("tt")
    got = reader.read_library(path, cells=["sky130_fd_sc_hd__a21oi_1"])
    c = got.cells["sky130_fd_sc_hd__a21oi_1"]
    assert got.header == kit.ref_header("tt")
    assert [a.related_pin for a in c.arcs] == ["A1", "A2", "B1"]
    assert all(len(a.tables) == 4 for a in c.arcs)


# --------------------------------------------------------------------------------------------
# Tools (§13)

@pytest.mark.tools
def test_opensta_reads_clean(lib, tmp_path):
    from obtrace.liberty import checks
    log = checks.opensta_read(lib, workdir=tmp_path / "sta")
    assert "obtrace: calculator ccs_ceff" in log
    assert not re.search("warning|error", log, re.I)
    assert (tmp_path / "sta" / "sta.log").read_text() == log


@pytest.mark.tools
def test_opensta_reads_merged_library(tmp_path, cell):
    from obtrace.liberty import checks
    other = copy.deepcopy(cell)
    other.name = "sky130_fd_sc_hd__a21oi_synthb"
    merged = writer.write_library([cell, other], tmp_path / "m.lib")
    checks.opensta_read(merged, cell=other.name, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_opensta_read_of_a_cell_with_no_arc_fails(tmp_path, cell):
    """A cell with no timing arc gives OpenSTA nothing to time: the check can't run and fails."""
    from obtrace.liberty import checks
    bare = copy.deepcopy(cell)
    bare.arcs = []
    path = writer.write_cell(bare, tmp_path / "bare.lib")
    with pytest.raises(checks.LibertyCheckError, match="holds no timing arc"):
        checks.opensta_read(path, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_opensta_read_of_a_merged_library_fails_on_one_cell_cut_short(tmp_path, cell):
    """A merged library of two cells whose second cell alone has a table cut short: the read
    fails on that table while the first cell, the one timed, is whole."""
    from obtrace.liberty import checks
    other = copy.deepcopy(cell)
    other.name = "sky130_fd_sc_hd__a21oi_synthb"
    merged = writer.write_library([cell, other], tmp_path / "m.lib")
    text = merged.read_text()
    k = text.index(f'cell ("{other.name}")')
    cut = tmp_path / "m_cut.lib"
    cut.write_text(text[:k] + _cut_last_row(text[k:]))
    with pytest.raises(checks.LibertyCheckError, match=r"Warning 1261: .*cell_rise has 6 rows"):
        checks.opensta_read(cut, cell=cell.name, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_opensta_fails_on_table_cut_short(tmp_path, lib):
    from obtrace.liberty import checks
    cut = _edit(lib, tmp_path / "cut.lib", _cut_last_row)
    with pytest.raises(checks.LibertyCheckError, match=r"Warning 1261: .*cell_rise has 6 rows"):
        checks.opensta_read(cut, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_opensta_fails_on_garbled_line(tmp_path, lib):
    from obtrace.liberty import checks
    bad = _edit(lib, tmp_path / "g.lib", lambda t: t.replace("area : ", "area  0", 1))
    with pytest.raises(checks.LibertyCheckError, match=r"syntax error"):
        checks.opensta_read(bad, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_opensta_ccs_ceff_needs_vdd(tmp_path, lib):
    """Without the VDD voltage_map, ccs_ceff stops: the check does reach the CCS path."""
    from obtrace.liberty import checks
    bad = _edit(lib, tmp_path / "novdd.lib",
                lambda t: re.sub(r'.*voltage_map \("VDD".*\n', "", t))
    with pytest.raises(checks.LibertyCheckError, match=r"VDD not defined"):
        checks.opensta_read(bad, workdir=tmp_path / "sta")


@pytest.mark.tools
def test_yosys_maps_to_the_cell_only(lib, tmp_path):
    from obtrace.liberty import checks
    got = checks.yosys_map(lib, workdir=tmp_path / "yosys")
    assert got["cells"] == {SYN.NAME: 1}
    assert "assign Y = " in got["design"]


@pytest.mark.tools
def test_yosys_check_fails_when_other_cells_are_used(tmp_path, lib):
    """A design the cell does not implement (a NAND3 of its inputs) maps to the helper cells:
    the check must see them and fail."""
    from obtrace.liberty import checks
    with pytest.raises(checks.LibertyCheckError, match=r"obtrace_check_"):
        checks.yosys_map(lib, workdir=tmp_path / "yosys", functions={"Y": "!(A1&A2&B1)"})


def _two_cell_library(tmp_path: Path, cell, second_function: str) -> Path:
    """The synthetic cell and a copy of it named obtrace_synth_second whose output function is
    second_function, written as cell files and merged into one library."""
    import copy

    other = copy.deepcopy(cell)
    other.name = "obtrace_synth_second"
    other.pins["Y"].function = second_function
    files = [writer.write_cell(cell, tmp_path / "one.lib"), writer.write_cell(other, tmp_path / "two.lib")]
    return writer.merge_files(files, out=tmp_path / "merged.lib", corner=cell.corner, view=cell.view)


@pytest.mark.tools
def test_yosys_maps_a_design_of_every_cell_of_a_library(tmp_path, cell):
    """A design of both cells of a merged library (an output each, each the cell's function of
    inputs of its own) maps to those two cells alone, and Yosys proves the mapped netlist equal to it."""
    from obtrace.liberty import checks
    merged = _two_cell_library(tmp_path, cell, "!(A1&A2&B1)")
    got = checks.yosys_map_library(merged, workdir=tmp_path / "yosys")
    assert got["cells"] == {SYN.NAME: 1, "obtrace_synth_second": 1}, got["cells"]
    assert "assign y0 = " in got["design"] and "assign y1 = " in got["design"]


@pytest.mark.tools
def test_yosys_library_check_fails_when_a_cell_goes_unused(tmp_path, cell):
    """A second cell whose function is a wire (a buffer of A1) is never mapped: the check names it."""
    from obtrace.liberty import checks
    merged = _two_cell_library(tmp_path, cell, "A1")
    with pytest.raises(checks.LibertyCheckError, match="none of"):
        checks.yosys_map_library(merged, workdir=tmp_path / "yosys")


def test_yosys_library_check_needs_two_cells(lib, tmp_path):
    from obtrace.liberty import checks
    with pytest.raises(LibertyError, match="needs two or more"):
        checks.yosys_map_library(lib, workdir=tmp_path / "yosys")


@pytest.mark.tools
def test_yosys_check_fails_on_garbled_file(tmp_path, lib):
    from obtrace.liberty import checks
    bad = _edit(lib, tmp_path / "g.lib", lambda t: t.replace("function :", "function ", 1))
    with pytest.raises(LibertyError):
        checks.yosys_map(bad, workdir=tmp_path / "yosys")


def test_function_to_verilog():
    from obtrace.liberty.checks import function_to_verilog as f
    assert f("(!A1&!B1) | (!A2&!B1)") == "((((~A1) & (~B1))) | (((~A2) & (~B1))))"
    assert f("A B' + C") == "((A & (~B)) | C)"
    assert f("(A^B)'") == "(~((A ^ B)))"
    with pytest.raises(LibertyError):
        f("A & ")
    with pytest.raises(LibertyError):
        f("A $ B")


def _ccs_row(label, edge, model, nldm, direct, limit=0.002):
    return {"gate": "9.2", "item": f"{label} {edge} point", "limit": limit, "value": abs(model - direct),
            "passed": True, "detail": {"timed_from": "output_current", "arc": label, "o_edge": edge,
                                       "model_ns": model, "nldm_ns": nldm, "direct_ns": direct}}


@pytest.mark.parametrize("least", [("A1->Y negative_unate", "rise"), ("B1->Y negative_unate", "fall")])
def test_size_leaves_out_the_vectors_that_change_the_answer_least(least):
    """Too large with no group with when: the vectors of the arc edge whose CCS answer lies
    nearest NLDM's go first (each order of two unequal changes), and the row names the error
    NLDM alone gives there."""
    from obtrace.liberty.select import fit_size

    big = SYN.make_cell("7x7", points=6)
    checks = []
    for a in big.arcs:
        for edge in ("rise", "fall"):
            near = (a.label(), edge) == least
            # CCS 0.100 ns; NLDM 0.1001 (near) or 0.110 ns; ngspice 0.1005 ns
            checks.append(_ccs_row(a.label(), edge, 0.100, 0.1001 if near else 0.110, 0.1005))
    out, dropped = fit_size(big, checks)
    assert dropped, "the 7x7 case must be too large"
    first = dropped[0]
    assert (first["name"], first["kind"]) == (least[0], f"output_current_{least[1]} vectors of arc")
    assert first["nldm_alone"].startswith("NLDM alone there: error") and first["gate"] == "6.3"
    assert f"output_current_{least[1]}" not in next(a for a in out.arcs if a.label() == least[0]).ccs
    assert writer.render_cell(out)[1]["bytes"] < LIMIT


def test_groups_with_when_carry_sdf_cond_and_come_before_the_group_without(tmp_path):
    """OpenSTA writes SDF COND only from sdf_cond, in the reverse of the library's group order,
    and reads an IOPATH without COND over every group of its pin pair: so each group with when
    carries the matching sdf_cond and precedes the group without when (Tool behaviours, OpenSTA)."""
    cell = _with_b1_whens(SYN.make_cell("none"), ("!A1&!A2", "!A1&A2"))
    text = writer.render_cell(cell)[0]
    assert 'when : "!A1&A2";\n' in text and 'sdf_cond : "A1 == 1\'b0 && A2 == 1\'b1";' in text
    assert 'sdf_cond : "A1 == 1\'b0 && A2 == 1\'b0";' in text
    b1 = [m.start() for m in re.finditer(r'related_pin : "B1";', text)]
    whens = [text.find("when :", k) for k in b1]
    nxt = b1[1:] + [len(text)]
    has_when = [w != -1 and w < n for w, n in zip(whens, nxt)]
    assert has_when == [True, True, False]
    back = reader.read_cell(writer.write_cell(cell, tmp_path / "w.lib"), cell.name, view="c", corner="tt")
    assert {a.label() for a in back.arcs} == {a.label() for a in cell.arcs}


def test_sdf_cond_refuses_a_when_that_is_not_a_conjunction():
    with pytest.raises(LibertyError, match="conjunction"):
        writer.sdf_cond("A1|A2", "x")
    assert writer.sdf_cond("A1&!B1", "x") == "A1 == 1'b1 && B1 == 1'b0"


def test_the_comments_of_what_was_left_out_count_towards_the_size_bound():
    """flow.fitted writes a comment a row left out; where those comments push the text over the
    bound it leaves out more until the text fits with them."""
    from obtrace import flow
    from obtrace.liberty.select import fit_size

    big = SYN.make_cell("7x7", points=6)
    cell, first = fit_size(big, [])
    room = LIMIT - writer.render_cell(cell)[1]["bytes"]
    rows = [{"kind": "receiver", "name": f"pin {k}", "gate": "10.1", "item": "x", "value": 2.0,
             "limit": 1.0, "ratio": 2.0} for k in range(room // 40 + 5)]      # each comment ~70 bytes
    out, every = flow.fitted(big, rows, [])
    assert writer.render_cell(out)[1]["bytes"] < LIMIT
    assert len([r for r in every if r["gate"] == "6.3"]) > len(first)
    assert all(f"left out (obtrace specification, 10.1): receiver pin {k}" in "\n".join(out.comments)
               for k in range(len(rows)))


def test_library_copies_for_the_proofs_change_only_what_they_say():
    """nldm_scaled scales every NLDM table and nothing else; without_vectors drops every vector
    and nothing else; neither touches the cell it copies."""
    from obtrace.liberty import select

    cell = SYN.make_cell("3x3")
    before = writer.render_cell(cell)[0]
    scaled = select.nldm_scaled(cell, 1.25)
    for a, b in zip(cell.arcs, scaled.arcs):
        for t in a.tables:
            assert np.allclose(b.tables[t].array(), 1.25 * a.tables[t].array())
        assert b.ccs == a.ccs
    bare = select.without_vectors(cell)
    assert all(not a.ccs for a in bare.arcs)
    assert all(a.tables == b.tables for a, b in zip(cell.arcs, bare.arcs))
    assert writer.render_cell(cell)[0] == before


@pytest.mark.parametrize("reverse", [False, True])
def test_max_capacitance_and_transition_are_the_least_last_index(tmp_path, cell, reverse):
    """Two arcs on unequal grids (the second's last load and slew 0.8 and 0.9 of the first's):
    max_capacitance and max_transition are the smaller last index, in either order of the arcs
    (a writer taking the larger fails)."""
    assert len(cell.arcs) >= 2
    c = copy.deepcopy(cell)
    for t in c.arcs[1].tables.values():
        t.index_2 = [x * 0.8 for x in t.index_2]
        t.index_1 = [x * 0.9 for x in t.index_1]
    for a in c.arcs[1:]:
        a.ccs = {}
    if reverse:
        c.arcs = c.arcs[::-1]
    c.pins["Y"].max_capacitance = c.pins["Y"].max_transition = None
    path = writer.write_cell(c, tmp_path / "uneven.lib")
    y = parse_liberty(path.read_text()).get_group("cell", c.name).get_group("pin", "Y")
    first = cell.arcs[0].tables["cell_rise"]
    assert float(y["max_capacitance"]) == pytest.approx(first.index_2[-1] * 0.8)
    assert float(y["max_transition"]) == pytest.approx(first.index_1[-1] * 0.9)


@pytest.mark.parametrize("least", ["!A1&!A2", "!A1&A2"])
def test_size_leaves_out_the_group_with_when_that_differs_least(least):
    """Too large with two groups with when (no vectors of their own): the group whose delays differ
    least from its group without when (the smaller recorded spread) goes first, in either order
    of the two spreads; a pick of the larger fails."""
    from obtrace.liberty.select import fit_size

    big = SYN.make_cell("7x7", points=6)
    base = next(a for a in big.arcs if a.related_pin == "B1" and a.when is None)
    for when in ("!A1&!A2", "!A1&A2"):
        g = copy.deepcopy(base)
        g.when, g.ccs = when, {}
        big.arcs.append(g)
        spread = 1.5 if when == least else 3.0
        big.notes.setdefault("when_groups", {})[f"{base.label()} when {when} rise"] = spread
    out, dropped = fit_size(big, [])
    states = [r for r in dropped if r["kind"] == "state"]
    assert states, "the case must be too large for both groups with when"
    assert states[0]["name"] == f"{base.label()} when {least}" and states[0]["spread"] == 1.5


def test_two_groups_of_one_key_are_refused_by_writer_and_reader(tmp_path):
    """Two timing groups with the same related_pin, timing_type, timing_sense and when: the writer
    refuses the cell, and the reader refuses a file that holds them (a second group written by
    copying the first one's text), each with an error naming the group."""
    cell = _with_b1_whens(SYN.make_cell("none"), ("!A1&A2", "!A1&A2"))
    with pytest.raises(LibertyError, match=r"B1->Y negative_unate when !A1&A2 .*a second timing group"):
        writer.render_cell(cell)
    cell.arcs.pop()
    text = writer.render_cell(cell)[0]
    i = text.index('related_pin : "B1";')
    start = text.rindex("timing () {", 0, i)
    depth, k = 0, start
    while True:                              # the whole group, braces matched
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                break
        k += 1
    twice = text[:k + 1] + "\n" + text[start:k + 1] + text[k + 1:]
    path = tmp_path / "twice.lib"
    lib_text = writer.write_cell(SYN.make_cell("none"), tmp_path / "one.lib").read_text()
    path.write_text(lib_text.replace(writer.render_cell(SYN.make_cell("none"))[0], twice))
    assert path.read_text() != lib_text
    with pytest.raises(LibertyError, match=r"a second timing group B1->Y negative_unate when !A1&A2"):
        reader.read_cell(path, cell.name, view="c", corner="tt")
