"""The rcc view's resistance filter (obtrace specification, §4.1): the tech file's resistance lines
by layer, the tech copy, the model file's source/drain resistance and the decision it gives, and
the inventory that splits each resistor by layer. The tests on a21oi_1's own views are in
test_extract.py (they share its extraction).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from obtrace import kit, netlist, spec
from obtrace.extract import resistance
from obtrace.extract.magic import ExtractError
from obtrace.extract.resistance import DeviceSD

CASES = Path(__file__).parent / "cases" / "extract"
TECH = CASES / "resistance.tech"
CELL = "sky130_fd_sc_hd__a21oi_1"


def _values(text: str, variant: str) -> dict[str, list[float]]:
    out: dict[str, list[float]] = {}
    for ln in resistance.tech_lines(text, "case"):
        if ln.applies(variant):
            out.setdefault(ln.kind, []).append(ln.milliohm)
    return out


# --------------------------------------------------------------------------------------------
# the tech file's lines and the copy


def test_tech_lines_named_by_layer_and_variant():
    lines = resistance.tech_lines(TECH.read_text(), "case")
    assert len(lines) == 18                                  # blocktypes None is not a node
    assert _values(TECH.read_text(), "()") == {
        "well": [950000], "diffusion": [120000], "poly": [48200], "li1": [12800], "met1": [125],
        "licon_diffusion": [185000, 585000], "licon_poly": [152000], "mcon": [9300]}
    assert _values(TECH.read_text(), "(hrhc)")["met1"] == [145]
    assert resistance.style_variant("ngspice()") == "()"
    assert resistance.style_variant("ngspice(hrhc)") == "(hrhc)"
    with pytest.raises(ExtractError, match="names no variant"):
        resistance.style_variant("ngspice")


def test_kit_tech_file_every_line_named():
    """Every resistance line of the kit's own tech file is named in tech_layers.toml."""
    lines = resistance.tech_lines(kit.magic_tech().read_text(), "kit")
    kinds = {ln.kind for ln in lines}
    assert {"well", "diffusion", "licon_diffusion", "poly", "licon_poly", "li1", "mcon", "met1"} <= kinds
    for style in {c["rc_style"] for c in spec.limits()["corners"].values()}:
        v = resistance.style_variant(style)
        assert all(any(ln.applies(v) and ln.kind == k for ln in lines) for k in ("diffusion", "li1")), style


def test_unnamed_or_garbled_tech_line_fails():
    text = TECH.read_text()
    with pytest.raises(ExtractError, match=r"case:\d+: resist line of \(allfoo\)/active is not named"):
        resistance.tech_lines(text.replace("(allli)/locali", "(allfoo)/active", 1), "case")
    with pytest.raises(ExtractError, match=r"can't read the value of contact mcon"):
        resistance.tech_lines(text.replace("contact mcon\t\t\t  9300", "contact mcon 93x0", 1), "case")
    with pytest.raises(ExtractError, match="no extract section"):
        resistance.tech_lines(text.replace("\nextract\n", "\nextrakt\n"), "case")
    with pytest.raises(ExtractError, match="no resist or contact line"):
        resistance.tech_lines("extract\n style ngspice\nend\n", "case")


def test_tech_copy_zeroes_a_layer_in_every_variant_and_nothing_else():
    text = TECH.read_text()
    copy = resistance.tech_copy(text, {"diffusion", "well"}, path="case")
    for v in ("()", "(hrhc)"):
        got, was = _values(copy, v), _values(text, v)
        assert got["diffusion"] == [0] and got["well"] == [0]
        assert {k: x for k, x in got.items() if k not in ("diffusion", "well")} == \
               {k: x for k, x in was.items() if k not in ("diffusion", "well")}
    changed = [(a, b) for a, b in zip(text.splitlines(), copy.splitlines()) if a != b]
    assert len(changed) == 4 and len(copy.splitlines()) == len(text.splitlines())
    with pytest.raises(ExtractError, match="no resistance line of layer via9"):
        resistance.tech_copy(text, {"via9"}, path="case")


