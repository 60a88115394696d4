"""A path of two cells over the parallel pair (obtrace specification, §8), timed in OpenSTA.

u1 takes port `in` on one input and drives net `a` (line A of the parallel met1 pair) into one
input of u2, whose output drives port `out`; net `b` (line B of the pair) comes from port
`b_quiet` and is held quiet. The cells, their inputs and the state of their other inputs are the
path's own (project.toml [[paths]], read by obtrace.paths.pair_paths); each cell's function comes
from the kit's reference Liberty, and the other inputs are tied to a state that sensitises the
arc (given and checked against that function, or the first such state, side_state).

write_design writes the Verilog and the SDC (limits.toml [sdc]); time_path runs OpenSTA with the
delay calculator of limits.toml [paths] and returns, per edge of `in`, the total delay and every
stage's delay and slew, parsed strictly from OpenSTA's report.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit, spec, tools
from . import logic, runner
from .runner import StaError

TOP = "path"
FROM, TO = "in", "out"
QUIET = "b_quiet"               # the port that holds line B of the pair
U1, U2 = "u1", "u2"             # the instance names of templates/path.v
PAIR_NETS = ("a", "b")          # the nets whose parasitics the SPEF must carry


def sdc_units() -> tuple[str, str]:
    """SDC unit words (time, capacitance) from the reference Liberty's header (§2.3): the
    [sdc] values are in those units, and set_units makes OpenSTA check them against the Liberty
    it reads."""
    head = kit.ref_header("tt")
    t = head.time_unit.strip().lower()
    if not t.startswith("1") or t[1:] not in ("ns", "ps"):
        raise StaError(f"reference time unit {head.time_unit!r} not usable as an SDC unit")
    scale, cap = head.cap_unit
    if scale != 1.0 or cap.lower() not in ("pf", "ff"):
        raise StaError(f"reference capacitance unit {head.cap_unit!r} not usable as an SDC unit")
    return t[1:], cap.lower()[0] + "F"


def write_sdc(path: Path, from_port: str, to_port: str, input_transition: float,
              output_load: float) -> Path:
    """Constraints: a virtual clock of [sdc] clock_period_ns, zero input and output delay,
    input_transition on every input, output_load on to_port. No timing derate is set; [sdc]
    timing_derate must be 1.0 for that to be what the specification asks."""
    sdc = spec.limits()["sdc"]
    if float(sdc["timing_derate"]) != 1.0:
        raise StaError(f"limits.toml [sdc] timing_derate is {sdc['timing_derate']}: the SDC "
                       "template sets no derate (obtrace specification, §8.2)")
    time_unit, cap_unit = sdc_units()
    text = runner.fill(runner.template("constraints.sdc"), {
        "TIME_UNIT": time_unit,
        "CAP_UNIT": cap_unit,
        "CLOCK_PERIOD": runner.number(sdc["clock_period_ns"]),
        "FROM": from_port,
        "TO": to_port,
        "INPUT_TRANSITION": runner.number(input_transition),
        "OUTPUT_LOAD": runner.number(output_load),
    }, "constraints.sdc")
    return tools.write_atomic(path, text)


def _pins(inputs: list[str], switching: str, net: str, ties: dict[str, int]) -> str:
    conns = []
    for pin in inputs:
        value = net if pin == switching else f"1'b{ties[pin]}"
        conns.append(f".{pin}({value})")
    return ", ".join(conns)


def cell_io(cell: str) -> tuple[list[str], str, str]:
    """A cell's inputs (in the reference Liberty's order), its one output pin and that pin's
    function, from the kit's reference Liberty."""
    kit.ref_liberty_path("tt")        # a kit that is missing fails as the kit's own error
    try:
        ref = kit.ref_cell("tt", cell)
    except kit.KitError as err:
        raise StaError(str(err)) from None
    inputs = [p.name for p in ref.pins.values() if p.direction == "input"]
    outputs = [p for p in ref.pins.values() if p.direction == "output"]
    if len(outputs) != 1 or not outputs[0].function:
        raise StaError(f"{cell}: a path needs a cell with one output and a function")
    return inputs, outputs[0].name, outputs[0].function


