# obtrace

obtrace builds timing models of sky130 standard cells from their extracted layout and proves them
on whole paths. For a cell it extracts parasitic views with Magic (c, cc, rcc; the kit's own
netlist is the plain view), checks each with netgen LVS, characterises every arc with ngspice,
writes Liberty (NLDM and CCS), extracts the project's own wire layouts to SPEF, and times a path in
OpenSTA against an ngspice run of the same cells and RC. The contract is the obtrace specification
(edition 3), kept beside this repository in `../shared/spec` (or where `$OBTRACE_SPEC_DIR` points);
its values are read from `limits.toml` there and never restated in code.

This edition builds a library of four combinational cells (sky130_fd_sc_hd__a21oi_1;
sky130_fd_sc_hd__xnor2_1 with its non-unate arcs; sky130_fd_sc_hd__mux2i_1, whose select S is
non-unate; sky130_fd_sc_hd__o311ai_2, five inputs whose B1 and C1 arcs have seven sensitising
states each), one wire (the parallel met1 pair) and the paths of project.toml
[[paths]] over it, at corner tt, through every step and every gate; CI builds the cells of the
specification's CI sample among them (a21oi_1). Everything else of the specification stands on
the unmet list (`make unmet`).

## Commands

Run the main job on its default inputs (the library of project.toml [library]: its cells, views
and corners; writes `build/`, `reports/library.md` and `samples/`), with N the cores to use:

<!-- main-command -->
    make -j N

Run the tests (they run the main job's gates too; `make` brings the main job's results up to date
first and runs nothing where they are):

<!-- test-command -->
    make test

The main job is a set of stages over units of work. A unit is (kit, corner, cell, view); each
stage is a command that reads the files of the stages before it and writes its own under
`build/<kit>/<corner>/<cell>/<view>/` (what a view's cells share, the merged library and the
paths, under `build/<kit>/<corner>/<view>/`), by temporary name and rename (`obtrace/units.py`
names every such file):

    python -m obtrace extract      --corner C --cell X           the views' netlists, §4.3
    python -m obtrace lvs          --corner C --cell X --view V  netgen against the kit's CDL
    python -m obtrace characterise --corner C --cell X --view V [--model M]
    python -m obtrace check        --corner C --cell X --view V  the candidate judged by every gate
    python -m obtrace write        --corner C --cell X --view V  the cell's Liberty as written
    python -m obtrace merge        --corner C --view V           the view's library
    python -m obtrace wires        --corner C                    the wire pair's SPEF
    python -m obtrace paths        --corner C --view V           the paths of §8
    python -m obtrace collect      --corner C                    the results the report reads

The Makefile includes a fragment that `python -m obtrace makefile` writes from project.toml (one
rule a stage and unit, the files it reads as prerequisites, and the source files it runs), so a
changed deck template reruns the characterisation and what reads it, never the extraction, and
a rerun with nothing changed runs nothing; a unit alone is `make unit-<corner>-<cell>-<view>`.
The plain view's reduced-sweep decision is a file (`plain/sweep.json`) that every other view's
characterisation reads. Under `make -j N` no more than N ngspice processes run in all: each stage
takes a slot of make's job server for every ngspice process past its first (`obtrace/jobserver.py`);
a stage run alone runs `OBTRACE_JOBS` of them (default: one per core). Every recipe starts its
stage through `$(LAUNCH)`, empty by default; on a SLURM cluster with a shared build folder,

    make -j 64 LAUNCH="srun -n1 -c1"

runs each stage as a job step of its own (there make's job server does not reach the nodes: give
each step its cores with OBTRACE_JOBS and `-c`). `python -m obtrace runs` prints the stage runs of
the run log (`build/<kit>/<corner>/runs.jsonl`, one line a stage run with its tool runs).

Print the unmet list (§12): `make unmet`. Measure speed: `make bench` runs the main job under
`make -j <cores>` from nothing, with the fixed-step scheme of d271ea7 and with today's, then again
with nothing changed, and reports make's wall time against the summed stage times (in the
report's Run section once `make report` runs after it). A corner or cell the kit does not hold, a
missing specification folder, kit or stage input, or a run that fails ends a command with one line
naming the problem and exit status 1.

Needs on PATH: magic, netgen, ngspice, sta (OpenSTA), yosys, GNU make 4.3 or later; `$PDK_ROOT/sky130A`;
Python 3.11 with venv. `make` creates `.venv` with numpy, scipy, pandas, matplotlib,
liberty-parser, pytest. `.ci/run` does all of this from a fresh clone: it installs what it uses,
runs the main job (`make -j <OBTRACE_JOBS or cores> library`) and the test command with only PATH,
PDK_ROOT, an empty HOME and the specification's folder in the environment, prints the wall time of
each stage and the stage runs by kind, and prints the unmet list last.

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
| `obtrace/units.py`, `stages.py`, `makefile.py` | units of work and where each stage writes; the stage commands; the make fragment |
| `obtrace/flow.py`, `report.py`, `unmet.py` | a unit's gates and written library; the report; the unmet list |

Settings the project chooses within the specification (model file, the CCS vectors' levels, load
range and design margin, gate loads, the paths) are in `obtrace/project.toml`. Samples of the written Liberty and SPEF are in `samples/tt/<view>/`.
