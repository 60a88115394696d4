"""The parallel met1 pair (obtrace specification §7.1), its views (§4.1, §4.3), SPEF round trip
(§7.3) and coupling report (§7.4). Needs Magic (and ngspice for the subcircuit test).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from obtrace import spec
from obtrace.spef.check import roundtrip_misses
from obtrace.spef.reader import read_spef
from obtrace.spef.spice import to_subckt
from obtrace.spef.writer import write_spef
from obtrace.tools import run, write_atomic
from obtrace.wires import pair
from obtrace.wires.magic import parse_spice
from obtrace.wires.parasitics import WiresError

pytestmark = pytest.mark.tools

CORNER = "tt"
REL = spec.limits()["spef"]["roundtrip_rel"]
SAME_C = spec.limits()["views"]["same_total_c_rel"]
WIRES = spec.limits()["wires"]


@pytest.fixture(scope="module")
def views():
    return pair.extract_pair(CORNER)


def test_the_pair_is_drawn_as_the_spec_says(views):
    for p in views.values():
        s = p.settings
        assert (s["layer"], s["width"], s["spacing"]) == \
            (WIRES["pair_layer"], WIRES["pair_width_um"], WIRES["pair_spacing_um"])
        assert s["length"] >= WIRES["pair_min_length_um"]
    stamp = json.loads((views["cc"].run_dir / "stamp.json").read_text())
    a, b = stamp["geometry_um"]["A"], stamp["geometry_um"]["B"]
    assert a[3] - a[1] == pytest.approx(WIRES["pair_width_um"])
    assert b[1] - a[3] == pytest.approx(WIRES["pair_spacing_um"])
    assert a[2] - a[0] >= WIRES["pair_min_length_um"]
    assert stamp["drc_count"] == 0


def test_views_hold_the_same_total_c_per_net(views):
    """§4.3: every net's total C agrees across c, cc and rcc within same_total_c_rel."""
    for line in pair.LINES:
        totals = [p.total_c(line) for p in views.values()]
        assert max(totals) - min(totals) <= SAME_C * min(totals)
        assert min(totals) > 0


def test_c_is_cc_with_coupling_turned_to_ground(views):
    c, cc = views["c"], views["cc"]
    assert c.coupling == [] and cc.coupling
    k = cc.coupling_between("A", "B")
    assert k == pytest.approx(cc.magic["coupling_F"]["A-B"])
    for line in pair.LINES:
        assert c.ground_c(line) == pytest.approx(cc.ground_c(line) + k)
        assert c.total_r(line) == cc.total_r(line) == 0


def test_rcc_has_each_lines_r_over_several_nodes_and_no_doubled_coupling(views):
    rcc, cc = views["rcc"], views["cc"]
    for line in pair.LINES:
        net = rcc.nets[line]
        assert len(net.nodes) == pair.SEGMENTS + 1
        assert len(net.resistors) == pair.SEGMENTS
        assert rcc.total_r(line) > 0
        assert rcc.total_r(line) == pytest.approx(rcc.magic["r_ohm"][line])
        # Magic's netlist holds the coupling twice (as coupling and as sub-node ground) ...
        assert rcc.magic["ground_F"][line] == pytest.approx(
            cc.ground_c(line) + cc.coupling_between("A", "B"), rel=1e-4)
        # ... the view keeps it once
        assert rcc.ground_c(line) == pytest.approx(cc.ground_c(line), rel=1e-4)
        assert all(v > 0 for v in net.ground.values())
    assert rcc.coupling_between("A", "B") == pytest.approx(cc.coupling_between("A", "B"))


def test_filtering_is_recorded_beside_each_netlist(views):
    for view, p in views.items():
        text = (p.run_dir / "filtering.txt").read_text()
        assert "cthresh 0" in text and "rthresh 0" in text
        assert ("extresist tolerance" in text) == (view == "rcc")
        assert p.netlist.is_file() and p.netlist.parent == p.run_dir


def test_spef_round_trip_every_view(views, tmp_path):
    """§7.3 on the written SPEF of every view."""
    paths = pair.roundtrip(CORNER, out_dir=tmp_path)
    assert sorted(paths) == sorted(views)
    for view, path in paths.items():
        assert roundtrip_misses(views[view].totals(), read_spef(path)) == []


def test_committed_samples_match_the_extraction(views):
    for view, p in views.items():
        path = pair.sample_path(CORNER, view)
        assert path.is_file(), f"sample {path} missing: run python -m obtrace.wires.pair --samples"
        assert roundtrip_misses(p.totals(), read_spef(path)) == []