def side_state(cell: str, pin: str, ties: dict[str, int] | None = None) -> tuple[dict[str, int], str]:
    """The state of the cell's other inputs while pin switches, and the arc's sense
    ('positive_unate' or 'negative_unate'): ties checked against the cell's function, or where
    ties is None the first state that sensitises pin in logic.sensitising_states' order. Raises
    StaError for an input the cell lacks, ties that do not sensitise, or a pin no state
    sensitises."""
    inputs, _, function = cell_io(cell)
    if pin not in inputs:
        raise StaError(f"{cell} has no input {pin} (inputs {', '.join(inputs)})")
    if ties is None:
        states = logic.sensitising_states(function, inputs, pin)
        if not states:
            raise StaError(f"no state of the other inputs of {cell} sensitises {pin} "
                           f"(function {function!r})")
        ties = states[0]
    ties = dict(ties)
    return ties, logic.sensitisation(function, inputs, pin, ties)


def write_design(workdir: Path, u1_cell: str, u1_input: str, u2_cell: str, u2_input: str,
                 u1_ties: dict[str, int] | None = None,
                 u2_ties: dict[str, int] | None = None) -> tuple[Path, Path]:
    """Write workdir/path.v and workdir/path.sdc. u1_input is u1_cell's pin driven by port `in`,
    u2_input u2_cell's pin driven by net `a`; the ties hold every other input (side_state: given
    and checked, or derived from the cell's function). Raises StaError if the ties do not
    sensitise the arcs."""
    workdir = Path(workdir)
    pins = {}
    for inst, cell, pin, ties, net in ((U1, u1_cell, u1_input, u1_ties, FROM),
                                       (U2, u2_cell, u2_input, u2_ties, PAIR_NETS[0])):
        inputs, output, _ = cell_io(cell)
        state, _ = side_state(cell, pin, ties)
        pins[inst] = (_pins(inputs, pin, net, state), output)
    verilog = tools.write_atomic(workdir / f"{TOP}.v", runner.fill(runner.template("path.v"), {
        "TOP": TOP,
        "U1_CELL": u1_cell, "U1_PINS": pins[U1][0], "U1_OUTPUT": pins[U1][1],
        "U2_CELL": u2_cell, "U2_PINS": pins[U2][0], "U2_OUTPUT": pins[U2][1],
    }, "path.v"))
    sdc = spec.limits()["sdc"]
    sdc_path = write_sdc(workdir / f"{TOP}.sdc", FROM, TO, sdc["input_transition_ns"],
                         sdc["output_load_pf"])
    return verilog, sdc_path