def test_tech_copy_steps_one_layer_in_one_variant_by_whole_milliohm():
    text = TECH.read_text()
    lines = resistance.tech_lines(text, "case")
    r = resistance.kind_step(lines, "met1", "()")
    assert r == pytest.approx(3 / 125)                       # 2% of 125 is 2.5: 3 milliohm
    up = _values(resistance.tech_copy(text, set(), {"met1": r}, "()", "case"), "()")
    down = _values(resistance.tech_copy(text, set(), {"met1": -r}, "()", "case"), "()")
    assert up["met1"] == [128] and down["met1"] == [122]
    assert _values(resistance.tech_copy(text, set(), {"met1": r}, "()", "case"), "(hrhc)")["met1"] == [145]
    r2 = resistance.kind_step(lines, "licon_diffusion", "()")
    assert r2 == pytest.approx(0.02)
    both = _values(resistance.tech_copy(text, set(), {"licon_diffusion": r2}, "()", "case"), "()")
    assert both["licon_diffusion"] == [188700, 596700]
    odd = text.replace("contact pdc,psc\t\t585000", "contact pdc,psc\t\t585001", 1)
    with pytest.raises(ExtractError, match="licon_diffusion: values 185000, 585001 .* can't all move"):
        resistance.kind_step(resistance.tech_lines(odd, "case"), "licon_diffusion", "()")


# --------------------------------------------------------------------------------------------
# the model file's source/drain resistance and the decision


def _dev(name="X0", rsh=580.0, nrs=0.2, nrd=0.2, rdsmod=0.0, rgeomod=0.0) -> DeviceSD:
    return DeviceSD(name, "sky130_fd_pr__nfet_01v8", 6.5e-7, 1.5e-7, nrs, nrd, rsh, rdsmod, rgeomod)


def test_decision_on_every_device():
    assert resistance.model_holds_sd([_dev(), _dev("X1", rsh=1850, nrs=0.14, nrd=0.14)]) is True
    assert resistance.model_holds_sd([_dev(nrs=0, nrd=0), _dev("X1", rsh=1, nrs=0, nrd=0)]) is False
    # one device without, the rest with: no decision for the cell, in either order
    for devs in ([_dev(), _dev("X1", nrs=0, nrd=0)], [_dev("X1", nrs=0, nrd=0), _dev()]):
        with pytest.raises(ExtractError, match="some devices have source/drain resistance and some do not"):
            resistance.model_holds_sd(devs)
    # a source resistance without a drain resistance
    with pytest.raises(ExtractError, match="some devices"):
        resistance.model_holds_sd([_dev(nrd=0)])
    for bad in (dict(rdsmod=1.0), dict(rgeomod=1.0)):
        with pytest.raises(ExtractError, match="holds for rdsmod 0 and rgeomod 0 only"):
            resistance.model_holds_sd([_dev(), _dev("X1", **bad)])


def test_plan_follows_the_decision():
    held, none = resistance.plan(True), resistance.plan(False)
    for p in (held, none):
        assert p["diffusion"].startswith("not extracted") and p["well"].startswith("not extracted")
        for k in ("poly", "licon_poly", "li1", "mcon", "met1", "via1"):
            assert p[k] == "extracted"
    assert held["licon_diffusion"].startswith("not extracted")
    assert none["licon_diffusion"].startswith("extracted")
    assert resistance.zeroed(True) == {"well", "diffusion", "licon_diffusion"}
    assert resistance.zeroed(False) == {"well", "diffusion"}


def _expected_rs(model_file: Path, subckt: str, w_um: float) -> float:
    """rsh x nrs at width w, evaluated from the subcircuit's own text in the model file (the
    combined file writes nrs = {0.14/w} and rsh = {swx_nrds} = {a*nf/w+b})."""
    text = model_file.read_text()
    body = text[text.index(f".subckt  {subckt} "):]
    body = body[:body.index(".ends")]
    nrs = re.search(r"nrs = \{([\d.]+)/w\}", body)
    nrds = re.search(r"swx_nrds = \{([\d.]+)\*nf/w\+([\d.]+)\}", body)
    assert nrs and nrds, f"{subckt}: the model text is not in the shape this test reads"
    return (float(nrds.group(1)) / w_um + float(nrds.group(2))) * float(nrs.group(1)) / w_um