def test_a_sample_off_by_just_over_the_limit_fails(views, tmp_path):
    """The gate on the real pair: A's far-end ground cap raised so A's total C is off by
    just over roundtrip_rel fails; just under passes."""
    p = views["cc"]
    text = pair.sample_path(CORNER, "cc").read_text()
    total_a = p.total_c("A")
    for factor, ok in ((1.02, False), (0.98, True)):
        extra_ff = total_a * REL * factor * 1e15
        lines = text.splitlines()
        i = next(k for k, l in enumerate(lines) if l.startswith("*D_NET"))
        j = next(k for k in range(i, len(lines)) if lines[k] == "*CAP") + 1
        idx, node, value = lines[j].split()
        lines[j] = f"{idx} {node} {float(value) + extra_ff:.9g}"
        d = lines[i].split()
        lines[i] = f"{d[0]} {d[1]} {float(d[2]) + extra_ff:.9g}"
        path = tmp_path / f"cc_{factor}.spef"
        path.write_text("\n".join(lines) + "\n")
        misses = roundtrip_misses(p.totals(), read_spef(path))
        assert (misses == []) == ok, misses


def test_coupling_report(views):
    rep = pair.coupling_report(CORNER)
    k = views["cc"].magic["coupling_F"]["A-B"] * 1e15
    assert set(rep["magic_fF"]) == set(views)
    for view in views:
        assert rep["magic_fF"][view] == pytest.approx(k)
    assert rep["spef_fF"]["c"] == 0.0
    for view in ("cc", "rcc"):
        assert rep["spef_fF"][view] == pytest.approx(k, rel=REL)
        assert rep["spef_fF_B"][view] == pytest.approx(k, rel=REL)
    for line in pair.LINES:
        assert rep["spef_ground_fF"]["c"][line] == pytest.approx(
            rep["spef_ground_fF"]["cc"][line] + k, rel=REL)


def test_pair_spef_with_instance_pins():
    net_map = {"A": "w_pair", "A.near": ("u1:Y", "O"), "A.far": ("u2:B1", "I"),
               "B": "b_quiet", "B.near": ("b_quiet", "I")}
    for view in pair.views():
        s = pair.pair_spef(CORNER, view, net_map)
        a, b = s.nets["w_pair"], s.nets["b_quiet"]
        assert [(c.kind, c.name, c.direction) for c in a.conns] == \
            [("I", "u1:Y", "O"), ("I", "u2:B1", "I")]
        assert [(c.kind, c.name) for c in b.conns] == [("P", "b_quiet")]
        assert [(p.name, p.direction) for p in s.ports] == [("b_quiet", "I")]
        nodes = b.nodes()
        assert not any(n.startswith("B") for n in nodes)   # line names replaced by net names
        if view == "rcc":
            assert a.total_r() == pytest.approx(pair.extract_view(CORNER, "rcc").total_r("A"))
            assert "b_quiet:11" in nodes                   # far end of B: an internal node
        else:
            # no R in this view: the two pins of A are joined by a zero-ohm resistor
            assert [(r.node1, r.node2, r.value) for r in a.resistors] == [("u1:Y", "u2:B1", 0.0)]
        to_subckt(s, "rc_pair", ["u1:Y", "u2:B1", "b_quiet"])


def test_pair_spef_refuses_a_bad_net_map():
    with pytest.raises(WiresError, match="C.near"):
        pair.pair_spef(CORNER, "cc", {"C.near": ("x", "I")})
    with pytest.raises(WiresError, match="direction"):
        pair.pair_spef(CORNER, "cc", {"A.near": ("u1:Y", "Q")})
    with pytest.raises(WiresError, match="twice"):
        pair.pair_spef(CORNER, "cc", {"A.near": ("p", "I"), "B.near": ("p", "I")})
    with pytest.raises(WiresError, match="view"):
        pair.pair_spef(CORNER, "rc")


def test_rerun_reuses_unchanged_work_and_reruns_changed(tmp_path, monkeypatch):
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    first = pair.extract_view(CORNER, "rcc")
    assert not first.reused and first.run_dir.is_relative_to(tmp_path)
    again = pair.extract_view(CORNER, "rcc")
    assert again.reused and again.totals() == first.totals()
    monkeypatch.setattr(pair, "EXTRESIST_TOLERANCE", 10)
    changed = pair.extract_view(CORNER, "rcc")
    assert not changed.reused
    assert changed.totals()["A"] == pytest.approx(first.totals()["A"], rel=1e-9)


def test_a_netlist_without_magics_duplicate_fails(tmp_path, monkeypatch):
    """If Magic stopped writing the coupling twice, the rcc view must fail, not halve it."""
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    p = pair.extract_view(CORNER, "rcc")
    text = p.netlist.read_text()
    kept = [l for l in text.splitlines()
            if not re.match(r"C\d+ \S+_[0-9f] VSUBS", l)]  # drop the sub-node ground caps
    write_atomic(p.netlist, "\n".join(kept) + "\n")
    with pytest.raises(WiresError, match="no longer duplicates coupling"):
        pair.extract_view(CORNER, "rcc")


def test_a_garbled_netlist_line_fails(tmp_path):
    src = Path(pair.extract_view(CORNER, "cc").netlist)
    bad = tmp_path / "pair.spice"
    lines = src.read_text().splitlines()
    lines.insert(3, "Q1 what is this")
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(WiresError, match=":4: wire netlist line not understood"):
        parse_spice(bad)


