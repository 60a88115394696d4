"""A synthetic cell shaped like sky130_fd_sc_hd__a21oi_1, for the Liberty tests.

Every number here is made up by the formulas below (smooth functions of slew and load, different
per arc and edge); none is copied from the kit's Liberty. Values are rounded to the writer's 6
significant digits so that a write/read round trip compares exactly. Units as obtrace.model: ns,
pF, mA, V. CCS currents follow obtrace.model's sign: positive into the output pin from outside
(so a rising output draws negative current in the model).

make_cell(ccs="3x3") puts CCS vectors on a 3x3 subset of the 7x7 grid (slews and loads 0, 3, 6);
make_cell(ccs="7x7") on all 49 points (the size measurement of the Liberty tests).
"""
from __future__ import annotations

import math

from obtrace.model import Arc, CcsVector, Cell, Pin, Table

NAME = "sky130_fd_sc_hd__a21oi_1"
VDD = 1.8
FUNCTION = "(!A1&!B1) | (!A2&!B1)"
INPUTS = ("A1", "A2", "B1")


def r6(x: float) -> float:
    return float(f"{x:.6g}")


SLEWS = [r6(0.01 * 150.0 ** (k / 6)) for k in range(7)]       # 0.01 .. 1.5 ns
LOADS = [r6(0.0005 * 150.0 ** (k / 6)) for k in range(7)]     # 0.0005 .. 0.075 pF

# per related pin: intrinsic delay (ns), drive resistance rise/fall (kohm), slew factor
ARC = {"A1": (0.031, 14.1, 5.3, 0.21), "A2": (0.036, 14.4, 5.6, 0.19), "B1": (0.024, 12.7, 4.1, 0.26)}


def _delay(pin: str, edge: str, s: float, c: float) -> float:
    t0, rr, rf, ks = ARC[pin]
    r = rr if edge == "rise" else rf
    return t0 + ks * s + r * c + 1.7 * s * c + 0.004 * math.sqrt(s) * (1.3 if edge == "rise" else 0.9)


def _trans(pin: str, edge: str, s: float, c: float) -> float:
    t0, rr, rf, ks = ARC[pin]
    r = rr if edge == "rise" else rf
    return 0.012 + 0.31 * ks * s + 2.2 * r * c + 0.9 * s * c + 0.001 * (len(pin) + (edge == "rise"))


def _grid(f) -> list[list[float]]:
    return [[r6(f(s, c)) for c in LOADS] for s in SLEWS]


def _vector(pin: str, edge: str, s: float, c: float, points: int) -> CcsVector:
    """Current of a u*exp(-u) pulse whose charge is c*VDD, timed to the NLDM delay and slew."""
    ref = 0.05 + s / 1.2                         # input 50% crossing of a 20-80 % ramp from 0.05
    tau = _trans(pin, edge, s, c) / 2.17         # 20-80 % of 1-(1+u)e^-u spans 2.17 tau
    t0 = ref + _delay(pin, edge, s, c) - 1.678 * tau      # 50 % at u = 1.678
    q = c * VDD                                  # pC = mA * ns
    us = [8.0 * (k / (points - 1)) ** 1.5 for k in range(points)]
    sign = 1.0 if edge == "rise" else -1.0       # positive out of the pin into the load
    return CcsVector(index_1=s, index_2=c, reference_time=r6(ref),
                     times=[r6(t0 + u * tau) for u in us],
                     currents=[r6(sign * q / tau * u * math.exp(-u)) for u in us])


def make_cell(ccs: str = "3x3", points: int = 20, view: str = "c", corner: str = "tt") -> Cell:
    pick = {"3x3": (0, 3, 6), "7x7": tuple(range(7)), "none": ()}[ccs]
    pins = {}
    for k, p in enumerate(INPUTS):
        base = 0.00221 + 0.00007 * k
        rec = {}
        for j, name in enumerate(("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                                  "receiver_capacitance2_rise", "receiver_capacitance2_fall")):
            rec[name] = Table(list(SLEWS), [], [[r6(base * (1 + 0.03 * j) + 0.00004 * (j + 1) * math.log(s / 0.01)
                                                    + 0.00001 * k) for s in SLEWS]])
        pins[p] = Pin(p, "input", capacitance=r6(base + 0.00004), rise_capacitance=r6(base + 0.0001),
                      fall_capacitance=r6(base - 0.00002), receiver=rec)
    pins["Y"] = Pin("Y", "output", function=FUNCTION, max_capacitance=LOADS[-1],
                    max_transition=SLEWS[-1])
    arcs = []
    for p in INPUTS:
        arc = Arc(pin="Y", related_pin=p, timing_type="combinational", timing_sense="negative_unate",
                  when=None)
        arc.tables["cell_rise"] = Table(list(SLEWS), list(LOADS), _grid(lambda s, c: _delay(p, "rise", s, c)))
        arc.tables["cell_fall"] = Table(list(SLEWS), list(LOADS), _grid(lambda s, c: _delay(p, "fall", s, c)))
        arc.tables["rise_transition"] = Table(list(SLEWS), list(LOADS), _grid(lambda s, c: _trans(p, "rise", s, c)))
        arc.tables["fall_transition"] = Table(list(SLEWS), list(LOADS), _grid(lambda s, c: _trans(p, "fall", s, c)))
        for edge in ("rise", "fall"):
            vecs = [_vector(p, edge, SLEWS[i], LOADS[j], points) for i in pick for j in pick]
            if vecs:
                arc.ccs[f"output_current_{edge}"] = vecs
        arcs.append(arc)
    pg = {"VGND": {"pg_type": "primary_ground", "related_bias_pin": "VNB", "voltage_name": "VGND"},
          "VNB": {"pg_type": "pwell", "physical_connection": "device_layer", "voltage_name": "VNB"},
          "VPB": {"pg_type": "nwell", "physical_connection": "device_layer", "voltage_name": "VPB"},
          "VPWR": {"pg_type": "primary_power", "related_bias_pin": "VPB", "voltage_name": "VPWR"}}
    cell = Cell(name=NAME, view=view, corner=corner, area=5.0048, pins=pins, arcs=arcs, pg_pins=pg,
                comments=["synthetic test case (tests/cases/liberty/a21oi_synth.py): no extraction run",
                          "filter: cthresh 0 rthresh 0 (made up for the test)",
                          "models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice section tt (not run)"])
    return cell


def with_spots(cell: Cell) -> Cell:
    """cell with the record the characterisation keeps of each vector grid, its emulation's worst
    spots (none here: the vectors sit on the table's own grid points); a record, not Liberty."""
    cell.notes["ccs"] = {f"{a.label()} {n.rsplit('_', 1)[1]}": {"spots": []} for a in cell.arcs for n in a.ccs}
    return cell
