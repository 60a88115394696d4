# obtrace

obtrace builds timing models of sky130 standard cells from their extracted layout and proves them
on whole paths. For a cell it extracts parasitic views with Magic (c, cc, rcc; the kit's own
netlist is the plain view), checks each with netgen LVS, characterises every arc with ngspice,
writes Liberty (NLDM and CCS), extracts the project's own wire layouts to SPEF, and times a path in
OpenSTA against an ngspice run of the same cells and RC. The contract is the obtrace specification
(edition 2), kept beside this repository in `../shared/spec` (or where `$OBTRACE_SPEC_DIR` points);
its values are read from `limits.toml` there and never restated in code.

This edition builds a library of one cell (sky130_fd_sc_hd__a21oi_1), one wire (the parallel met1
pair), one path, corner tt, through every step and every gate. Everything else of the
specification stands on the unmet list (`make unmet`).

## Commands

Run the main job on its default inputs (the library of project.toml [library]; writes `build/` and `reports/library.md`):

<!-- main-command -->
    make

Run the tests (they run the main job's gates too, reusing finished ngspice decks):

<!-- test-command -->
    make test

Print the unmet list (§12): `make unmet`. Measure speed: `make bench` runs the main job from nothing twice,
with the fixed-step scheme of d271ea7 and with today's, and reports both side by side (in the report's Run
section once `make report` runs after it). The make targets call `python -m obtrace
{library,report,samples,unmet,bench} [--corner C]`; a corner or cell the kit does not hold, a missing
specification folder or kit, or a run that fails ends it with one line naming the problem and
exit status 1.

Needs on PATH: magic, netgen, ngspice, sta (OpenSTA), yosys; `$PDK_ROOT/sky130A`; Python 3.11
with venv. `make` creates `.venv` with numpy, scipy, pandas, matplotlib, liberty-parser, pytest.
`.ci/run` does all of this from a fresh clone: it installs what it uses, runs the main job
(`make library`) and the test command with only PATH, PDK_ROOT, an empty HOME and the
specification's folder in the environment, prints the wall time of each stage, and prints the
unmet list last. `OBTRACE_JOBS` sets the number of parallel ngspice processes (default: one per
core).

Every external tool run (magic, netgen, ngspice, sta, yosys) goes through one runner
(`obtrace.tools.run`): a defined environment and standard input, and a bound per tool
(`obtrace/project.toml` [runner.bounds]) past which the run is killed and fails by name.

## Where the results are

`reports/library.md` is the last committed run of the main job: the rcc view of each model file
(what the file's devices hold, what was extracted, the resistance by layer), the kit median of
every arc table in each view side by side, the gates' verdicts (§9.1, §9.2 on NLDM and under
ccs_ceff, §9.3, §10.1, §10.2, §10.3 and the timing_sense of every group against ngspice's truth
table), each arc edge's CCS vector grid with its emulated and measured worst error, what was left out of the written libraries and why (a receiver table with what the
pin measured at each of §10.1's two drives), each path's ngspice delay beside OpenSTA's from the
written library (ccs_ceff) and from the same library without vectors (NLDM) with the model
OpenSTA timed each stage from (and a plot a view in the build folder), the pair's coupling, and
the run's ngspice count and wall time.
After writing, each view's library is read back from its file and judged again by every gate of
the entry types it holds (§9.5): §9.2 under ccs_ceff on the whole file as written (OpenSTA reports
an output's largest slew over a pin pair's groups, so a group with when that a sibling overtakes is
left out and the file written again until it passes), and pin capacitances against direct runs. A
written entry that misses, an entry the committed samples hold that the run left out, or a timed
path that misses §9.3 ends the main job with an error naming it, not a longer unmet list.
`samples/tt/<view>/` holds that run's written Liberty and SPEF. `docs/notes.md` records tool
behaviours found on the way, `docs/wires.md` how the pair is drawn and extracted. `make unmet`
lists everything of the specification not yet built or met. The planted faults of §11 are
patches under `tests/patches`; each one's test (tests/test_faults.py) writes a record to
`build/faults/`, and the unmet list counts a fault as built only from a record of its test
catching it.

## Layout

One folder a stage, data flowing one way:

| stage | what |
|---|---|
| `obtrace/kit.py` | PDK paths, the reference Liberty's header and grids, LEF pins |
| `obtrace/extract/` | Magic Tcl templates; views c, cc, rcc; the rcc view's resistance filter (the model file's source/drain resistance read by ngspice, a generated tech copy, the resistance by layer); §4.3 |
| `obtrace/lvs/` | netgen LVS against the kit's CDL |
| `obtrace/char/` | SPICE deck templates, the ngspice runner, measurement, table fitting; the output current vectors on a grid of their own per arc edge, chosen and fitted against an emulation of OpenSTA's interpolation (`ccs.py`); the step rule and stop time of every transient (`stepping.py`) and their check against 0.1 ps runs (`accuracy.py`) |
| `obtrace/direct/` | direct runs: decks built apart from the characterisation decks, for the gates |
| `obtrace/liberty/` | the Liberty writer and reader; OpenSTA and Yosys read checks |
| `obtrace/wires/`, `obtrace/spef/` | the pair's layout and extraction; SPEF writer and reader |
| `obtrace/sta/` | OpenSTA Tcl templates and report parsing; many arcs timed in one run (`arcs.py`) |
| `obtrace/paths/` | the paths over the pair (each path's cells, inputs and side-input states from project.toml [[paths]]), in OpenSTA and ngspice |
| `obtrace/gates/` | §9 and §10 verdicts (§10.3: each vector played back into its own load, `playback.py`); each group's timing_sense against ngspice's truth table (`sense.py`); pin capacitances against direct runs (`pin_cap.py`); the written library judged again from its file (§9.5, `written.py`) |
| `obtrace/flow.py`, `report.py`, `unmet.py` | the main job, its report, the unmet list |

Settings the project chooses within the specification (model file, the CCS vectors' levels, load
range and design margin, gate loads, the paths) are in `obtrace/project.toml`. Samples of the written Liberty and SPEF are in `samples/tt/<view>/`.