@pytest.mark.tools
def test_decision_follows_the_model_file(tmp_path):
    """ngspice reads each model file's parameters for a21oi_1's devices: the combined file gives
    them source/drain resistance (licon on diffusion not extracted), the ngspice file none (it is
    extracted); the values agree with the combined file's own expressions."""
    devices = netlist.parse(kit.kit_subckt(CELL), "kit").subckt(CELL).devices
    files = dict(zip(("combined", "ngspice"), kit.model_files()))
    got = {tag: resistance.source_drain(devices, f, "tt", tmp_path / tag) for tag, f in files.items()}
    assert resistance.model_holds_sd(got["combined"]) is True
    assert resistance.model_holds_sd(got["ngspice"]) is False
    assert len(got["combined"]) == 2                         # one nfet and one pfet size in the kit netlist
    cont = files["combined"].parent / "continuous" / "models_fet.spice"
    for d in got["combined"]:
        want = _expected_rs(cont, d.model, d.w * 1e6)
        assert d.rs_ohm == pytest.approx(want, rel=1e-3) and d.rd_ohm == pytest.approx(want, rel=1e-3)
    assert {round(d.rs_ohm) for d in got["combined"]} == {125, 259}
    assert all(d.rs_ohm == 0 and d.rd_ohm == 0 for d in got["ngspice"])


@pytest.mark.tools
def test_source_drain_run_that_fails_is_named(tmp_path):
    devices = netlist.parse(kit.kit_subckt(CELL), "kit").subckt(CELL).devices
    broken = [d.copy(model="sky130_fd_pr__nokit_fet") for d in devices]
    with pytest.raises(ExtractError, match="source/drain resistance of .*ngspice did not finish"):
        resistance.source_drain(broken, kit.model_files()[0], "tt", tmp_path)


# --------------------------------------------------------------------------------------------
# the inventory on composed netlists


def test_node_labels_do_not_depend_on_magic_numbering():
    a, la = resistance._resistors(CASES / "renumbered_a.spice", "sample")
    b, lb = resistance._resistors(CASES / "renumbered_b.spice", "sample")
    ka, kb = resistance._keyed(a, la), resistance._keyed(b, lb)
    assert set(ka) == set(kb) and len(ka) == 6
    for key, r in ka.items():
        assert kb[key].value == pytest.approx(r.value * 1.02), key


def _linear_run(text_of_base: str, shares: dict[str, dict[str, float]], swap: bool = False):
    """A stand-in for the Magic run: writes renumbered_a's layout with each resistor the sum of
    its layers' shares scaled by how far the tech text moved that layer (variant ())."""
    base = {k: v[0] for k, v in _values(text_of_base, "()").items()}

    def run_one(tech_text: str, where: Path) -> Path:
        now = {k: v[0] for k, v in _values(tech_text, "()").items()}
        body = []
        for name, nodes in (("R0", "A A.n0"), ("R1", "A.n0 A.t0"), ("R2", "A.n0 A.t1"),
                            ("R3", "Y Y.t0"), ("R4", "Y Y.t1"), ("R5", "Y.t1 Y")):
            ohm = sum(s * now[k] / base[k] for k, s in shares[name].items())
            body.append(f"{name} {nodes} {ohm:.6g}")
        t0, t1 = ("Y.t1", "Y.t0") if swap else ("Y.t0", "Y.t1")
        if swap:
            body = [ln.replace("Y.t0", "@").replace("Y.t1", "Y.t0").replace("@", "Y.t1") for ln in body]
        where.mkdir(parents=True, exist_ok=True)
        out = where / "sample.spice"
        out.write_text(".subckt sample A Y VSS\n"
                       f"X0 {t0} A.t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       f"X1 {t1} A.t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       + "\n".join(body) + "\n.ends\n")
        return out
    return run_one


SHARES = {"R0": {"poly": 120.0, "licon_poly": 30.0}, "R1": {"poly": 100.0}, "R2": {"poly": 90.0, "li1": 20.0},
          "R3": {"li1": 50.0, "mcon": 30.0}, "R4": {"li1": 2.0}, "R5": {"met1": 1.0}}


def _inventory(tmp_path, shares=SHARES, copy=None):
    copy = copy or resistance.tech_copy(TECH.read_text(), {"diffusion", "well", "licon_diffusion"}, path="case")
    base = _linear_run(copy, shares)(copy, tmp_path / "base")
    return resistance.inventory("sample", base, copy, "()", _linear_run(copy, shares, swap=True),
                                tmp_path / "inv", jobs=2, tech_path="case")


def test_inventory_splits_each_resistor_by_layer(tmp_path):
    inv = _inventory(tmp_path)
    for name, want in SHARES.items():
        got = inv["resistors"][name]["layers"]
        assert set(got) == set(want), name
        for k, v in want.items():
            assert got[k] == pytest.approx(v, rel=2e-3, abs=2e-3), (name, k)
    assert inv["layers"]["poly"] == pytest.approx(310, rel=1e-3)
    assert inv["layers"]["li1"] == pytest.approx(72, rel=1e-3)
    assert "diffusion" not in inv["layers"] and inv["magic_runs"] == 2 * 5    # poly, licon_poly, li1, mcon, met1