def test_a_broken_template_run_fails(tmp_path, monkeypatch):
    """A layer Magic does not know: nothing is painted, and the run must fail."""
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))
    original = pair.settings
    monkeypatch.setattr(pair, "settings", lambda corner, view: {
        **original(corner, view), "layer": "nolayer"})
    with pytest.raises(WiresError):
        pair.extract_view(CORNER, "cc")


def test_subckt_in_ngspice_gives_the_lumped_rc_delay(views, tmp_path):
    """c and cc with B held at 0 V: a step through Rs into A's lumped C crosses 50% at
    Rs * C * ln 2 (to 1%); rcc adds the line's R, so it is slower but by less than R * C."""
    import math
    rs = 1000.0
    delays = {}
    write_atomic(tmp_path / ".spiceinit", "set num_threads=1\n")
    for view in ("c", "cc", "rcc"):
        s = pair.pair_spef(CORNER, view)
        ports = ["a_near", "a_far", "b_near", "b_far"]
        deck = [f"* obtrace test: pair {view} RC driven through {rs:g} ohm",
                to_subckt(s, "rc_pair", ports),
                "Vin in 0 PWL(0 0 10p 0 10.001p 1.8)",
                f"Rs in a_near {rs:g}",
                "Vb b_near 0 0",
                "X1 a_near a_far b_near b_far rc_pair",
                ".tran 0.01p 200p",
                ".meas tran t50 TRIG v(in) VAL=0.9 RISE=1 TARG v(a_far) VAL=0.9 RISE=1",
                ".end"]
        write_atomic(tmp_path / f"{view}.sp", "\n".join(deck) + "\n")
        proc = run(["ngspice", "-b", f"{view}.sp"], cwd=tmp_path, step=f"pair subckt {view}",
                   log=tmp_path / f"{view}.out")
        m = re.search(r"^t50\s*=\s*(\S+)", proc.stdout, re.M)
        assert m, f"no t50 in ngspice output for {view}"
        delays[view] = float(m.group(1))
    c_a = views["c"].total_c("A")
    for view in ("c", "cc"):
        assert delays[view] == pytest.approx(rs * c_a * math.log(2), rel=0.01)
    r_a = views["rcc"].total_r("A")
    assert delays["c"] < delays["rcc"] < delays["c"] + r_a * c_a


def test_opensta_reads_each_views_spef_without_warning(views, tmp_path):
    """§13: OpenSTA reads the written SPEF with no error or warning, and sees line A's total C
    as its wire capacitance (the load pin's cap on top: the zero-ohm join in c and cc reaches
    it)."""
    from obtrace import kit
    cases = Path(__file__).parent / "cases" / "wires"
    sdc = spec.limits()["sdc"]
    net_map = {"A": "w_pair", "A.near": ("u1:X", "O"), "A.far": ("u2:A", "I"),
               "B": "b_quiet", "B.near": ("b_quiet", "I")}
    ref = kit.ref_cell(CORNER, "sky130_fd_sc_hd__buf_1").pins["A"].capacitance  # pF
    for view in pair.views():
        path = tmp_path / f"{view}.spef"
        write_spef(pair.pair_spef(CORNER, view, net_map), path)
        env = {"OBT_LIB": str(kit.ref_liberty_path(CORNER)),
               "OBT_VERILOG": str(cases / "pair_top.v"), "OBT_SPEF": str(path),
               "OBT_CALC": spec.limits()["paths"]["delay_calculator"],
               "OBT_PERIOD": str(sdc["clock_period_ns"]),
               "OBT_SLEW": str(sdc["input_transition_ns"]), "OBT_LOAD": str(sdc["output_load_pf"])}
        proc = run(["sta", "-no_init", "-exit", str(cases / "read_pair.tcl")], cwd=tmp_path,
                   step=f"read of the {view} pair SPEF",
                   env=env, log=tmp_path / f"{view}.log")
        out = proc.stdout
        assert not re.search(r"warning|error", out, re.I), out
        wire = re.search(r"Wire capacitance: ([0-9.]+)", out)
        total = re.search(r"Total capacitance: ([0-9.]+)", out)
        assert wire and total, out
        assert float(wire.group(1)) * 1e-12 == pytest.approx(views[view].total_c("A"), rel=1e-3)
        assert float(total.group(1)) - float(wire.group(1)) >= 0.9 * ref   # the load pin's cap
        assert "data arrival time" in out


@pytest.mark.parametrize("sign", [+1, -1])
def test_same_total_c_gate_each_side_of_its_limit(sign):
    """§4.3 gate: a view off by just over same_total_c_rel fails, just under passes."""
    base = 15.9e-15
    past = {"c": {"A": base}, "cc": {"A": base * (1 + sign * SAME_C * 1.02)}, "rcc": {"A": base}}
    inside = {"c": {"A": base}, "cc": {"A": base * (1 + sign * SAME_C * 0.98)}, "rcc": {"A": base}}
    assert pair.same_total_c_misses(past)
    assert pair.same_total_c_misses(inside) == []
    assert pair.same_total_c_misses({"c": {"A": base}, "cc": {}})      # a net missing in a view
