"""Gates that combine many items, each judged through its own entry point with one item planted
just past its limit while every other item sits inside: the gate must fail on that item alone,
for each side of the limit and each term (5% and 2 ps).

The direct ngspice runs are replaced here by values worked out from the model under test
(obtrace.direct.run_many is patched for the test): so the model and the "direct" value agree
everywhere but at the planted item, and a swap of model and direct value, of delay and slew, of
the state taken (slowest against fastest) or of the item judged fails a test. The real direct
runs are compared in the main job (tests/test_main_job.py)."""
from __future__ import annotations

from pathlib import Path

import pytest

from obtrace import spec
from obtrace.char.decks import Setup
from obtrace.direct import Result
from obtrace.gates import core, playback, unseen
from obtrace.gates.core import interp2
from synth_cell import SYN

ACC = spec.limits()["accuracy"]


SETUP = Setup("sky130_fd_sc_hd__a21oi_1", "c", "tt", Path("unused.spice"), Path("unused.lib"))
STATES = {"A10": {"A1": 1, "A2": 0}, "A01": {"A1": 0, "A2": 1}, "A00": {"A1": 0, "A2": 0}}


def _moved(direct: float, side: int) -> float:
    """A model value just past the bound (1.01 of it) on one side of a direct value."""
    return direct + side * 1.01 * core.unseen_bound(direct)


def _terms():
    # direct values whose bound is set by the relative term (100 ps) and by the absolute one (20 ps)
    return [("rel", 0.1), ("abs", 0.02)]


# ---- §9.2 on NLDM: points x states x arcs ---------------------------------------------------

def _cell_with_states(ccs: str = "none"):
    """The synthetic cell with its groups' states: B1 stands for A10 (its slowest) and A01; A1 and
    A2 for one state each."""
    cell = SYN.with_spots(SYN.make_cell(ccs))
    for a in cell.arcs:
        a.states = ["A10", "A01"] if a.related_pin == "B1" else ["A00"]
    return cell


def _stub_unseen(monkeypatch, plant):
    """run_many answers each point with the model's own value (the slowest state), a faster value
    for the other states; plant(arc, o_edge, x, y, state) may return (delay, transition) instead."""
    def fake(setup, groups, name):
        out = {}
        for key, points in groups.items():
            rs = []
            for p in points:
                arc = next(a for a in CELL.arcs if a.related_pin == p.related_pin)
                d_name, t_name = unseen.EDGES[p.out_edge]
                d = interp2(*_idx(arc, d_name), p.slew, p.load)
                t = interp2(*_idx(arc, t_name), p.slew, p.load)
                slow = p.state == unseen.arc_states(arc, STATES)[0]
                got = plant(arc, p.out_edge, p.slew, p.load, p.state)
                if got is None:
                    got = (d, t) if slow else (0.8 * d, 1.3 * t)       # faster state, other slew
                rs.append(Result(delay=got[0], transition=got[1], charges=[]))
            out[key] = rs
        return out
    monkeypatch.setattr(unseen, "run_many", fake)


def _idx(arc, table):
    tab = arc.tables[table]
    return tab.index_1, tab.index_2, tab.array()


CELL = _cell_with_states()