def run_timing(liberty: Path, verilog: Path, sdc: Path, workdir: Path, name: str, *,
               top: str, from_port: str, to_port: str, spef: Path | None = None,
               sdf: Path | None = None, sdf_out: Path | None = None, sdf_digits: int = 6,
               nets: tuple[str, ...] = (), calculator: str | None = None) -> dict:
    """One OpenSTA run of templates/time_path.tcl with the delay calculator of limits.toml
    [paths] (or the one named); the parsed sections as a dict."""
    runner.need_file(liberty, "Liberty")
    runner.need_file(verilog, "Verilog")
    runner.need_file(sdc, "SDC")
    if spef is not None:
        runner.need_file(spef, "SPEF")
    if sdf is not None:
        runner.need_file(sdf, "SDF")
    calc = calculator or spec.limits()["paths"]["delay_calculator"]
    words = {
        "LIBERTY": runner.tcl_word(Path(liberty).resolve()),
        "VERILOG": runner.tcl_word(Path(verilog).resolve()),
        "TOP": runner.tcl_word(top),
        "SPEF": runner.tcl_word(Path(spef).resolve()) if spef else "{}",
        "SDC": runner.tcl_word(Path(sdc).resolve()),
        "SDF": runner.tcl_word(Path(sdf).resolve()) if sdf else "{}",
        "SDF_OUT": runner.tcl_word(Path(sdf_out).resolve()) if sdf_out else "{}",
        "SDF_DIGITS": str(int(sdf_digits)),
        "DELAY_CALC": runner.tcl_word(calc),
        "FROM": runner.tcl_word(from_port),
        "TO": runner.tcl_word(to_port),
        "NETS": "[list " + " ".join(runner.tcl_word(n) for n in nets) + "]",
    }
    script = runner.fill(runner.template("time_path.tcl"), words, "time_path.tcl")
    log = runner.run_sta(script, workdir, name)
    annot = "sdf_annotation" if sdf else "annotation"
    required = ["units", annot] + [f"net {n}" for n in nets] + ["path rise", "path fall"]
    parts = runner.sections(log, required)
    result = {"units": runner.parse_units(parts["units"]),
              "log": str(Path(workdir) / f"{name}.log")}
    if sdf:
        result["sdf_annotation"] = runner.parse_annotated_delay(parts[annot])
    else:
        result["annotation"] = runner.parse_annotation(parts[annot])
    result["nets"] = {n: runner.parse_net(parts[f"net {n}"], n) for n in nets}
    for edge in ("rise", "fall"):
        result[edge] = runner.parse_path(parts[f"path {edge}"], from_port, to_port, edge)
    if spef is not None:
        unannotated = set(result["annotation"]["unannotated"]) | \
            set(result["annotation"]["partially unannotated"])
        for n in nets:
            missing = [d for d in result["nets"][n]["drivers"] if d in unannotated]
            if missing:
                raise StaError(f"SPEF {spef} does not annotate net {n} (driver {missing[0]})")
    return result


def time_path(liberty: Path, verilog: Path, spef: Path, sdc: Path, workdir: Path,
              calculator: str | None = None) -> dict:
    """Time the path from `in` to `out` with the SPEF's parasitics on nets a and b.

    Returns {'rise': r, 'fall': r, ...} keyed by the edge at `in`, each r holding 'total_ns',
    'stages' (from, to, kind 'cell' or 'net', edge, delay_ns, slew_ns at 'to') and 'points'
    (pin, cell, edge, cap_pf, slew_ns, incr_ns, arrival_ns); plus 'nets' (report_net of a and b),
    'annotation', 'units' and 'log'. Any warning, error or unparsed line raises StaError."""
    return run_timing(liberty, verilog, sdc, workdir, "time_path", top=TOP, from_port=FROM,
                      to_port=TO, spef=spef, nets=PAIR_NETS, calculator=calculator)


_SDC_LINES = [
    ("clock", re.compile(r"create_clock -name (\S+) -period (\S+)")),
    ("input_delay", re.compile(r"set_input_delay (\S+) -clock \[get_clocks \{(\S+)\}\] -add_delay "
                               r"\[get_ports \{(\S+)\}\]")),
    ("output_delay", re.compile(r"set_output_delay (\S+) -clock \[get_clocks \{(\S+)\}\] "
                                r"-add_delay \[get_ports \{(\S+)\}\]")),
    ("load", re.compile(r"set_load -pin_load (\S+) \[get_ports \{(\S+)\}\]")),
    ("input_transition", re.compile(r"set_input_transition (\S+) \[get_ports \{(\S+)\}\]")),
    ("current_design", re.compile(r"current_design (\S+)")),
]