def test_inventory_that_does_not_add_up_fails(tmp_path):
    """A resistor with a part that no layer's value moves (a fixed 5 ohm) is not split: named."""
    copy = resistance.tech_copy(TECH.read_text(), {"diffusion", "well", "licon_diffusion"}, path="case")
    base = _linear_run(copy, SHARES)(copy, tmp_path / "base")
    text = base.read_text().replace("R3 Y Y.t0 80\n", "R3 Y Y.t0 85\n")
    assert text != base.read_text()
    base.write_text(text)
    with pytest.raises(ExtractError, match=r"resistor R3 \(Y Y.t0\) is 85 ohm, its layers' shares add up to 80"):
        resistance.inventory("sample", base, copy, "()", _linear_run(copy, SHARES, swap=True),
                             tmp_path / "inv", jobs=2, tech_path="case")


def test_check_view_catches_a_planted_diffusion_resistor(tmp_path):
    """The inventory of a copy that kept diffusion resistance (a planted diffusion resistor of
    28 ohm in R3) fails §4.1's check; the same share on li1 passes; a share just under the
    check's floor passes and just over it fails."""
    copy = resistance.tech_copy(TECH.read_text(), {"well", "licon_diffusion"}, path="case")
    planted = {**SHARES, "R3": {"li1": 50.0, "mcon": 30.0, "diffusion": 28.0}}
    inv = _inventory(tmp_path / "a", planted, copy)
    assert inv["layers"]["diffusion"] == pytest.approx(28, rel=1e-3)
    view = list(netlist.read(tmp_path / "a" / "base" / "sample.spice").subckt("sample").resistors)
    with pytest.raises(ExtractError, match=r"R3 \(Y Y.t0\) holds 28 ohm of diffusion resistance"):
        resistance.check_view("sample", view, inv, holds_sd=True)
    clean = _inventory(tmp_path / "b")
    view_b = list(netlist.read(tmp_path / "b" / "base" / "sample.spice").subckt("sample").resistors)
    resistance.check_view("sample", view_b, clean, holds_sd=True)
    for share, fails in ((0.9 * resistance.FORBIDDEN_OHM, False), (1.1 * resistance.FORBIDDEN_OHM, True)):
        rec = {**clean, "resistors": {k: dict(v) for k, v in clean["resistors"].items()}}
        rec["resistors"]["R4"] = {**rec["resistors"]["R4"], "layers": {"li1": 2.0, "well": share}}
        if fails:
            with pytest.raises(ExtractError, match="R4 .* of well resistance"):
                resistance.check_view("sample", view_b, rec, holds_sd=False)
        else:
            resistance.check_view("sample", view_b, rec, holds_sd=False)
    # licon on diffusion: forbidden where the model holds source/drain resistance, kept where not
    rec = {**clean, "resistors": {k: dict(v) for k, v in clean["resistors"].items()}}
    rec["resistors"]["R1"] = {**rec["resistors"]["R1"], "layers": {"poly": 100.0, "licon_diffusion": 185.0}}
    resistance.check_view("sample", view_b, rec, holds_sd=False)
    with pytest.raises(ExtractError, match="R1 .* 185 ohm of licon_diffusion"):
        resistance.check_view("sample", view_b, rec, holds_sd=True)


def test_check_view_catches_a_resistor_the_inventory_did_not_split(tmp_path):
    clean = _inventory(tmp_path)
    sub = netlist.read(tmp_path / "base" / "sample.spice").subckt("sample")
    extra = list(sub.resistors) + [netlist.Element("R99", ["Y.t0", "Y.x"], value=28.0)]
    with pytest.raises(ExtractError, match="resistor R99 .* is not one that Magic's extraction wrote"):
        resistance.check_view("sample", extra, clean, holds_sd=True)
    moved = [r.copy(value=r.value + 28.0) if r.name == "R3" else r for r in sub.resistors]
    with pytest.raises(ExtractError, match="resistor R3 .* is not one"):
        resistance.check_view("sample", moved, clean, holds_sd=True)
    with pytest.raises(ExtractError, match="resistors R5 of Magic's extraction are not in the view"):
        resistance.check_view("sample", [r for r in sub.resistors if r.name != "R5"], clean, holds_sd=True)