def test_unseen_all_inside_passes(monkeypatch):
    _stub_unseen(monkeypatch, lambda *a: None)
    cs = unseen.check_cell(SETUP, CELL, STATES)
    assert cs and all(c.passed for c in cs)
    # every arc, edge and table is judged
    assert {(c.detail["arc"], c.detail["table"]) for c in cs} == {
        (a.label(), t) for a in CELL.arcs for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def _scaled(cell, factor: float):
    """A copy of cell with every NLDM table scaled by factor (states kept)."""
    import copy as _copy
    out = _copy.deepcopy(cell)
    for a in out.arcs:
        for t in a.tables.values():
            t.values = [[v * factor for v in row] for row in t.values]
    return out


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("quantity", ["delay", "transition"])
def test_unseen_one_point_of_one_state_of_one_arc_fails_alone(monkeypatch, side, quantity, term):
    """B1's slowest state at one point, moved just past the bound on one side: that check fails and
    no other. The move is on the direct side, so the model's distance is what is judged. Term rel:
    the last unseen point of the synthetic cell (values of 0.6 to 1.7 ns: 5% is the larger term);
    term abs: the first point of a copy whose tables are scaled by 0.2 (values under 30 ps: 2 ps is
    the larger)."""
    monkeypatch.setitem(globals(), "CELL", _scaled(CELL, 0.2) if term == "abs" else CELL)
    arc = next(a for a in CELL.arcs if a.related_pin == "B1")
    x, y, _ = core.unseen_points(arc.tables["cell_rise"].index_1, arc.tables["cell_rise"].index_2)[
        0 if term == "abs" else -1]
    target = {}

    def plant(a, o_edge, px, py, state):
        if a is arc and o_edge == "rise" and (px, py) == (x, y) and state == STATES["A10"]:
            d = interp2(*_idx(a, "cell_rise"), px, py)
            t = interp2(*_idx(a, "rise_transition"), px, py)
            # the direct value that puts the model just past the bound: model = direct - side*1.01*b
            if quantity == "delay":
                direct = _solve(d, side)
                target["v"] = direct
                return (direct, t)
            direct = _solve(t, side)
            target["v"] = direct
            return (d, direct)
        return None
    _stub_unseen(monkeypatch, plant)
    cs = unseen.check_cell(SETUP, CELL, STATES)
    bad = [c for c in cs if not c.passed]
    table = "cell_rise" if quantity == "delay" else "rise_transition"
    assert len(bad) == 1 and bad[0].detail["arc"] == arc.label() and bad[0].detail["table"] == table
    assert bad[0].detail["direct_ns"] == pytest.approx(target["v"])
    assert 1.0 < bad[0].value / bad[0].limit < 1.02
    binding = ACC["unseen_abs_ns"] if term == "abs" else ACC["unseen_rel"] * target["v"]
    assert core.unseen_bound(target["v"]) == pytest.approx(binding)


def test_unseen_takes_the_slowest_state_not_the_fastest(monkeypatch):
    """A fast state far off the model does not fail the point: the group stands for the slowest."""
    arc = next(a for a in CELL.arcs if a.related_pin == "B1")

    def plant(a, o_edge, px, py, state):
        if a is arc and state == STATES["A01"]:
            d = interp2(*_idx(a, unseen.EDGES[o_edge][0]), px, py)
            t = interp2(*_idx(a, unseen.EDGES[o_edge][1]), px, py)
            return (0.5 * d, 3.0 * t)
        return None
    _stub_unseen(monkeypatch, plant)
    assert all(c.passed for c in unseen.check_cell(SETUP, CELL, STATES))


def _solve(model: float, side: int) -> float:
    """The direct value D with model - D = side x 1.01 x bound(D)."""
    d = model
    for _ in range(60):
        d = model - side * 1.01 * core.unseen_bound(d)
    return d


# ---- §10.2 and §10.3 over vectors -----------------------------------------------------------

def _ccs_cell():
    cell = SYN.make_cell("3x3")
    cell.arcs = [a for a in cell.arcs if a.related_pin == "B1"]
    notes = SYN.make_cell("3x3")
    notes.arcs = [a for a in notes.arcs if a.related_pin == "B1"]
    for a in notes.arcs:
        a.states = ["A01", "A10"]          # A10 is the slowest here (the stub below)
    return cell, notes


def _stub_ccs(monkeypatch, cell, plant):
    """run_many answers each vector's point in the slowest state (A10) with the vector's own
    charge, delay and slew (the playback of the vector as written), or what plant(k, value)
    returns for item k; in the other state with a faster delay and another charge and slew."""
    th = playback.ccs.thresholds("tt")
    vdd = SETUP.vpwr

    def fake(setup, groups, name):
        out = {}
        for key, points in groups.items():
            arc = cell.arcs[0]
            edge = "rise" if key.endswith("rise") else "fall"
            vecs = {(v.index_1, v.index_2): v for v in arc.ccs[f"output_current_{edge}"]}
            rs = []
            for p in points:
                v = vecs[(p.slew, p.load)]
                q = playback.vector_charge(v.times, v.currents)
                played = playback.vector_playback(v, vdd, edge, th)
                r = {"charge": q, "delay": played["delay"], "slew": played["slew"]}
                if p.state == STATES["A10"]:
                    for what in r:
                        moved = plant((edge, v.index_1, v.index_2, what), r[what])
                        if moved is not None:
                            r[what] = moved
                else:
                    r = {"charge": 1.1 * q, "delay": 0.8 * r["delay"], "slew": 1.3 * r["slew"]}
                rs.append(Result(delay=r["delay"], transition=r["slew"], charges=[r["charge"]]))
            out[key] = rs
        return out
    monkeypatch.setattr(playback, "run_many", fake)


def test_ccs_all_inside_passes(monkeypatch):
    cell, notes = _ccs_cell()
    _stub_ccs(monkeypatch, cell, lambda k, v: None)
    cs = playback.ccs_charge(SETUP, cell, notes, STATES)
    assert {c.gate for c in cs} == {"10.2", "10.3"} and all(c.passed for c in cs)
    assert sum(c.gate == "10.3" for c in cs) == 2 * sum(c.gate == "10.2" for c in cs)


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("what", ["charge", "delay", "slew"])
def test_ccs_one_vector_fails_alone(monkeypatch, side, what, term):
    """One vector's charge (§10.2, 2%), delay or slew (§10.3, §9.2's bound) moved just past its
    limit on one side in the direct run: that vector's check alone fails. Term rel: the last fall
    vector (delay 0.92 ns: 5% is the larger term of §9.2's bound); abs: the first (delay 29 ps,
    slew 20 ps: 2 ps is the larger)."""
    cell, notes = _ccs_cell()
    v = cell.arcs[0].ccs["output_current_fall"][0 if term == "abs" else -1]
    key = ("fall", v.index_1, v.index_2, what)
    lim = spec.limits()["playback"]["ccs_charge_rel"]

    def plant(k, value):
        if k != key:
            return None
        if what == "charge":
            return value / (1 + side * 1.01 * lim)
        return _solve(value, side)
    _stub_ccs(monkeypatch, cell, plant)
    cs = playback.ccs_charge(SETUP, cell, notes, STATES)
    bad = [c for c in cs if not c.passed]
    assert len(bad) == 1, [c.item for c in bad]
    assert bad[0].gate == ("10.2" if what == "charge" else "10.3")
    assert bad[0].detail["table"] == "output_current_fall"
    assert (bad[0].detail["slew"], bad[0].detail["load"]) == (v.index_1, v.index_2)
    if what != "charge":
        assert bad[0].detail["quantity"] == what
        direct = bad[0].detail["direct_ns"]
        binding = ACC["unseen_abs_ns"] if term == "abs" else ACC["unseen_rel"] * direct
        assert core.unseen_bound(direct) == pytest.approx(binding)
    assert 1.0 < bad[0].value / bad[0].limit < 1.03


@pytest.mark.parametrize("term, direct", _terms())
@pytest.mark.parametrize("side", [1, -1])
def test_playback_bound_terms_each_side(term, direct, side):
    """§10.3's value check, for each term and side, just past and just inside."""
    c = playback.playback_check("x", _moved(direct, side), direct)
    assert not c.passed
    inside = direct + side * 0.99 * core.unseen_bound(direct)
    assert playback.playback_check("x", inside, direct).passed
    assert core.unseen_bound(direct) == (ACC["unseen_abs_ns"] if term == "abs" else ACC["unseen_rel"] * direct)


# ---- §9.3 over paths x views x edges ---------------------------------------------------------

def _stub_paths(monkeypatch, plant):
    """pair_paths.check with OpenSTA's and ngspice's answers planted: ngspice 0.5 ns on every path,
    view and edge; OpenSTA 0.52 ns (4% off), or what plant(path, view, edge) returns."""
    from obtrace.paths import pair_paths as sp
    monkeypatch.setattr(sp, "write_inputs", lambda corner, view, path: {"verilog": "v", "spef": "s", "sdc": "c"})
    monkeypatch.setattr(sp, "library_copy", lambda liberty, corner, view, path, what: Path(what))

    def sta(corner, view, path, liberty, inputs, sub="", calculator=None):
        out = {}
        for edge in ("rise", "fall"):
            got = plant(path["name"], view, edge)
            out[edge] = {"total_ns": 0.52 if got is None or sub else got, "stages": []}
        return out
    monkeypatch.setattr(sp, "sta_time", sta)
    monkeypatch.setattr(sp, "spice_time", lambda corner, view, path, netlist: {
        e: {"total_ns": 0.5} for e in ("rise", "fall")})
    monkeypatch.setattr(sp, "stage_models", lambda stages, scaled: [])
    return sp


@pytest.mark.parametrize("side", [1, -1])
def test_path_gate_one_edge_of_one_path_in_one_view_fails_alone(monkeypatch, side):
    """One edge of one path in one view, OpenSTA just past 10% of ngspice on one side: that check
    alone fails, over two paths, four views and both edges."""
    lim = ACC["path_rel"]
    sp = _stub_paths(monkeypatch, lambda name, view, edge: (0.5 * (1 + side * 1.01 * lim)
                                                            if (name, view, edge) == ("a2_pair_b1", "cc", "fall") else None))
    bad = []
    for view in ("plain", "c", "cc", "rcc"):
        for path in sp.paths():
            checks, _ = sp.check("tt", view, path, Path("lib"), Path("net"))
            assert [c.item.rsplit(" ", 1)[-1] for c in checks] == ["rise", "fall"]
            bad += [c for c in checks if not c.passed]
    assert [c.item for c in bad] == ["path a2_pair_b1, view cc, in fall"]
    assert 1.0 < bad[0].value / lim < 1.02 and bad[0].detail["spice_ns"] == 0.5
    assert bad[0].detail["signed_rel"] == pytest.approx(side * 1.01 * lim)


def test_a_group_with_when_is_compared_in_its_own_state_only():
    """§9.2's direct points of a group with when run in that group's state, and a group without
    when in every state it stands for (the slowest taken)."""
    cell = SYN.make_cell("none")
    base = next(a for a in cell.arcs if a.related_pin == "B1")
    base.states = ["A10", "A01", "A00"]
    import copy
    g = copy.deepcopy(base)
    g.when, g.states = "!A1&A2", ["A01"]
    cell.arcs = [base, g]
    plans = unseen.plan(cell, STATES)
    for name, rows in plans.items():
        states = {tuple(sorted(r[5].items())) for r in rows}
        if "nA1_A2" in name:
            assert states == {(("A1", 0), ("A2", 1))}
        else:
            assert len(states) == 3


# ---- §9.2 under ccs_ceff: points x states x groups --------------------------------------------

_K = 1.0      # the scale of both answers below (0.15 for a test of the 2 ps term)


def _f_delay(x, y):
    return _K * (0.05 + 0.3 * x + 2.0 * y)


def _f_slew(x, y):
    return _K * (0.03 + 0.5 * x + 3.0 * y)


def _stub_ccs_ceff(monkeypatch, tmp_path, plant_direct=None, plant_scaled=None):
    """OpenSTA's answers (obtrace.sta.arcs.time_points) and the direct runs planted: the library
    times every point at (f_delay, f_slew) of its slew and total load, the NLDM-scaled copy the
    same (timed from the vectors), the copy without vectors 10% off; ngspice's slowest state
    (A10 for B1, the only state for A1 and A2) the same as the library, B1's other state faster. plant_direct / plant_scaled(arc, edge,
    slew, load) may return other (delay, slew) pairs."""
    from obtrace.gates import ccs_ceff
    monkeypatch.setenv("OBTRACE_BUILD", str(tmp_path))

    def time_points(lib, cell, points, wd, name):
        out = []
        for p in points:
            y = p.c_near_pf + p.c_far_pf
            got = (_f_delay(p.slew_ns, y), _f_slew(p.slew_ns, y))
            if name == "nldm_only":
                got = (1.1 * got[0], 1.1 * got[1])
            elif name == "nldm_scaled" and plant_scaled:
                o_edge = "fall" if p.input_edge == "rise" else "rise"      # a21oi_1: negative unate
                got = plant_scaled(p.related_pin, o_edge, p.slew_ns, y) or got
            out.append(got)
        return out
    monkeypatch.setattr(ccs_ceff.sta_arcs, "time_points", time_points)

    def fake(setup, groups, name):
        out = {}
        for key, points in groups.items():
            rs = []
            for p in points:
                y = p.pi[0] + p.pi[2]
                got = (_f_delay(p.slew, y), _f_slew(p.slew, y))
                if p.state == STATES["A01"]:          # B1's faster state
                    got = (0.7 * got[0], 1.4 * got[1])
                elif plant_direct:
                    got = plant_direct(p.related_pin, p.out_edge, p.slew, y) or got
                rs.append(Result(delay=got[0], transition=got[1], charges=[]))
            out[key] = rs
        return out
    monkeypatch.setattr(ccs_ceff, "run_many", fake)
    return ccs_ceff


def test_ccs_ceff_all_inside_passes(monkeypatch, tmp_path):
    gate = _stub_ccs_ceff(monkeypatch, tmp_path)
    cs = gate.check_cell(SETUP, _cell_with_states("3x3"), STATES)
    assert cs and all(c.passed and c.detail["timed_from"] == "output_current" for c in cs)


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("what", ["delay", "slew"])
def test_ccs_ceff_one_point_of_one_group_fails_alone(monkeypatch, tmp_path, side, what, term):
    """ngspice's slowest state at one point of B1's group, falling output, moved so that OpenSTA's
    answer is just past the bound on one side: that check alone fails. Term rel: answers of 50 ps
    and more (5% is the larger term); abs: every answer scaled by 0.15 and the point of the
    smallest load and slew (under 40 ps: 2 ps is the larger)."""
    monkeypatch.setitem(globals(), "_K", 0.15 if term == "abs" else 1.0)
    cell = _cell_with_states("3x3")
    rows = __import__("obtrace.gates.ccs_ceff", fromlist=["plan"]).plan(cell, STATES)
    mine = [r for r in rows if r["arc"].related_pin == "B1" and r["o_edge"] == "fall"]
    target = min(mine, key=lambda r: (r["y"], r["x"])) if term == "abs" else mine[0]
    x, y = target["x"], target["pi"][0] + target["pi"][2]

    def plant(pin, edge, px, py):
        if (pin, edge) == ("B1", "fall") and (px, py) == (x, y):
            d, s = _f_delay(px, py), _f_slew(px, py)
            return (_solve(d, side), s) if what == "delay" else (d, _solve(s, side))
        return None
    gate = _stub_ccs_ceff(monkeypatch, tmp_path, plant_direct=plant)
    cs = gate.check_cell(SETUP, cell, STATES)
    bad = [c for c in cs if not c.passed]
    assert len(bad) == 1 and bad[0].detail["arc"].startswith("B1->") and bad[0].detail["what"] == what
    assert (bad[0].detail["slew_ns"], bad[0].detail["o_edge"]) == (x, "fall")
    assert 1.0 < bad[0].value / bad[0].limit < 1.02
    direct = bad[0].detail["direct_ns"]
    binding = ACC["unseen_abs_ns"] if term == "abs" else ACC["unseen_rel"] * direct
    assert core.unseen_bound(direct) == pytest.approx(binding)


def test_ccs_ceff_a_point_timed_from_nldm_fails_alone(monkeypatch, tmp_path):
    """One point whose answer moved with the NLDM tables fails (both its checks), however small
    its error; the rest pass."""
    cell = _cell_with_states("3x3")
    rows = __import__("obtrace.gates.ccs_ceff", fromlist=["plan"]).plan(cell, STATES)
    target = next(r for r in rows if r["arc"].related_pin == "A1" and r["o_edge"] == "rise")
    x, y = target["x"], target["pi"][0] + target["pi"][2]
    gate = _stub_ccs_ceff(monkeypatch, tmp_path, plant_scaled=lambda pin, edge, px, py: (
        (1.25 * _f_delay(px, py), _f_slew(px, py)) if (pin, edge, px, py) == ("A1", "rise", x, y) else None))
    cs = gate.check_cell(SETUP, cell, STATES)
    bad = [c for c in cs if not c.passed]
    assert len(bad) == 2 and all(c.detail["timed_from"] == "NLDM" for c in bad)
    assert {c.detail["what"] for c in bad} == {"delay", "slew"} and all(c.detail["slew_ns"] == x for c in bad)


# ---- §10.1 over pins x edges x slews x drives --------------------------------------------------

def _receiver_cell():
    cell = SYN.make_cell("none")
    for a in cell.arcs:
        a.states = ["A10", "A01"] if a.related_pin == "B1" else ["A00"]
    tags = {"A1": "A00", "A2": "A00", "B1": "A10"}
    for p in ("A1", "A2", "B1"):
        for edge in ("rise", "fall"):
            cell.notes.setdefault("receiver", {})[f"{p} {edge}"] = [{"c1": [tags[p], 2]}] * 7
    return cell


def _stub_receiver(monkeypatch, cell, plant, most=None):
    """The receiver decks' direct runs answered with the model's own playback of each copy at the
    copy where the pin takes the most charge (so every item passes), or what plant(pin, edge, slew
    index, drive, quantity, value) returns there. most(pin) gives that copy's (state tag, load
    index), by default the pin's last state and the middle load (index 3 of 7); every other copy takes 10% less
    charge and is 15% faster, so a check that takes another copy fails."""
    most = most or (lambda pin: (list(playback.pin_conditions(cell, cell, pin, STATES)[0])[-1], 3))

    def fake(decks, root, view, rows):
        out, model = {}, {}
        for r in rows:
            key = (r["pin"], r["edge"], r["k"], r["drive"])
            if key not in model:            # the model's playback: one a pin edge, slew and drive
                pin = cell.pins[r["pin"]]
                t1 = pin.receiver[f"receiver_capacitance1_{r['edge']}"]
                t2 = pin.receiver[f"receiver_capacitance2_{r['edge']}"]
                model[key] = playback.model_timing("tt", SETUP.vpwr, 2 * 0.05e-9, r, t1, t2, "stub")
            d, s, c1, c2 = model[key]
            if (r["tag"], r["load_index"]) != most(r["pin"]):
                out[r["n"]] = {"delay": 0.85 * d, "slew": 0.85 * s, "c1_drive": 0.9 * c1, "c2_drive": 0.9 * c2}
                continue
            got = {"delay": d, "slew": s}
            for q in got:
                moved = plant(r["pin"], r["edge"], r["k"], r["drive"], q, got[q])
                if moved is not None:
                    got[q] = moved
            out[r["n"]] = {**got, "c1_drive": c1, "c2_drive": c2}
        return out
    monkeypatch.setattr(playback, "run_receiver_decks", fake)


def test_receiver_all_inside_passes(monkeypatch):
    cell = _receiver_cell()
    _stub_receiver(monkeypatch, cell, lambda *a: None)
    cs = playback.receiver(SETUP, cell, cell, STATES)
    assert len(cs) == 3 * 2 * 3 * 2 * 2 and all(c.passed for c in cs)     # pins x edges x slews x drives x quantities


@pytest.mark.parametrize("term", ["rel", "abs"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("quantity", ["delay", "slew"])
def test_receiver_one_pin_edge_slew_drive_fails_alone(monkeypatch, side, quantity, term):
    """One copy (pin B1, falling), its pin delay or slew in the direct run moved so that the model
    is just past §9.2's bound on one side: that check alone. Term abs: the first slew through the
    fixed drive (pin delay and slew under 40 ps: 2 ps is the larger term); rel: the last slew
    through the drive whose time constant is near the slew (5% is the larger)."""
    cell = _receiver_cell()
    ts = 1e-9
    at = (0, "fixed") if term == "abs" else (4, "tau")

    def plant(pin, edge, k, drive, q, value):
        if (pin, edge, k, drive, q) == ("B1", "fall", *at, quantity):
            return _solve(value / ts, side) * ts
        return None
    _stub_receiver(monkeypatch, cell, plant)
    cs = playback.receiver(SETUP, cell, cell, STATES)
    bad = [c for c in cs if not c.passed]
    assert len(bad) == 1, [c.item for c in bad]
    d = bad[0].detail
    assert (d["pin"], d["edge"], d["slew_index"], d["drive"], d["what"]) == ("B1", "fall", *at, quantity)
    assert 1.0 < bad[0].value / bad[0].limit < 1.02
    direct = d["direct_ns"]
    binding = ACC["unseen_abs_ns"] if term == "abs" else ACC["unseen_rel"] * direct
    assert core.unseen_bound(direct) == pytest.approx(binding)


@pytest.mark.parametrize("where", ["first", "last"])
def test_receiver_takes_the_copy_of_most_charge_from_its_own_runs(monkeypatch, where):
    """The direct runs try every sensitising state and load; the check takes the copy where the pin
    took the most charge, found in those runs (not the characterisation's record, which names
    another state and load here), wherever it lies: the first state and load, or the last."""
    cell = _receiver_cell()

    def most(pin):
        states, loads = playback.pin_conditions(cell, cell, pin, STATES)
        n = max(len(g) for g in loads.values())
        return (list(states)[0], 0) if where == "first" else (list(states)[-1], n - 1)    # loads tried: 0, 3, 6
    _stub_receiver(monkeypatch, cell, lambda *a: None, most=most)
    cs = playback.receiver(SETUP, cell, cell, STATES)
    assert cs and all(c.passed for c in cs), [c.item for c in cs if not c.passed]
    for c in cs:
        assert (c.detail["state"], c.detail["load_index"]) == most(c.detail["pin"])
        assert c.detail["characterised_at"] is not None


def test_receiver_tries_every_state_and_load():
    """B1 of the synthetic cell stands for two states; A1 and A2 for one; the load grid is the
    pin's arcs' own."""
    cell = _receiver_cell()
    states, loads = playback.pin_conditions(cell, cell, "B1", STATES)
    assert list(states) == ["A10", "A01"]
    assert list(loads) == ["Y"] and len(loads["Y"]) == len(cell.arcs[0].tables["cell_rise"].index_2)
    with pytest.raises(core.GateError, match="pin Z: no arc"):
        playback.pin_conditions(cell, cell, "Z", STATES)


def test_receiver_most_charge_both_orders():
    """most_charge keeps the copy of the larger c1 + c2 whichever comes first."""
    a = {"k": 0, "n": 0, "drive": "fixed"}
    b = {"k": 0, "n": 1, "drive": "fixed"}
    small = {"c1_drive": 1.0, "c2_drive": 1.0, "delay": 1, "slew": 1}
    big = {"c1_drive": 1.5, "c2_drive": 1.0, "delay": 2, "slew": 2}
    assert playback.most_charge([a, b], {0: small, 1: big}, "t") == [(b, big)]
    assert playback.most_charge([a, b], {0: big, 1: small}, "t") == [(a, big)]
    with pytest.raises(core.GateError, match="no direct result for copy 1"):
        playback.most_charge([a, b], {0: big}, "t")


def test_receiver_copies_are_states_times_loads(monkeypatch):
    """Each pin edge, slew and drive has a copy for every state the pin stands for at the loads of
    project.toml [gates] receiver_load_positions (first, middle and last of a 7-load grid)."""
    cell = _receiver_cell()
    seen = []

    def fake(decks, root, view, rows):
        seen.extend(rows)
        raise core.GateError("stop after the plan")
    monkeypatch.setattr(playback, "run_receiver_decks", fake)
    with pytest.raises(core.GateError, match="stop after the plan"):
        playback.receiver(SETUP, cell, cell, STATES)
    got = {}
    for r in seen:
        got.setdefault((r["pin"], r["edge"], r["k"], r["drive"]), set()).add((r["tag"], r["load_index"]))
    assert len(got) == 3 * 2 * 3 * 2
    for (pin, *_), tried in got.items():
        tags = ["A10", "A01"] if pin == "B1" else ["A00"]
        assert tried == {(t, j) for t in tags for j in (0, 3, 6)}


def test_ccs_ceff_a_point_outside_the_vectors_fails_never_dropped(monkeypatch, tmp_path):
    """An emulation spot below the vectors' first load can't be timed from the vectors: it stays
    in the plan as a failed check (both quantities), alone; a spot whose near capacitor would lie
    below the vectors' first load gets that load as its near capacitor and passes."""
    from obtrace.gates import ccs_ceff as gate_mod
    cell = _cell_with_states("3x3")
    arc = next(a for a in cell.arcs if a.related_pin == "A2")
    vecs = arc.ccs["output_current_fall"]
    l0 = min(v.index_2 for v in vecs)
    s_mid = sorted({v.index_1 for v in vecs})[1]
    key = f"{arc.label()} fall"
    cell.notes["ccs"][key] = {"spots": [(s_mid, 0.5 * l0, 0.9), (s_mid, 1.5 * l0, 0.8)]}
    rows = gate_mod.plan(cell, STATES)
    out = [r for r in rows if r["arc"] is arc and r["o_edge"] == "fall" and r["y"] == 0.5 * l0]
    raised = [r for r in rows if r["arc"] is arc and r["o_edge"] == "fall" and r["y"] == 1.5 * l0]
    assert len(out) == 1 and out[0]["outside"]
    assert len(raised) == 1 and not raised[0]["outside"] and raised[0]["pi"][0] == pytest.approx(l0)
    gate = _stub_ccs_ceff(monkeypatch, tmp_path)
    cs = gate.check_cell(SETUP, cell, STATES)
    bad = [c for c in cs if not c.passed]
    assert len(bad) == 2 and {c.detail["what"] for c in bad} == {"delay", "slew"}
    assert all(c.detail["load_pf"] == 0.5 * l0 and c.detail["timed_from"] == "NLDM" for c in bad)
    assert all("outside the vectors'" in c.item for c in bad)