def sdc_as_read(liberty: Path, verilog: Path, sdc: Path, workdir: Path, *, top: str = TOP) -> dict:
    """The constraints OpenSTA holds after reading sdc, as its write_sdc gives them back:
    {'clocks': {name: period}, 'input_delay': {port: value}, 'output_delay': {port: value},
    'load': {port: pF}, 'input_transition': {port: ns}, 'other': [any other command line]}.
    A timing derate, had one been set, would stand in 'other'."""
    runner.need_file(liberty, "Liberty")
    runner.need_file(verilog, "Verilog")
    runner.need_file(sdc, "SDC")
    out = Path(workdir) / f"{top}.readback.sdc"
    script = runner.fill(runner.template("sdc_readback.tcl"), {
        "LIBERTY": runner.tcl_word(Path(liberty).resolve()),
        "VERILOG": runner.tcl_word(Path(verilog).resolve()),
        "TOP": runner.tcl_word(top),
        "SDC": runner.tcl_word(Path(sdc).resolve()),
        "SDC_OUT": runner.tcl_word(out.resolve()),
    }, "sdc_readback.tcl")
    if out.exists():
        out.unlink()
    runner.sections(runner.run_sta(script, workdir, "sdc_readback"), [])
    if not out.is_file():
        raise StaError(f"OpenSTA wrote no SDC ({out})")
    got: dict = {"clocks": {}, "input_delay": {}, "output_delay": {}, "load": {},
                 "input_transition": {}, "other": []}
    for line in out.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        for kind, pat in _SDC_LINES:
            m = pat.fullmatch(s)
            if m:
                break
        else:
            got["other"].append(s)
            continue
        if kind == "clock":
            got["clocks"][m.group(1)] = float(m.group(2))
        elif kind in ("input_delay", "output_delay"):
            got[kind][m.group(3)] = float(m.group(1))
        elif kind in ("load", "input_transition"):
            got[kind][m.group(2)] = float(m.group(1))
        elif m.group(1) != top:
            raise StaError(f"SDC read back for design {m.group(1)}, expected {top}")
    return got


_F32_REL = 2.0 ** -22        # two steps of a 32-bit float's mantissa


def _same(a: dict, b: dict) -> bool:
    """Equal keys, and values equal to within OpenSTA's storage: it holds constraints as 32-bit
    floats in SI units (0.08 ns reads back as 0.080000006)."""
    return a.keys() == b.keys() and all(
        abs(a[k] - b[k]) <= _F32_REL * max(abs(a[k]), abs(b[k])) for k in a)


def sdc_mismatches(got: dict, inputs: tuple[str, ...] = (FROM, QUIET), from_port: str = FROM,
                   to_port: str = TO) -> list[str]:
    """Compare constraints as OpenSTA holds them (sdc_as_read) with limits.toml [sdc]: one
    clock of clock_period_ns, zero input and output delay, input_transition_ns on every input,
    output_load_pf on to_port, and nothing else (no derate: timing_derate 1.0). Returns the
    differences; empty when they agree to OpenSTA's 32-bit storage."""
    sdc = spec.limits()["sdc"]
    bad = []
    if float(sdc["timing_derate"]) != 1.0:
        bad.append(f"limits.toml [sdc] timing_derate {sdc['timing_derate']} is not 1.0")
    if len(got["clocks"]) != 1 or not _same({"p": list(got["clocks"].values())[0]},
                                            {"p": float(sdc["clock_period_ns"])}):
        bad.append(f"clocks {got['clocks']} != one of period {sdc['clock_period_ns']}")
    if not _same(got["input_delay"], {from_port: 0.0}):
        bad.append(f"input delays {got['input_delay']}")
    if not _same(got["output_delay"], {to_port: 0.0}):
        bad.append(f"output delays {got['output_delay']}")
    want = {p: float(sdc["input_transition_ns"]) for p in inputs}
    if not _same(got["input_transition"], want):
        bad.append(f"input transitions {got['input_transition']} != {want}")
    if not _same(got["load"], {to_port: float(sdc["output_load_pf"])}):
        bad.append(f"loads {got['load']} != {{{to_port!r}: {sdc['output_load_pf']}}}")
    bad += [f"unexpected constraint: {line}" for line in got["other"]]
    return bad
