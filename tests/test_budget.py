"""§6.3's size bound: what a file spends its bytes on (obtrace.liberty.budget), and the writer's
forms (obtrace.liberty.writer.Form), which fit_size tries before any content is left out.

The cells are the synthetic a21oi_1-shaped cell of tests/cases/liberty/a21oi_synth.py (numbers
made up there); the size bound is moved by monkeypatching the limits the writer reads, so that a
case stands just under and just past the size of each form."""
from __future__ import annotations

import copy

import numpy as np
import pytest

from obtrace import spec
from obtrace.liberty import LibertyError, budget, reader, select, writer
from synth_cell import SYN


def _size(cell, form: writer.Form) -> int:
    c = copy.deepcopy(cell)
    c.form = form.record()
    return writer.render_cell(c)[1]["bytes"]


def _limit(monkeypatch, value: int) -> None:
    lim = copy.deepcopy(spec.limits())
    lim["liberty"]["max_file_bytes"] = value
    monkeypatch.setattr(spec, "limits", lambda: lim)


def test_budget_counts_every_byte_once_by_kind():
    text = ('/* banner */\nlibrary ("x") {\n  lu_table_template ("t") {\n    index_1 ("1,2");\n  }\n'
            '  cell ("c") {\n    pin ("Y") {\n      timing () {\n        cell_rise ("t") {\n'
            '          values ("1,2", \\\n                  "3,4");\n        }\n'
            '        output_current_rise () {\n          vector ("v") { values ("1"); }\n        }\n'
            '      }\n      receiver_capacitance () {\n        receiver_capacitance1_rise ("t") {\n'
            '          values ("5,6");\n        }\n      }\n    }\n  }\n}\n')
    got = budget.spend(text)
    assert sum(got.values()) == len(text.encode())
    assert got["comments"] == len("/* banner */")
    assert got["nldm"] == len('cell_rise ("t") {') + len('values ("1,2",') + len('"3,4");') + 1
    assert got["vectors"] == len("output_current_rise () {") + len('vector ("v") { values ("1"); }') + 1
    assert got["receiver"] == (len("receiver_capacitance () {") + len('receiver_capacitance1_rise ("t") {')
                               + len('values ("5,6");') + 2)
    assert got["templates"] == len('lu_table_template ("t") {') + len('index_1 ("1,2");') + 1


def test_budget_refuses_a_brace_that_closes_nothing():
    with pytest.raises(LibertyError, match="line 3"):
        budget.spend('library ("x") {\n}\n}\n')


def test_budget_of_a_written_file_adds_up_and_finds_its_vectors(tmp_path):
    cell = SYN.make_cell("3x3")
    text, figures = writer.render_cell(cell)
    got = budget.spend(text)
    assert sum(got.values()) == figures["bytes"]
    assert got["nldm"] > 0 and got["receiver"] > 0 and got["templates"] > 0 and got["comments"] > 0
    # the writer's own count of vector bytes holds their indentation and line breaks
    assert 0.8 * figures["vector_bytes"] < got["vectors"] < figures["vector_bytes"]


def test_each_form_spends_less_and_reads_back_the_same_model(tmp_path):
    cell = SYN.make_cell("3x3")
    sizes = [_size(cell, f) for f in writer.FORMS]
    assert all(b < a for a, b in zip(sizes, sizes[1:])), sizes
    full = reader.read_cell(writer.write_cell(cell, tmp_path / "full.lib"), cell.name, view="c", corner="tt")
    for k, form in enumerate(writer.FORMS):
        c = copy.deepcopy(cell)
        c.form = form.record()
        back = reader.read_cell(writer.write_cell(c, tmp_path / f"form{k}.lib"), cell.name, view="c", corner="tt")
        rel = 0.5 * 10.0 ** (1 - form.table_digits)
        for a, b in zip(full.arcs, back.arcs):
            assert a.key() == b.key()
            for name, t in a.tables.items():
                u = b.tables[name]
                assert u.index_1 == t.index_1 and u.index_2 == t.index_2, (k, name)
                assert np.allclose(u.array(), t.array(), rtol=rel, atol=0), (k, name)
            assert a.ccs == b.ccs
        for p, pin in full.pins.items():
            for name, t in pin.receiver.items():
                assert np.allclose(back.pins[p].receiver[name].array(), t.array(), rtol=rel, atol=0)


def test_the_fewest_digits_still_round_to_within_a_hundredth_of_the_unseen_bound():
    """Four digits move a value by at most 5e-4 of itself: a hundredth of §9.2's relative bound."""
    assert min(f.table_digits for f in writer.FORMS) >= 4
    assert 0.5 * 10.0 ** (1 - min(f.table_digits for f in writer.FORMS)) <= spec.limits()["accuracy"]["unseen_rel"] / 100


@pytest.mark.parametrize("k", range(len(writer.FORMS)))
def test_fit_size_takes_the_first_form_that_fits_before_leaving_anything_out(monkeypatch, k):
    """The bound one byte above form k's size: form k is taken and nothing is left out; the bound at
    form k's size exactly (not under it): the next form, or content left out after the last."""
    cell = SYN.make_cell("3x3")
    size = _size(cell, writer.FORMS[k])
    _limit(monkeypatch, size + 1)
    out, dropped = select.fit_size(cell, [])
    assert writer.Form.of(out) == writer.FORMS[k] and not dropped
    assert writer.render_cell(out)[1]["bytes"] == size
    _limit(monkeypatch, size)
    out, dropped = select.fit_size(cell, [])
    if k + 1 < len(writer.FORMS):
        assert writer.Form.of(out) == writer.FORMS[k + 1] and not dropped
    else:
        assert writer.Form.of(out) == writer.FORMS[-1] and dropped
    assert writer.render_cell(out)[1]["bytes"] < size


def test_fit_size_never_goes_back_to_a_fuller_form(monkeypatch):
    cell = SYN.make_cell("3x3")
    cell.form = writer.FORMS[2].record()
    _limit(monkeypatch, 10 ** 7)
    out, dropped = select.fit_size(cell, [])
    assert writer.Form.of(out) == writer.FORMS[2] and not dropped


def test_a_merge_of_files_in_different_forms_keeps_each_cell_as_written(tmp_path):
    a = SYN.make_cell("3x3")
    b = copy.deepcopy(a)
    b.name = a.name.replace("a21oi_1", "a21oi_2")
    b.form = writer.FORMS[-1].record()
    pa = writer.write_cell(a, tmp_path / "a.lib")
    pb = writer.write_cell(b, tmp_path / "b.lib")
    merged = writer.merge_files([pa, pb], tmp_path / "m.lib").read_text()
    lib = reader.read_library(tmp_path / "m.lib")
    assert set(lib.cells) == {a.name, b.name}
    for c in (a, b):
        got = lib.cells[c.name]
        for x, y in zip(got.arcs, c.arcs):
            assert np.allclose(x.tables["cell_rise"].array(), y.tables["cell_rise"].array(), rtol=5e-4)
    assert 'cell ("' + b.name + '") {\n' in merged


@pytest.mark.tools
def test_opensta_reads_the_most_compact_form_with_no_warning(tmp_path):
    from obtrace.liberty import checks

    cell = SYN.make_cell("3x3")
    cell.form = writer.FORMS[-1].record()
    path = writer.write_cell(cell, tmp_path / f"{cell.name}.lib")
    checks.opensta_read(path, cell.name, workdir=tmp_path / "sta")
