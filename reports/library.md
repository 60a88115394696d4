# The library: sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__xnor2_1, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__o311ai_2, corner tt

Made by `make` (the stages of obtrace.stages, one a unit, then python -m obtrace report) at commit 5faaed2 with uncommitted changes; first stage started 2026-12-18 19:01:52 UTC. Figures are the stage runs' own; nothing here is copied from a shipped library (the kit's Liberty is the reference of §9.1 only).

## Run

- stage runs that made these results: 77, 1718 s summed; 1860 s from the first one's start to the last one's end under make -j8
- ngspice processes: 0 (513 decks, 513 reused: asked for again by a later stage, or made by an earlier run)
- summed ngspice time: 0 s wall, 0 s CPU; at most 8 ngspice processes a stage (OBTRACE_JOBS or one a core), and under make no more in all than its job slots
- scheme (obtrace.char.stepping, project.toml [char]): step rule scaled, stop expected, sweep reduced, up to 1200 points a process, ramp runs on

The last CI run recorded in the build folder (build/ci.json; .ci/run at commit 99a3438, 2026-12-18 13:27 UTC): 2 cores, OBTRACE_JOBS 2; set-up 54 s, main job 1969 s, tests 1631 s, unmet list 0 s; whole run 3654 s against §13's 60 minutes (OVER); ended with status 0.

Tool runs of this job (each bounded by project.toml [runner.bounds]; a run past its bound fails by name):

| tool | runs | CPU (s) | longest (s) | its bound (s) | longest run |
|---|---|---|---|---|---|
| magic | 4 | 0.1 | 0.0 | 120 | version |
| ngspice | 8 | 110.7 | 22.8 | 302 | source/drain resistance of ngspice/sky130.lib.spice |
| sta | 549 | 61.0 | 0.3 | 300 | script nldm_scaled |
| yosys | 20 | 7.0 | 0.5 | 60 | map check of sky130_fd_sc_hd__mux2i_1.lib |

### Benchmark (`make bench` at commit 79e7caf, 2026-12-18 14:34:19 UTC, make -j8 on 8 cores; phases scheme)

The main job run from nothing under `make -j` in a build folder of its own, then `make` again with nothing changed; with the fixed-step scheme of d271ea7 (phase fixed) and with this job's scheme (phase scheme). Model load: `libs.tech/combined/sky130.lib.spice` 4.9 s, `libs.tech/ngspice/sky130.lib.spice` 22.9 s.

| scheme | ngspice processes | ngspice CPU (s) | ngspice wall (s) | model-load share | make wall (s) | summed stage time (s) | parallel efficiency | wall / (ngspice wall / slots) | rerun: wall (s), stage runs, tool runs |
|---|---|---|---|---|---|---|---|---|---|
| main job's | 132 | 4884 | 4908 | 6.7% | 1031 | 5030 | 0.61 | 1.68 | 0, 0, 0 |

Parallel efficiency: the summed stage times over (make's wall time x its job slots).

The fixed-step scheme was not run in this benchmark (phase fixed not asked): no ratio against it.

The step-rule check was not run in this benchmark (phase check not asked).

# Cell sky130_fd_sc_hd__a21oi_1

## Sweep

Each arc is swept on its grid and the midpoints of its intervals (full), or on every load of that but only the grid slews and the midpoints of the last slew intervals (reduced) where the full sweep of the plain view shows that tables fitted to the reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). Worst error at the midpoints left out, as a fraction of §9.2's bound:

| arc | worst | where | sweep of the other views |
|---|---|---|---|
| A1->Y negative_unate | 0.63 | rise input, {'A2': 1, 'B1': 0} delay, at slew 0.1859 load 0.004015 | reduced |
| A2->Y negative_unate | 0.57 | rise input, {'A1': 1, 'B1': 0} delay, at slew 0.1859 load 0.0007584 | reduced |
| B1->Y negative_unate | 0.79 | rise input, {'A1': 0, 'A2': 1} delay, at slew 0.1859 load 0.001745 | reduced |

## Model file (§2.1)

Chosen: `libs.tech/combined/sky130.lib.spice`. Arc tables of sky130_fd_sc_hd__a21oi_1 within §9.1's limit, with each file:

- `libs.tech/combined/sky130.lib.spice`: plain 12 of 12, c 11 of 12, cc 11 of 12, rcc 11 of 12
- `libs.tech/ngspice/sky130.lib.spice`: plain 12 of 12, c 8 of 12, cc 8 of 12, rcc 8 of 12

The kit median of every arc table with each file:

| table | `libs.tech/combined/sky130.lib.spice` | `libs.tech/ngspice/sky130.lib.spice` |
|---|---|---|
| c A1->Y negative_unate cell_fall | 5.8% | 8.8% |
| c A1->Y negative_unate cell_rise | 6.7% | 0.7% |
| c A1->Y negative_unate fall_transition | 5.8% | 10.9% |
| c A1->Y negative_unate rise_transition | 10.4% | 1.6% |
| c A2->Y negative_unate cell_fall | 1.9% | 10.3% |
| c A2->Y negative_unate cell_rise | 7.6% | 1.5% |
| c A2->Y negative_unate fall_transition | 6.3% | 11.2% |
| c A2->Y negative_unate rise_transition | 8.3% | 2.6% |
| c B1->Y negative_unate cell_fall | 2.2% | 11.9% |
| c B1->Y negative_unate cell_rise | 7.8% | 1.7% |
| c B1->Y negative_unate fall_transition | 2.1% | 6.4% |
| c B1->Y negative_unate rise_transition | 8.5% | 2.2% |
| cc A1->Y negative_unate cell_fall | 6.0% | 8.2% |
| cc A1->Y negative_unate cell_rise | 6.8% | 0.5% |
| cc A1->Y negative_unate fall_transition | 4.7% | 11.8% |
| cc A1->Y negative_unate rise_transition | 10.2% | 1.2% |
| cc A2->Y negative_unate cell_fall | 1.7% | 10.7% |
| cc A2->Y negative_unate cell_rise | 7.1% | 1.7% |
| cc A2->Y negative_unate fall_transition | 5.8% | 12.5% |
| cc A2->Y negative_unate rise_transition | 8.2% | 2.9% |
| cc B1->Y negative_unate cell_fall | 1.6% | 10.9% |
| cc B1->Y negative_unate cell_rise | 8.6% | 1.6% |
| cc B1->Y negative_unate fall_transition | 1.6% | 7.1% |
| cc B1->Y negative_unate rise_transition | 8.3% | 2.7% |
| plain A1->Y negative_unate cell_fall | 6.4% | 18.0% |
| plain A1->Y negative_unate cell_rise | 7.0% | 8.6% |
| plain A1->Y negative_unate fall_transition | 5.0% | 16.7% |
| plain A1->Y negative_unate rise_transition | 7.4% | 8.8% |
| plain A2->Y negative_unate cell_fall | 9.1% | 19.3% |
| plain A2->Y negative_unate cell_rise | 5.4% | 7.2% |
| plain A2->Y negative_unate fall_transition | 5.7% | 16.2% |
| plain A2->Y negative_unate rise_transition | 6.4% | 10.2% |
| plain B1->Y negative_unate cell_fall | 8.5% | 18.3% |
| plain B1->Y negative_unate cell_rise | 4.9% | 4.6% |
| plain B1->Y negative_unate fall_transition | 7.0% | 15.8% |
| plain B1->Y negative_unate rise_transition | 6.4% | 10.4% |
| rcc A1->Y negative_unate cell_fall | 7.1% | 2.7% |
| rcc A1->Y negative_unate cell_rise | 7.8% | 8.4% |
| rcc A1->Y negative_unate fall_transition | 6.3% | 3.2% |
| rcc A1->Y negative_unate rise_transition | 10.6% | 8.0% |
| rcc A2->Y negative_unate cell_fall | 2.7% | 4.2% |
| rcc A2->Y negative_unate cell_rise | 8.0% | 11.7% |
| rcc A2->Y negative_unate fall_transition | 7.5% | 3.0% |
| rcc A2->Y negative_unate rise_transition | 8.9% | 11.0% |
| rcc B1->Y negative_unate cell_fall | 0.7% | 3.3% |
| rcc B1->Y negative_unate cell_rise | 9.4% | 12.1% |
| rcc B1->Y negative_unate fall_transition | 1.4% | 1.2% |
| rcc B1->Y negative_unate rise_transition | 9.0% | 11.1% |

## The rcc view of each model file (§4.1)

Resistance is extracted only where the model file does not hold it. Each file's devices were read by ngspice (one operating point of each distinct device as Magic wrote it; source/drain resistance rsh x nrs and rsh x nrd); the rcc view of that file was extracted with a copy of the kit's tech file in which the layers the file holds have no resistance, and each resistor was split by layer by two more Magic runs a layer (its value scaled up and down). Both views passed LVS and §4.3.

| | `libs.tech/combined/sky130.lib.spice` (view rcc) | `libs.tech/ngspice/sky130.lib.spice` (view rcc-ngspice) |
|---|---|---|
| devices read | nfet_01v8 w 0.65 um: rsh 580.6, nrs 0.2154, Rs 125 ohm; pfet_01v8_hvt w 1 um: rsh 1850, nrs 0.14, Rs 259 ohm | nfet_01v8 w 0.65 um: rsh 1, nrs 0, Rs 0 ohm; pfet_01v8_hvt w 1 um: rsh 1, nrs 0, Rs 0 ohm |
| source/drain resistance in the model | yes | none |
| not extracted | diffusion, licon_diffusion, well | diffusion, well |
| diffusion (ohm) | 0.0 | 0.0 |
| li1 (ohm) | 196.3 | 196.9 |
| licon_diffusion (ohm) | 0.0 | 1920.2 |
| licon_poly (ohm) | 456.1 | 456.1 |
| mcon (ohm) | 15.4 | 15.4 |
| met1 (ohm) | 0.5 | 0.5 |
| poly (ohm) | 1187.0 | 1187.0 |
| well (ohm) | 0.0 | 0.0 |
| all resistors (ohm) | 1855.3 | 3776.0 |

## Kit median per arc table (§9.1)

Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).

Every arc table, one column a view (a median past its view's limit in bold):

| arc | table | plain | c | cc | rcc |
|---|---|---|---|---|---|
| A1->Y negative_unate | cell_fall | 6.4% | 5.8% | 6.0% | 7.1% |
| A1->Y negative_unate | cell_rise | 7.0% | 6.7% | 6.8% | 7.8% |
| A1->Y negative_unate | fall_transition | 5.0% | 5.8% | 4.7% | 6.3% |
| A1->Y negative_unate | rise_transition | 7.4% | **10.4%** | **10.2%** | **10.6%** |
| A2->Y negative_unate | cell_fall | 9.1% | 1.9% | 1.7% | 2.7% |
| A2->Y negative_unate | cell_rise | 5.4% | 7.6% | 7.1% | 8.0% |
| A2->Y negative_unate | fall_transition | 5.7% | 6.3% | 5.8% | 7.5% |
| A2->Y negative_unate | rise_transition | 6.4% | 8.3% | 8.2% | 8.9% |
| B1->Y negative_unate | cell_fall | 8.5% | 2.2% | 1.6% | 0.7% |
| B1->Y negative_unate | cell_rise | 4.9% | 7.8% | 8.6% | 9.4% |
| B1->Y negative_unate | fall_transition | 7.0% | 2.1% | 1.6% | 1.4% |
| B1->Y negative_unate | rise_transition | 6.4% | 8.5% | 8.3% | 9.0% |

### View plain

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 7.01% | 25% | met |
| A1->Y negative_unate | cell_fall | 6.37% | 25% | met |
| A1->Y negative_unate | rise_transition | 7.41% | 25% | met |
| A1->Y negative_unate | fall_transition | 5.05% | 25% | met |
| A2->Y negative_unate | cell_rise | 5.43% | 25% | met |
| A2->Y negative_unate | cell_fall | 9.14% | 25% | met |
| A2->Y negative_unate | rise_transition | 6.43% | 25% | met |
| A2->Y negative_unate | fall_transition | 5.72% | 25% | met |
| B1->Y negative_unate | cell_rise | 4.86% | 25% | met |
| B1->Y negative_unate | cell_fall | 8.52% | 25% | met |
| B1->Y negative_unate | rise_transition | 6.37% | 25% | met |
| B1->Y negative_unate | fall_transition | 6.97% | 25% | met |
| B1->Y negative_unate when !A1&!A2 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__a21oi_1_plain.png` in the build folder.

### View c

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 6.74% | 10% | met |
| A1->Y negative_unate | cell_fall | 5.81% | 10% | met |
| A1->Y negative_unate | rise_transition | 10.36% | 10% | MISSED |
| A1->Y negative_unate | fall_transition | 5.79% | 10% | met |
| A2->Y negative_unate | cell_rise | 7.59% | 10% | met |
| A2->Y negative_unate | cell_fall | 1.89% | 10% | met |
| A2->Y negative_unate | rise_transition | 8.33% | 10% | met |
| A2->Y negative_unate | fall_transition | 6.34% | 10% | met |
| B1->Y negative_unate | cell_rise | 7.81% | 10% | met |
| B1->Y negative_unate | cell_fall | 2.24% | 10% | met |
| B1->Y negative_unate | rise_transition | 8.46% | 10% | met |
| B1->Y negative_unate | fall_transition | 2.08% | 10% | met |
| B1->Y negative_unate when !A1&!A2 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__a21oi_1_c.png` in the build folder.

### View cc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 6.84% | 10% | met |
| A1->Y negative_unate | cell_fall | 6.01% | 10% | met |
| A1->Y negative_unate | rise_transition | 10.23% | 10% | MISSED |
| A1->Y negative_unate | fall_transition | 4.71% | 10% | met |
| A2->Y negative_unate | cell_rise | 7.14% | 10% | met |
| A2->Y negative_unate | cell_fall | 1.74% | 10% | met |
| A2->Y negative_unate | rise_transition | 8.24% | 10% | met |
| A2->Y negative_unate | fall_transition | 5.82% | 10% | met |
| B1->Y negative_unate | cell_rise | 8.58% | 10% | met |
| B1->Y negative_unate | cell_fall | 1.61% | 10% | met |
| B1->Y negative_unate | rise_transition | 8.30% | 10% | met |
| B1->Y negative_unate | fall_transition | 1.64% | 10% | met |
| B1->Y negative_unate when !A1&!A2 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__a21oi_1_cc.png` in the build folder.

### View rcc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 7.76% | 10% | met |
| A1->Y negative_unate | cell_fall | 7.12% | 10% | met |
| A1->Y negative_unate | rise_transition | 10.62% | 10% | MISSED |
| A1->Y negative_unate | fall_transition | 6.25% | 10% | met |
| A2->Y negative_unate | cell_rise | 8.01% | 10% | met |
| A2->Y negative_unate | cell_fall | 2.74% | 10% | met |
| A2->Y negative_unate | rise_transition | 8.93% | 10% | met |
| A2->Y negative_unate | fall_transition | 7.46% | 10% | met |
| B1->Y negative_unate | cell_rise | 9.36% | 10% | met |
| B1->Y negative_unate | cell_fall | 0.66% | 10% | met |
| B1->Y negative_unate | rise_transition | 8.99% | 10% | met |
| B1->Y negative_unate | fall_transition | 1.37% | 10% | met |
| B1->Y negative_unate when !A1&!A2 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__a21oi_1_rcc.png` in the build folder.

## Gates per view

| view | gate | checks | missed | worst error / limit |
|---|---|---|---|---|
| plain | §3.2 | 5 | 0 | 0.00 |
| plain | §9.1 | 12 | 0 | 0.37 |
| plain | §9.2 | 330 | 0 | 0.84 |
| plain | §9.3 | 4 | 0 | 0.28 |
| plain | §10.1 | 72 | 9 | 4.01 |
| plain | §10.2 | 313 | 0 | 0.21 |
| plain | §10.3 | 626 | 0 | 0.82 |
| c | §3.2 | 5 | 0 | 0.00 |
| c | §9.1 | 12 | 1 | 1.04 |
| c | §9.2 | 324 | 0 | 0.87 |
| c | §9.3 | 2 | 0 | 0.30 |
| c | §10.1 | 72 | 7 | 2.62 |
| c | §10.2 | 256 | 0 | 0.21 |
| c | §10.3 | 512 | 0 | 0.82 |
| cc | §3.2 | 5 | 0 | 0.00 |
| cc | §9.1 | 12 | 1 | 1.02 |
| cc | §9.2 | 326 | 0 | 0.86 |
| cc | §9.3 | 2 | 0 | 0.31 |
| cc | §10.1 | 72 | 8 | 3.30 |
| cc | §10.2 | 259 | 0 | 0.23 |
| cc | §10.3 | 518 | 0 | 0.82 |
| rcc | §3.2 | 5 | 0 | 0.00 |
| rcc | §9.1 | 12 | 1 | 1.06 |
| rcc | §9.2 | 322 | 0 | 0.84 |
| rcc | §9.3 | 2 | 0 | 0.33 |
| rcc | §10.1 | 72 | 8 | 3.47 |
| rcc | §10.2 | 265 | 0 | 0.21 |
| rcc | §10.3 | 530 | 0 | 0.84 |

### The libraries as written (§9.5)

Each written library read back from its file and judged again by every gate of the entry types it holds, against the direct runs made for the candidate (§9.2 under ccs_ceff: the whole file in one OpenSTA run, each instance tied to its group's state; §6.2: pin capacitances against direct runs, max_capacitance and max_transition against the least last index). A miss here ends the main job with an error; the rows below are of a run that ended.

| view | gate | checks | missed | worst (of limit) |
|---|---|---|---|---|
| plain | §3.2 | 3 | 0 | 0.00 |
| plain | §6.1 | 2 | 0 | 0.00 |
| plain | §6.2 | 11 | 0 | 0.00 |
| plain | §9.1 | 12 | 0 | 0.37 |
| plain | §9.2 | 196 | 0 | 0.78 |
| plain | §10.2 | 160 | 0 | 0.21 |
| plain | §10.3 | 320 | 0 | 0.82 |
| c | §3.2 | 2 | 0 | 0.00 |
| c | §6.1 | 2 | 0 | 0.00 |
| c | §6.2 | 11 | 0 | 0.00 |
| c | §9.1 | 8 | 0 | 0.85 |
| c | §9.2 | 126 | 0 | 0.84 |
| c | §10.1 | 12 | 0 | 0.72 |
| c | §10.2 | 88 | 0 | 0.16 |
| c | §10.3 | 176 | 0 | 0.82 |
| cc | §3.2 | 2 | 0 | 0.00 |
| cc | §6.1 | 2 | 0 | 0.00 |
| cc | §6.2 | 11 | 0 | 0.00 |
| cc | §9.1 | 8 | 0 | 0.86 |
| cc | §9.2 | 128 | 0 | 0.84 |
| cc | §10.1 | 12 | 0 | 0.95 |
| cc | §10.2 | 91 | 0 | 0.17 |
| cc | §10.3 | 182 | 0 | 0.82 |
| rcc | §3.2 | 2 | 0 | 0.00 |
| rcc | §6.1 | 2 | 0 | 0.00 |
| rcc | §6.2 | 11 | 0 | 0.00 |
| rcc | §9.1 | 8 | 0 | 0.94 |
| rcc | §9.2 | 124 | 0 | 0.84 |
| rcc | §10.1 | 12 | 0 | 0.94 |
| rcc | §10.2 | 92 | 0 | 0.21 |
| rcc | §10.3 | 184 | 0 | 0.84 |
- view plain: 42 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view c: 56 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view cc: 34 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view rcc: 32 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)

## Output current vectors (§6.1, §9.2 under ccs_ceff)

Each arc edge's vectors sit on a grid of their own, chosen smallest first so that an emulation of OpenSTA's interpolation (obtrace.char.ccs) misses the characterisation sweep by at most the margin below, as a fraction of §9.2's bound. Measured: OpenSTA (ccs_ceff) against ngspice on a pi load at §9.2's fixed points, points of the vector grid's own intervals (its last ones included) and the emulation's worst spots; a point counts only where its delay and slew did not move when every NLDM table was scaled (timed from the vectors).

| view | arc edge | grid | slews (ns) | loads (pF) | margin | emulated worst | measured worst | points (from vectors) | in the library |
|---|---|---|---|---|---|---|---|---|---|
| plain | A1->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.76 | 0.77 | 11 (11) | yes |
| plain | A1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.78 | 11 (11) | yes |
| plain | A2->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.77 | 11 (11) | yes |
| plain | A2->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.56 | 0.57 | 11 (11) | yes |
| plain | B1->Y negative_unate fall | 7x7 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.72 | 12 (12) | yes |
| plain | B1->Y negative_unate rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.78 | 12 (12) | yes |
| plain | B1->Y negative_unate when !A1&!A2 fall | 7x7 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.73 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&!A2 rise | 5x6 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.75 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&A2 fall | 7x7 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.84 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&A2 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.72 | 0.78 | 11 (11) | no |
| c | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.72 | 12 (12) | no |
| c | A1->Y negative_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.72 | 10 (10) | no |
| c | A2->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.70 | 11 (11) | yes |
| c | A2->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.68 | 0.67 | 10 (10) | yes |
| c | B1->Y negative_unate fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.84 | 11 (11) | yes |
| c | B1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.78 | 0.69 | 11 (11) | yes |
| c | B1->Y negative_unate when !A1&!A2 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.84 | 11 (11) | no |
| c | B1->Y negative_unate when !A1&!A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.87 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&A2 fall | 7x6 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.82 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.67 | 12 (12) | no |
| cc | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.74 | 12 (12) | no |
| cc | A1->Y negative_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.75 | 0.73 | 10 (10) | no |
| cc | A2->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.69 | 0.67 | 12 (12) | yes |
| cc | A2->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.69 | 0.67 | 10 (10) | yes |
| cc | B1->Y negative_unate fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.84 | 11 (11) | yes |
| cc | B1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.77 | 0.82 | 11 (11) | yes |
| cc | B1->Y negative_unate when !A1&!A2 fall | 7x6 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.73 | 0.84 | 12 (12) | no |
| cc | B1->Y negative_unate when !A1&!A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.86 | 12 (12) | no |
| cc | B1->Y negative_unate when !A1&A2 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.85 | 11 (11) | no |
| cc | B1->Y negative_unate when !A1&A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.72 | 12 (12) | no |
| rcc | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.76 | 0.75 | 12 (12) | no |
| rcc | A1->Y negative_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.74 | 10 (10) | no |
| rcc | A2->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.74 | 0.69 | 11 (11) | yes |
| rcc | A2->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.69 | 0.68 | 10 (10) | yes |
| rcc | B1->Y negative_unate fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.79 | 0.84 | 11 (11) | yes |
| rcc | B1->Y negative_unate rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.64 | 0.63 | 10 (10) | yes |
| rcc | B1->Y negative_unate when !A1&!A2 fall | 8x5 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.75 | 0.82 | 11 (11) | no |
| rcc | B1->Y negative_unate when !A1&!A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.76 | 0.78 | 12 (12) | no |
| rcc | B1->Y negative_unate when !A1&A2 fall | 7x6 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.72 | 0.83 | 12 (12) | no |
| rcc | B1->Y negative_unate when !A1&A2 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07788 | 0.80 | 0.71 | 0.68 | 12 (12) | no |

## Files written (§6.3)

Each file's bytes by what they hold (obtrace.liberty.budget, read from the file as written): NLDM tables, CCS vectors, receiver tables, templates, comments, whitespace (indentation and line breaks) and the rest (header, pins, timing group heads). The form is how the writer spelled the file (obtrace.liberty.writer.Form): full, or what it gave up on form where the full text did not fit the bound (a table's indices left to its template, no indentation, fewer digits of table values), before any content was left out.

| view | bytes | NLDM | vectors | receiver | templates | comments | whitespace | other | form | arcs written | vectors written |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | 48732 | 7858 | 32524 | 0 | 402 | 1232 | 4513 | 2203 | full | 3 | 6 |
| c | 30412 | 5185 | 17766 | 433 | 543 | 1280 | 3094 | 2111 | full | 2 | 4 |
| cc | 31005 | 5187 | 18405 | 430 | 543 | 1201 | 3127 | 2112 | full | 2 | 4 |
| rcc | 31480 | 5190 | 18581 | 433 | 543 | 1483 | 3138 | 2112 | full | 2 | 4 |

## Left out of the written libraries (§9.5)

- view plain: receiver A1 fall: §10.1 error 0.0468 against 0.0283 (plain pin A1 fall, source slew 0.2823 ns through 1.41e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.84 fF over the tenth of the swing before the delay threshold and 2.02 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.28 fF (50-80%); under this drive the pin took 1.69 fF (20-50%) and 2.78 fF (50-80%), the tables at its slew of 0.5193 ns give 1.69 and 2.55 fF)
- view plain: receiver A1 rise: §10.1 error 0.02066 against 0.005156 (plain pin A1 rise, source slew 0.05313 ns through 2.653e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 1.88 fF over the tenth of the swing before the delay threshold and 1.89 fF after it, against receiver_capacitance1 1.86 fF (20-50%) and receiver_capacitance2 1.76 fF (50-80%); under this drive the pin took 1.88 fF (20-50%) and 2.44 fF (50-80%), the tables at its slew of 0.08246 ns give 1.89 and 1.89 fF)
- view plain: receiver A2 fall: §10.1 error 0.0569 against 0.02726 (plain pin A2 fall, source slew 0.2823 ns through 1.429e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.83 fF over the tenth of the swing before the delay threshold and 2.03 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.11 fF (50-80%); under this drive the pin took 1.69 fF (20-50%) and 2.54 fF (50-80%), the tables at its slew of 0.4882 ns give 1.69 and 2.28 fF)
- view plain: receiver A2 rise: §10.1 error 0.003949 against 0.002 (plain pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.6 fF over the tenth of the swing before the delay threshold and 2.3 fF after it, against receiver_capacitance1 2.14 fF (20-50%) and receiver_capacitance2 2.2 fF (50-80%); under this drive the pin took 2.14 fF (20-50%) and 2.19 fF (50-80%), the tables at its slew of 0.283 ns give 2.14 and 2.2 fF)
- view plain: receiver B1 fall: §10.1 error 0.006888 against 0.004347 (plain pin B1 fall, source slew 0.05313 ns through 2.587e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 1.76 fF over the tenth of the swing before the delay threshold and 1.81 fF after it, against receiver_capacitance1 1.65 fF (20-50%) and receiver_capacitance2 1.8 fF (50-80%); under this drive the pin took 1.66 fF (20-50%) and 2.04 fF (50-80%), the tables at its slew of 0.08005 ns give 1.66 and 1.88 fF)
- view plain: receiver B1 rise: §10.1 error 0.0071 against 0.002 (plain pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 1.74 fF over the tenth of the swing before the delay threshold and 1.91 fF after it, against receiver_capacitance1 1.62 fF (20-50%) and receiver_capacitance2 2.06 fF (50-80%); under this drive the pin took 1.68 fF (20-50%) and 3.01 fF (50-80%), the tables at its slew of 0.0308 ns give 1.77 and 2.36 fF)
- view plain: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.0005684 against 0.006145 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.0005684 against 0.006145 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view c: arc A1->Y negative_unate: §9.1 error 0.1036 against 0.1 (c A1->Y negative_unate rise_transition)
- view c: receiver A1 fall: §10.1 error 0.0725 against 0.02769 (c pin A1 fall, source slew 0.2823 ns through 1.154e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.3 fF over the tenth of the swing before the delay threshold and 2.43 fF after it, against receiver_capacitance1 2.16 fF (20-50%) and receiver_capacitance2 2.53 fF (50-80%); under this drive the pin took 2.16 fF (20-50%) and 3.16 fF (50-80%), the tables at its slew of 0.4813 ns give 2.16 and 2.75 fF)
- view c: receiver A2 fall: §10.1 error 0.03461 against 0.0251 (c pin A2 fall, source slew 0.2823 ns through 1.219e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.31 fF after it, against receiver_capacitance1 2.04 fF (20-50%) and receiver_capacitance2 2.36 fF (50-80%); under this drive the pin took 2.04 fF (20-50%) and 2.64 fF (50-80%), the tables at its slew of 0.4673 ns give 2.04 and 2.47 fF)
- view c: receiver A2 rise: §10.1 error 0.003813 against 0.002 (c pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.86 fF over the tenth of the swing before the delay threshold and 2.62 fF after it, against receiver_capacitance1 2.46 fF (20-50%) and receiver_capacitance2 2.53 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.52 fF (50-80%), the tables at its slew of 0.2832 ns give 2.46 and 2.53 fF)
- view c: receiver B1 fall: §10.1 error 0.05321 against 0.02741 (c pin B1 fall, source slew 0.2823 ns through 1.152e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.38 fF after it, against receiver_capacitance1 2.09 fF (20-50%) and receiver_capacitance2 2.57 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.22 fF (50-80%), the tables at its slew of 0.4951 ns give 2.09 and 2.89 fF)
- view c: receiver B1 rise: §10.1 error 0.003716 against 0.002 (c pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.94 fF over the tenth of the swing before the delay threshold and 3.27 fF after it, against receiver_capacitance1 2.55 fF (20-50%) and receiver_capacitance2 2.86 fF (50-80%); under this drive the pin took 2.56 fF (20-50%) and 2.85 fF (50-80%), the tables at its slew of 0.2857 ns give 2.55 and 2.86 fF)
- view c: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.05221 against 0.004889 (c B1->Y negative_unate when !A1&!A2 rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): slew)
- view c: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.01227 against 0.004935 (c B1->Y negative_unate when !A1&A2 rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew)
- view cc: arc A1->Y negative_unate: §9.1 error 0.1023 against 0.1 (cc A1->Y negative_unate rise_transition)
- view cc: receiver A1 fall: §10.1 error 0.08827 against 0.02925 (cc pin A1 fall, source slew 0.2823 ns through 1.109e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.3 fF over the tenth of the swing before the delay threshold and 2.48 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.68 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.59 fF (50-80%), the tables at its slew of 0.4967 ns give 2.16 and 3.02 fF)
- view cc: receiver A2 fall: §10.1 error 0.04183 against 0.02586 (cc pin A2 fall, source slew 0.2823 ns through 1.208e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.37 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.45 fF (50-80%); under this drive the pin took 2.04 fF (20-50%) and 2.79 fF (50-80%), the tables at its slew of 0.4754 ns give 2.04 and 2.57 fF)
- view cc: receiver A2 rise: §10.1 error 0.003803 against 0.002 (cc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.86 fF over the tenth of the swing before the delay threshold and 2.68 fF after it, against receiver_capacitance1 2.46 fF (20-50%) and receiver_capacitance2 2.61 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.6 fF (50-80%), the tables at its slew of 0.284 ns give 2.46 and 2.61 fF)
- view cc: receiver B1 fall: §10.1 error 0.05172 against 0.0283 (cc pin B1 fall, source slew 0.2823 ns through 1.102e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.42 fF after it, against receiver_capacitance1 2.08 fF (20-50%) and receiver_capacitance2 2.79 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.59 fF (50-80%), the tables at its slew of 0.5143 ns give 2.09 and 3.23 fF)
- view cc: receiver B1 rise: §10.1 error 0.006937 against 0.0021 (cc pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 2.38 fF over the tenth of the swing before the delay threshold and 2.31 fF after it, against receiver_capacitance1 2.32 fF (20-50%) and receiver_capacitance2 2.13 fF (50-80%); under this drive the pin took 2.12 fF (20-50%) and 3.27 fF (50-80%), the tables at its slew of 0.03506 ns give 2.19 and 2.65 fF)
- view cc: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.008786 against 0.00237 (cc B1->Y negative_unate when !A1&!A2 fall under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew)
- view cc: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.009222 against 0.002348 (cc B1->Y negative_unate when !A1&A2 fall under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew)
- view rcc: arc A1->Y negative_unate: §9.1 error 0.1062 against 0.1 (rcc A1->Y negative_unate rise_transition)
- view rcc: receiver A1 fall: §10.1 error 0.09 against 0.02932 (rcc pin A1 fall, source slew 0.2823 ns through 1.112e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.29 fF over the tenth of the swing before the delay threshold and 2.48 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.67 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.6 fF (50-80%), the tables at its slew of 0.4964 ns give 2.15 and 3.01 fF)
- view rcc: receiver A2 fall: §10.1 error 0.04188 against 0.02587 (rcc pin A2 fall, source slew 0.2823 ns through 1.21e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.36 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.44 fF (50-80%); under this drive the pin took 2.03 fF (20-50%) and 2.79 fF (50-80%), the tables at its slew of 0.4754 ns give 2.04 and 2.57 fF)
- view rcc: receiver A2 rise: §10.1 error 0.003824 against 0.002 (rcc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.84 fF over the tenth of the swing before the delay threshold and 2.69 fF after it, against receiver_capacitance1 2.45 fF (20-50%) and receiver_capacitance2 2.62 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.61 fF (50-80%), the tables at its slew of 0.2841 ns give 2.46 and 2.62 fF)
- view rcc: receiver B1 fall: §10.1 error 0.05328 against 0.02835 (rcc pin B1 fall, source slew 0.2823 ns through 1.103e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.42 fF after it, against receiver_capacitance1 2.08 fF (20-50%) and receiver_capacitance2 2.78 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.6 fF (50-80%), the tables at its slew of 0.5138 ns give 2.09 and 3.22 fF)
- view rcc: receiver B1 rise: §10.1 error 0.007341 against 0.002115 (rcc pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 2.36 fF over the tenth of the swing before the delay threshold and 2.37 fF after it, against receiver_capacitance1 2.29 fF (20-50%) and receiver_capacitance2 2.22 fF (50-80%); under this drive the pin took 2.11 fF (20-50%) and 3.3 fF (50-80%), the tables at its slew of 0.03496 ns give 2.17 and 2.65 fF)
- view rcc: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.008777 against 0.002384 (rcc B1->Y negative_unate when !A1&!A2 fall under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew)
- view rcc: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.01806 against 0.003311 (rcc B1->Y negative_unate when !A1&A2 fall under ccs_ceff (the library as written) at slew 0.4286 ns, RC 500 ohm with 0.0002275+0.0005309 pF (emulation's worst spot (0.70 of the bound)): slew)

# Cell sky130_fd_sc_hd__xnor2_1

## Sweep

Each arc is swept on its grid and the midpoints of its intervals (full), or on every load of that but only the grid slews and the midpoints of the last slew intervals (reduced) where the full sweep of the plain view shows that tables fitted to the reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). Worst error at the midpoints left out, as a fraction of §9.2's bound:

| arc | worst | where | sweep of the other views |
|---|---|---|---|
| A->Y negative_unate | 0.56 | rise input, {'B': 0} delay, at slew 0.1859 load 0.0007544 | reduced |
| A->Y positive_unate | 0.39 | rise input, {'B': 1} delay, at slew 0.1859 load 0.0007544 | reduced |
| B->Y negative_unate | 0.64 | rise input, {'A': 0} delay, at slew 0.1859 load 0.0007544 | reduced |
| B->Y positive_unate | 0.41 | rise input, {'A': 1} delay, at slew 0.1859 load 0.0007544 | reduced |

## Model file (§2.1)

Chosen: `libs.tech/combined/sky130.lib.spice`. Arc tables of sky130_fd_sc_hd__xnor2_1 within §9.1's limit, with each file:

- `libs.tech/combined/sky130.lib.spice`: plain 16 of 16, c 16 of 16, cc 16 of 16, rcc 16 of 16
- `libs.tech/ngspice/sky130.lib.spice`: plain 12 of 16, c 5 of 16, cc 8 of 16, rcc 16 of 16

The kit median of every arc table with each file:

| table | `libs.tech/combined/sky130.lib.spice` | `libs.tech/ngspice/sky130.lib.spice` |
|---|---|---|
| c A->Y negative_unate cell_fall | 1.3% | 13.4% |
| c A->Y negative_unate cell_rise | 0.7% | 5.4% |
| c A->Y negative_unate fall_transition | 2.1% | 19.2% |
| c A->Y negative_unate rise_transition | 3.5% | 6.0% |
| c A->Y positive_unate cell_fall | 0.9% | 9.2% |
| c A->Y positive_unate cell_rise | 0.7% | 10.2% |
| c A->Y positive_unate fall_transition | 2.8% | 14.5% |
| c A->Y positive_unate rise_transition | 2.0% | 13.1% |
| c B->Y negative_unate cell_fall | 1.5% | 11.2% |
| c B->Y negative_unate cell_rise | 2.4% | 4.3% |
| c B->Y negative_unate fall_transition | 2.4% | 12.6% |
| c B->Y negative_unate rise_transition | 3.3% | 6.0% |
| c B->Y positive_unate cell_fall | 3.4% | 11.4% |
| c B->Y positive_unate cell_rise | 1.6% | 11.7% |
| c B->Y positive_unate fall_transition | 2.6% | 19.2% |
| c B->Y positive_unate rise_transition | 1.9% | 13.1% |
| cc A->Y negative_unate cell_fall | 1.3% | 13.3% |
| cc A->Y negative_unate cell_rise | 0.6% | 5.9% |
| cc A->Y negative_unate fall_transition | 1.7% | 19.0% |
| cc A->Y negative_unate rise_transition | 3.1% | 6.6% |
| cc A->Y positive_unate cell_fall | 0.7% | 8.3% |
| cc A->Y positive_unate cell_rise | 1.7% | 9.1% |
| cc A->Y positive_unate fall_transition | 3.1% | 13.9% |
| cc A->Y positive_unate rise_transition | 1.7% | 12.6% |
| cc B->Y negative_unate cell_fall | 1.1% | 12.1% |
| cc B->Y negative_unate cell_rise | 2.3% | 4.7% |
| cc B->Y negative_unate fall_transition | 2.4% | 13.9% |
| cc B->Y negative_unate rise_transition | 3.1% | 6.6% |
| cc B->Y positive_unate cell_fall | 1.1% | 8.8% |
| cc B->Y positive_unate cell_rise | 2.0% | 9.2% |
| cc B->Y positive_unate fall_transition | 2.0% | 19.2% |
| cc B->Y positive_unate rise_transition | 1.8% | 12.6% |
| plain A->Y negative_unate cell_fall | 12.4% | 22.8% |
| plain A->Y negative_unate cell_rise | 11.1% | 15.0% |
| plain A->Y negative_unate fall_transition | 8.6% | 21.2% |
| plain A->Y negative_unate rise_transition | 9.3% | 14.5% |
| plain A->Y positive_unate cell_fall | 14.7% | 18.7% |
| plain A->Y positive_unate cell_rise | 18.6% | 26.9% |
| plain A->Y positive_unate fall_transition | 11.8% | 26.2% |
| plain A->Y positive_unate rise_transition | 13.3% | 23.4% |
| plain B->Y negative_unate cell_fall | 10.8% | 21.7% |
| plain B->Y negative_unate cell_rise | 8.8% | 13.6% |
| plain B->Y negative_unate fall_transition | 5.6% | 17.7% |
| plain B->Y negative_unate rise_transition | 10.0% | 15.2% |
| plain B->Y positive_unate cell_fall | 15.1% | 21.7% |
| plain B->Y positive_unate cell_rise | 21.1% | 29.9% |
| plain B->Y positive_unate fall_transition | 15.9% | 29.8% |
| plain B->Y positive_unate rise_transition | 13.3% | 23.6% |
| rcc A->Y negative_unate cell_fall | 0.8% | 5.5% |
| rcc A->Y negative_unate cell_rise | 1.0% | 1.1% |
| rcc A->Y negative_unate fall_transition | 0.7% | 5.1% |
| rcc A->Y negative_unate rise_transition | 3.3% | 1.3% |
| rcc A->Y positive_unate cell_fall | 1.1% | 1.4% |
| rcc A->Y positive_unate cell_rise | 3.7% | 1.2% |
| rcc A->Y positive_unate fall_transition | 4.4% | 5.9% |
| rcc A->Y positive_unate rise_transition | 1.3% | 4.1% |
| rcc B->Y negative_unate cell_fall | 1.9% | 6.3% |
| rcc B->Y negative_unate cell_rise | 2.7% | 1.2% |
| rcc B->Y negative_unate fall_transition | 3.7% | 5.3% |
| rcc B->Y negative_unate rise_transition | 3.3% | 1.4% |
| rcc B->Y positive_unate cell_fall | 1.5% | 3.6% |
| rcc B->Y positive_unate cell_rise | 3.7% | 2.0% |
| rcc B->Y positive_unate fall_transition | 0.8% | 4.5% |
| rcc B->Y positive_unate rise_transition | 1.3% | 4.0% |

## The rcc view of each model file (§4.1)

Resistance is extracted only where the model file does not hold it. Each file's devices were read by ngspice (one operating point of each distinct device as Magic wrote it; source/drain resistance rsh x nrs and rsh x nrd); the rcc view of that file was extracted with a copy of the kit's tech file in which the layers the file holds have no resistance, and each resistor was split by layer by two more Magic runs a layer (its value scaled up and down). Both views passed LVS and §4.3.

| | `libs.tech/combined/sky130.lib.spice` (view rcc) | `libs.tech/ngspice/sky130.lib.spice` (view rcc-ngspice) |
|---|---|---|
| devices read | pfet_01v8_hvt w 1 um: rsh 1850, nrs 0.14, Rs 259 ohm; nfet_01v8 w 0.65 um: rsh 580.6, nrs 0.2154, Rs 125 ohm | pfet_01v8_hvt w 1 um: rsh 1, nrs 0, Rs 0 ohm; nfet_01v8 w 0.65 um: rsh 1, nrs 0, Rs 0 ohm |
| source/drain resistance in the model | yes | none |
| not extracted | diffusion, licon_diffusion, well | diffusion, well |
| diffusion (ohm) | 0.0 | 0.0 |
| li1 (ohm) | 785.2 | 809.0 |
| licon_diffusion (ohm) | 0.0 | 4050.5 |
| licon_poly (ohm) | 760.0 | 760.0 |
| mcon (ohm) | 35.9 | 47.6 |
| met1 (ohm) | 1.0 | 1.0 |
| poly (ohm) | 2064.6 | 2064.6 |
| well (ohm) | 0.0 | 0.0 |
| all resistors (ohm) | 3646.7 | 7732.7 |

## Kit median per arc table (§9.1)

Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).

Every arc table, one column a view (a median past its view's limit in bold):

| arc | table | plain | c | cc | rcc |
|---|---|---|---|---|---|
| A->Y negative_unate | cell_fall | 12.4% | 1.3% | 1.3% | 0.8% |
| A->Y negative_unate | cell_rise | 11.1% | 0.7% | 0.6% | 1.0% |
| A->Y negative_unate | fall_transition | 8.6% | 2.1% | 1.7% | 0.7% |
| A->Y negative_unate | rise_transition | 9.3% | 3.5% | 3.1% | 3.3% |
| A->Y positive_unate | cell_fall | 14.7% | 0.9% | 0.7% | 1.1% |
| A->Y positive_unate | cell_rise | 18.6% | 0.7% | 1.7% | 3.7% |
| A->Y positive_unate | fall_transition | 11.8% | 2.8% | 3.1% | 4.4% |
| A->Y positive_unate | rise_transition | 13.3% | 2.0% | 1.7% | 1.3% |
| B->Y negative_unate | cell_fall | 10.8% | 1.5% | 1.1% | 1.9% |
| B->Y negative_unate | cell_rise | 8.8% | 2.4% | 2.3% | 2.7% |
| B->Y negative_unate | fall_transition | 5.6% | 2.4% | 2.4% | 3.7% |
| B->Y negative_unate | rise_transition | 10.0% | 3.3% | 3.1% | 3.3% |
| B->Y positive_unate | cell_fall | 15.1% | 3.4% | 1.1% | 1.5% |
| B->Y positive_unate | cell_rise | 21.1% | 1.6% | 2.0% | 3.7% |
| B->Y positive_unate | fall_transition | 15.9% | 2.6% | 2.0% | 0.8% |
| B->Y positive_unate | rise_transition | 13.3% | 1.9% | 1.8% | 1.3% |

### View plain

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A->Y negative_unate | cell_rise | 11.08% | 25% | met |
| A->Y negative_unate | cell_fall | 12.36% | 25% | met |
| A->Y negative_unate | rise_transition | 9.31% | 25% | met |
| A->Y negative_unate | fall_transition | 8.57% | 25% | met |
| A->Y positive_unate | cell_rise | 18.61% | 25% | met |
| A->Y positive_unate | cell_fall | 14.68% | 25% | met |
| A->Y positive_unate | rise_transition | 13.25% | 25% | met |
| A->Y positive_unate | fall_transition | 11.83% | 25% | met |
| B->Y negative_unate | cell_rise | 8.84% | 25% | met |
| B->Y negative_unate | cell_fall | 10.82% | 25% | met |
| B->Y negative_unate | rise_transition | 10.04% | 25% | met |
| B->Y negative_unate | fall_transition | 5.65% | 25% | met |
| B->Y positive_unate | cell_rise | 21.09% | 25% | met |
| B->Y positive_unate | cell_fall | 15.07% | 25% | met |
| B->Y positive_unate | rise_transition | 13.32% | 25% | met |
| B->Y positive_unate | fall_transition | 15.93% | 25% | met |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__xnor2_1_plain.png` in the build folder.

### View c

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A->Y negative_unate | cell_rise | 0.73% | 10% | met |
| A->Y negative_unate | cell_fall | 1.28% | 10% | met |
| A->Y negative_unate | rise_transition | 3.48% | 10% | met |
| A->Y negative_unate | fall_transition | 2.12% | 10% | met |
| A->Y positive_unate | cell_rise | 0.72% | 10% | met |
| A->Y positive_unate | cell_fall | 0.88% | 10% | met |
| A->Y positive_unate | rise_transition | 1.96% | 10% | met |
| A->Y positive_unate | fall_transition | 2.82% | 10% | met |
| B->Y negative_unate | cell_rise | 2.39% | 10% | met |
| B->Y negative_unate | cell_fall | 1.48% | 10% | met |
| B->Y negative_unate | rise_transition | 3.33% | 10% | met |
| B->Y negative_unate | fall_transition | 2.40% | 10% | met |
| B->Y positive_unate | cell_rise | 1.55% | 10% | met |
| B->Y positive_unate | cell_fall | 3.38% | 10% | met |
| B->Y positive_unate | rise_transition | 1.88% | 10% | met |
| B->Y positive_unate | fall_transition | 2.57% | 10% | met |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__xnor2_1_c.png` in the build folder.

### View cc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A->Y negative_unate | cell_rise | 0.62% | 10% | met |
| A->Y negative_unate | cell_fall | 1.26% | 10% | met |
| A->Y negative_unate | rise_transition | 3.07% | 10% | met |
| A->Y negative_unate | fall_transition | 1.69% | 10% | met |
| A->Y positive_unate | cell_rise | 1.68% | 10% | met |
| A->Y positive_unate | cell_fall | 0.73% | 10% | met |
| A->Y positive_unate | rise_transition | 1.68% | 10% | met |
| A->Y positive_unate | fall_transition | 3.12% | 10% | met |
| B->Y negative_unate | cell_rise | 2.33% | 10% | met |
| B->Y negative_unate | cell_fall | 1.07% | 10% | met |
| B->Y negative_unate | rise_transition | 3.08% | 10% | met |
| B->Y negative_unate | fall_transition | 2.45% | 10% | met |
| B->Y positive_unate | cell_rise | 1.99% | 10% | met |
| B->Y positive_unate | cell_fall | 1.07% | 10% | met |
| B->Y positive_unate | rise_transition | 1.84% | 10% | met |
| B->Y positive_unate | fall_transition | 1.98% | 10% | met |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__xnor2_1_cc.png` in the build folder.

### View rcc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A->Y negative_unate | cell_rise | 0.96% | 10% | met |
| A->Y negative_unate | cell_fall | 0.83% | 10% | met |
| A->Y negative_unate | rise_transition | 3.26% | 10% | met |
| A->Y negative_unate | fall_transition | 0.75% | 10% | met |
| A->Y positive_unate | cell_rise | 3.66% | 10% | met |
| A->Y positive_unate | cell_fall | 1.12% | 10% | met |
| A->Y positive_unate | rise_transition | 1.30% | 10% | met |
| A->Y positive_unate | fall_transition | 4.40% | 10% | met |
| B->Y negative_unate | cell_rise | 2.68% | 10% | met |
| B->Y negative_unate | cell_fall | 1.94% | 10% | met |
| B->Y negative_unate | rise_transition | 3.32% | 10% | met |
| B->Y negative_unate | fall_transition | 3.72% | 10% | met |
| B->Y positive_unate | cell_rise | 3.74% | 10% | met |
| B->Y positive_unate | cell_fall | 1.52% | 10% | met |
| B->Y positive_unate | rise_transition | 1.30% | 10% | met |
| B->Y positive_unate | fall_transition | 0.82% | 10% | met |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__xnor2_1_rcc.png` in the build folder.

## Gates per view

| view | gate | checks | missed | worst error / limit |
|---|---|---|---|---|
| plain | §3.2 | 4 | 0 | 0.00 |
| plain | §9.1 | 16 | 0 | 0.84 |
| plain | §9.2 | 256 | 6 | 0.80 |
| plain | §10.1 | 48 | 6 | 1.53 |
| plain | §10.2 | 158 | 0 | 0.40 |
| plain | §10.3 | 316 | 0 | 0.86 |
| c | §3.2 | 4 | 0 | 0.00 |
| c | §9.1 | 16 | 0 | 0.35 |
| c | §9.2 | 244 | 0 | 0.95 |
| c | §10.1 | 48 | 2 | 1.38 |
| c | §10.2 | 125 | 0 | 0.21 |
| c | §10.3 | 250 | 0 | 0.84 |
| cc | §3.2 | 4 | 0 | 0.00 |
| cc | §9.1 | 16 | 0 | 0.31 |
| cc | §9.2 | 244 | 0 | 0.90 |
| cc | §10.1 | 48 | 5 | 1.58 |
| cc | §10.2 | 125 | 0 | 0.18 |
| cc | §10.3 | 250 | 0 | 0.93 |
| rcc | §3.2 | 4 | 0 | 0.00 |
| rcc | §9.1 | 16 | 0 | 0.44 |
| rcc | §9.2 | 242 | 0 | 0.85 |
| rcc | §10.1 | 48 | 7 | 1.60 |
| rcc | §10.2 | 129 | 0 | 0.26 |
| rcc | §10.3 | 258 | 0 | 0.78 |

### The libraries as written (§9.5)

Each written library read back from its file and judged again by every gate of the entry types it holds, against the direct runs made for the candidate (§9.2 under ccs_ceff: the whole file in one OpenSTA run, each instance tied to its group's state; §6.2: pin capacitances against direct runs, max_capacitance and max_transition against the least last index). A miss here ends the main job with an error; the rows below are of a run that ended.

| view | gate | checks | missed | worst (of limit) |
|---|---|---|---|---|
| plain | §3.2 | 4 | 0 | 0.00 |
| plain | §6.1 | 2 | 0 | 0.00 |
| plain | §6.2 | 8 | 0 | 0.01 |
| plain | §9.1 | 16 | 0 | 0.84 |
| plain | §9.2 | 80 | 0 | 0.63 |
| c | §3.2 | 4 | 0 | 0.00 |
| c | §6.1 | 2 | 0 | 0.00 |
| c | §6.2 | 8 | 0 | 0.00 |
| c | §9.1 | 16 | 0 | 0.35 |
| c | §9.2 | 80 | 0 | 0.65 |
| c | §10.1 | 24 | 0 | 0.80 |
| cc | §3.2 | 4 | 0 | 0.00 |
| cc | §6.1 | 2 | 0 | 0.00 |
| cc | §6.2 | 8 | 0 | 0.01 |
| cc | §9.1 | 16 | 0 | 0.31 |
| cc | §9.2 | 80 | 0 | 0.65 |
| rcc | §3.2 | 4 | 0 | 0.00 |
| rcc | §6.1 | 2 | 0 | 0.00 |
| rcc | §6.2 | 8 | 0 | 0.01 |
| rcc | §9.1 | 16 | 0 | 0.44 |
| rcc | §9.2 | 80 | 0 | 0.65 |
- view plain: 20 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view c: 42 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view cc: 44 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view rcc: 48 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)

## Output current vectors (§6.1, §9.2 under ccs_ceff)

Each arc edge's vectors sit on a grid of their own, chosen smallest first so that an emulation of OpenSTA's interpolation (obtrace.char.ccs) misses the characterisation sweep by at most the margin below, as a fraction of §9.2's bound. Measured: OpenSTA (ccs_ceff) against ngspice on a pi load at §9.2's fixed points, points of the vector grid's own intervals (its last ones included) and the emulation's worst spots; a point counts only where its delay and slew did not move when every NLDM table was scaled (timed from the vectors).

| view | arc edge | grid | slews (ns) | loads (pF) | margin | emulated worst | measured worst | points (from vectors) | in the library |
|---|---|---|---|---|---|---|---|---|---|
| plain | A->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.79 | 0.79 | 11 (11) | no |
| plain | A->Y negative_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.78 | 0.73 | 10 (10) | no |
| plain | A->Y positive_unate fall | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.73 | 0.43 | 10 (8) | no |
| plain | A->Y positive_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.75 | 0.66 | 11 (11) | no |
| plain | B->Y negative_unate fall | 6x6 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.74 | 0.74 | 12 (12) | no |
| plain | B->Y negative_unate rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.73 | 0.76 | 12 (12) | no |
| plain | B->Y positive_unate fall | 3x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.77 | 0.73 | 11 (10) | no |
| plain | B->Y positive_unate rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.74 | 0.80 | 11 (11) | no |
| c | A->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.64 | 0.64 | 12 (12) | no |
| c | A->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.65 | 0.60 | 10 (10) | no |
| c | A->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.79 | 0.83 | 9 (9) | no |
| c | A->Y positive_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.77 | 0.72 | 10 (10) | no |
| c | B->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.74 | 0.73 | 11 (11) | no |
| c | B->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.78 | 0.75 | 11 (11) | no |
| c | B->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.77 | 0.95 | 9 (9) | no |
| c | B->Y positive_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.61 | 0.61 | 10 (10) | no |
| cc | A->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.75 | 0.72 | 11 (11) | no |
| cc | A->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.63 | 0.62 | 10 (10) | no |
| cc | A->Y positive_unate fall | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.66 | 0.81 | 10 (10) | no |
| cc | A->Y positive_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.76 | 0.72 | 10 (10) | no |
| cc | B->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.71 | 0.73 | 11 (11) | no |
| cc | B->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.78 | 0.75 | 11 (11) | no |
| cc | B->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.76 | 0.90 | 9 (9) | no |
| cc | B->Y positive_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.61 | 0.59 | 10 (10) | no |
| rcc | A->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.74 | 0.74 | 11 (11) | no |
| rcc | A->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.62 | 0.61 | 10 (10) | no |
| rcc | A->Y positive_unate fall | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.64 | 0.82 | 10 (10) | no |
| rcc | A->Y positive_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.73 | 0.72 | 10 (10) | no |
| rcc | B->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.72 | 0.72 | 11 (11) | no |
| rcc | B->Y negative_unate rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.68 | 0.67 | 10 (10) | no |
| rcc | B->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.78 | 0.85 | 9 (9) | no |
| rcc | B->Y positive_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07307 | 0.80 | 0.62 | 0.56 | 10 (10) | no |

## Files written (§6.3)

Each file's bytes by what they hold (obtrace.liberty.budget, read from the file as written): NLDM tables, CCS vectors, receiver tables, templates, comments, whitespace (indentation and line breaks) and the rest (header, pins, timing group heads). The form is how the writer spelled the file (obtrace.liberty.writer.Form): full, or what it gave up on form where the full text did not fit the bound (a table's indices left to its template, no indentation, fewer digits of table values), before any content was left out.

| view | bytes | NLDM | vectors | receiver | templates | comments | whitespace | other | form | arcs written | vectors written |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | 17471 | 10503 | 0 | 0 | 267 | 1321 | 3273 | 2107 | full | 4 | 0 |
| c | 18403 | 10394 | 0 | 839 | 408 | 1203 | 3453 | 2106 | full | 4 | 0 |
| cc | 17332 | 10379 | 0 | 0 | 267 | 1307 | 3273 | 2106 | full | 4 | 0 |
| rcc | 17617 | 10378 | 0 | 0 | 267 | 1591 | 3273 | 2108 | full | 4 | 0 |

## Left out of the written libraries (§9.5)

- view plain: output_current vectors of arc A->Y positive_unate: §9.2 error 0.00042 against 0.003015 (plain A->Y positive_unate fall under ccs_ceff (each group alone) at slew 0.01518 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.70 of the bound)): delay (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0730696 pF: OpenSTA times it from NLDM))
- view plain: output_current vectors of arc B->Y positive_unate: §9.2 error 0.0002858 against 0.002897 (plain B->Y positive_unate fall under ccs_ceff (each group alone) at slew 0.01518 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.72 of the bound)): delay (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0730696 pF: OpenSTA times it from NLDM))
- view plain: receiver A fall: §10.1 error 0.03014 against 0.02645 (plain pin A fall, source slew 0.2823 ns through 7.399e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 3.66 fF over the tenth of the swing before the delay threshold and 4.1 fF after it, against receiver_capacitance1 3.37 fF (20-50%) and receiver_capacitance2 4.26 fF (50-80%); under this drive the pin took 3.37 fF (20-50%) and 4.78 fF (50-80%), the tables at its slew of 0.4988 ns give 3.38 and 4.54 fF)
- view plain: receiver A rise: §10.1 error 0.003422 against 0.00223 (plain pin A rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.65 fF over the tenth of the swing before the delay threshold and 4.25 fF after it, against receiver_capacitance1 4.12 fF (20-50%) and receiver_capacitance2 4.04 fF (50-80%); under this drive the pin took 4.14 fF (20-50%) and 4.02 fF (50-80%), the tables at its slew of 0.2831 ns give 4.12 and 4.04 fF)
- view plain: receiver B fall: §10.1 error 0.006133 against 0.00468 (plain pin B fall, source slew 0.05313 ns through 1.411e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 3.61 fF over the tenth of the swing before the delay threshold and 3.83 fF after it, against receiver_capacitance1 3.33 fF (20-50%) and receiver_capacitance2 3.87 fF (50-80%); under this drive the pin took 3.31 fF (20-50%) and 4.23 fF (50-80%), the tables at its slew of 0.08747 ns give 3.34 and 3.98 fF)
- view plain: receiver B rise: §10.1 error 0.002929 against 0.00209 (plain pin B rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.25 fF over the tenth of the swing before the delay threshold and 4.27 fF after it, against receiver_capacitance1 3.89 fF (20-50%) and receiver_capacitance2 3.59 fF (50-80%); under this drive the pin took 3.91 fF (20-50%) and 3.57 fF (50-80%), the tables at its slew of 0.2807 ns give 3.89 and 3.59 fF)
- view plain: output_current vectors of arc A->Y negative_unate: §9.2 error 6.63e-05 against 0.0029 (plain A->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: output_current vectors of arc B->Y negative_unate: §9.2 error 0.004619 against 0.002 (plain B->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): slew (timed from NLDM: the result moved with the NLDM tables))
- view c: receiver A fall: §10.1 error 0.03548 against 0.02578 (c pin A fall, source slew 0.2823 ns through 6.351e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.3 fF over the tenth of the swing before the delay threshold and 4.7 fF after it, against receiver_capacitance1 4.02 fF (20-50%) and receiver_capacitance2 4.79 fF (50-80%); under this drive the pin took 4.02 fF (20-50%) and 5.29 fF (50-80%), the tables at its slew of 0.4801 ns give 4.02 and 4.95 fF)
- view c: receiver A rise: §10.1 error 0.002661 against 0.002498 (c pin A rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.2 fF over the tenth of the swing before the delay threshold and 4.85 fF after it, against receiver_capacitance1 4.74 fF (20-50%) and receiver_capacitance2 4.67 fF (50-80%); under this drive the pin took 4.75 fF (20-50%) and 4.65 fF (50-80%), the tables at its slew of 0.2841 ns give 4.74 and 4.67 fF)
- view c: output_current vectors of arc A->Y positive_unate: §9.2 error 0.228 against 0.006401 (c A->Y positive_unate rise under ccs_ceff (the library as written) at slew 1.075 ns, RC 500 ohm with 0.002899+0.006764 pF (table grid: slew interval 5, load interval 3): slew)
- view c: output_current vectors of arc B->Y negative_unate: §9.2 error 0.008597 against 0.00231 (c B->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): slew)
- view c: output_current vectors of arc B->Y positive_unate: §9.2 error 0.1644 against 0.002747 (c B->Y positive_unate rise under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0005152+0.001202 pF (emulation's worst spot (0.59 of the bound)): slew)
- view c: output_current vectors of arc A->Y negative_unate: §9.2 error 0.0004656 against 0.003378 (c A->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view cc: receiver A fall: §10.1 error 0.04127 against 0.02617 (cc pin A fall, source slew 0.2823 ns through 6.31e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.3 fF over the tenth of the swing before the delay threshold and 4.71 fF after it, against receiver_capacitance1 4.01 fF (20-50%) and receiver_capacitance2 4.83 fF (50-80%); under this drive the pin took 4.02 fF (20-50%) and 5.43 fF (50-80%), the tables at its slew of 0.4821 ns give 4.02 and 5.02 fF)
- view cc: receiver A rise: §10.1 error 0.002665 against 0.002497 (cc pin A rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.2 fF over the tenth of the swing before the delay threshold and 4.92 fF after it, against receiver_capacitance1 4.74 fF (20-50%) and receiver_capacitance2 4.78 fF (50-80%); under this drive the pin took 4.75 fF (20-50%) and 4.76 fF (50-80%), the tables at its slew of 0.2852 ns give 4.74 and 4.77 fF)
- view cc: receiver B fall: §10.1 error 0.00415 against 0.003456 (cc pin B fall, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.39 fF over the tenth of the swing before the delay threshold and 4.61 fF after it, against receiver_capacitance1 4.11 fF (20-50%) and receiver_capacitance2 4.58 fF (50-80%); under this drive the pin took 4.27 fF (20-50%) and 5.23 fF (50-80%), the tables at its slew of 0.06497 ns give 4.27 and 4.9 fF)
- view cc: receiver B rise: §10.1 error 0.00322 against 0.002263 (cc pin B rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.64 fF over the tenth of the swing before the delay threshold and 5.24 fF after it, against receiver_capacitance1 4.2 fF (20-50%) and receiver_capacitance2 5.9 fF (50-80%); under this drive the pin took 4.22 fF (20-50%) and 5.95 fF (50-80%), the tables at its slew of 0.2997 ns give 4.21 and 5.9 fF)
- view cc: output_current vectors of arc A->Y positive_unate: §9.2 error 0.2268 against 0.00644 (cc A->Y positive_unate rise under ccs_ceff (the library as written) at slew 1.075 ns, RC 500 ohm with 0.002899+0.006764 pF (table grid: slew interval 5, load interval 3): slew)
- view cc: output_current vectors of arc B->Y negative_unate: §9.2 error 0.00823 against 0.002307 (cc B->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): slew)
- view cc: output_current vectors of arc B->Y positive_unate: §9.2 error 0.1626 against 0.002808 (cc B->Y positive_unate rise under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0005152+0.001202 pF (emulation's worst spot (0.58 of the bound)): slew)
- view cc: output_current vectors of arc A->Y negative_unate: §9.2 error 0.0004552 against 0.003387 (cc A->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view rcc: receiver A fall: §10.1 error 0.04191 against 0.0262 (rcc pin A fall, source slew 0.2823 ns through 6.317e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.3 fF over the tenth of the swing before the delay threshold and 4.7 fF after it, against receiver_capacitance1 4.01 fF (20-50%) and receiver_capacitance2 4.82 fF (50-80%); under this drive the pin took 4.01 fF (20-50%) and 5.44 fF (50-80%), the tables at its slew of 0.4822 ns give 4.02 and 5.02 fF)
- view rcc: receiver A rise: §10.1 error 0.002654 against 0.002493 (rcc pin A rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.19 fF over the tenth of the swing before the delay threshold and 4.94 fF after it, against receiver_capacitance1 4.73 fF (20-50%) and receiver_capacitance2 4.78 fF (50-80%); under this drive the pin took 4.74 fF (20-50%) and 4.76 fF (50-80%), the tables at its slew of 0.2852 ns give 4.73 and 4.78 fF)
- view rcc: receiver B fall: §10.1 error 0.005048 against 0.003486 (rcc pin B fall, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.18 fF over the tenth of the swing before the delay threshold and 4.45 fF after it, against receiver_capacitance1 3.99 fF (20-50%) and receiver_capacitance2 4.54 fF (50-80%); under this drive the pin took 4.3 fF (20-50%) and 5.28 fF (50-80%), the tables at its slew of 0.06468 ns give 4.25 and 4.88 fF)
- view rcc: receiver B rise: §10.1 error 0.003215 against 0.00226 (rcc pin B rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.63 fF over the tenth of the swing before the delay threshold and 5.23 fF after it, against receiver_capacitance1 4.19 fF (20-50%) and receiver_capacitance2 5.88 fF (50-80%); under this drive the pin took 4.22 fF (20-50%) and 5.94 fF (50-80%), the tables at its slew of 0.2996 ns give 4.2 and 5.88 fF)
- view rcc: output_current vectors of arc A->Y positive_unate: §9.2 error 0.2256 against 0.006504 (rcc A->Y positive_unate rise under ccs_ceff (the library as written) at slew 1.075 ns, RC 500 ohm with 0.002899+0.006764 pF (table grid: slew interval 5, load interval 3): slew)
- view rcc: output_current vectors of arc B->Y negative_unate: §9.2 error 0.009833 against 0.002341 (rcc B->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): slew)
- view rcc: output_current vectors of arc B->Y positive_unate: §9.2 error 0.1786 against 0.003185 (rcc B->Y positive_unate rise under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0007774+0.001814 pF (emulation's worst spot (0.55 of the bound)): slew)
- view rcc: output_current vectors of arc A->Y negative_unate: §9.2 error 0.0004933 against 0.003477 (rcc A->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001273+0.002971 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))

# Cell sky130_fd_sc_hd__mux2i_1

## Sweep

Each arc is swept on its grid and the midpoints of its intervals (full), or on every load of that but only the grid slews and the midpoints of the last slew intervals (reduced) where the full sweep of the plain view shows that tables fitted to the reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). Worst error at the midpoints left out, as a fraction of §9.2's bound:

| arc | worst | where | sweep of the other views |
|---|---|---|---|
| A0->Y negative_unate | 0.68 | rise input, {'A1': 1, 'S': 0} delay, at slew 0.1859 load 0.003888 | reduced |
| A1->Y negative_unate | 0.68 | rise input, {'A0': 1, 'S': 1} delay, at slew 0.1859 load 0.003888 | reduced |
| S->Y negative_unate | 0.56 | rise input, {'A0': 0, 'A1': 1} delay, at slew 0.1859 load 0.0007536 | reduced |
| S->Y positive_unate | 0.25 | rise input, {'A0': 1, 'A1': 0} delay, at slew 0.1859 load 0.0005 | reduced |

## Model file (§2.1)

Chosen: `libs.tech/combined/sky130.lib.spice`. Arc tables of sky130_fd_sc_hd__mux2i_1 within §9.1's limit, with each file:

- `libs.tech/combined/sky130.lib.spice`: plain 16 of 16, c 15 of 16, cc 16 of 16, rcc 12 of 16
- `libs.tech/ngspice/sky130.lib.spice`: plain 11 of 16, c 9 of 16, cc 9 of 16, rcc 16 of 16

The kit median of every arc table with each file:

| table | `libs.tech/combined/sky130.lib.spice` | `libs.tech/ngspice/sky130.lib.spice` |
|---|---|---|
| c A0->Y negative_unate cell_fall | 4.5% | 17.1% |
| c A0->Y negative_unate cell_rise | 8.1% | 1.4% |
| c A0->Y negative_unate fall_transition | 2.9% | 19.3% |
| c A0->Y negative_unate rise_transition | 8.8% | 1.8% |
| c A1->Y negative_unate cell_fall | 5.1% | 18.2% |
| c A1->Y negative_unate cell_rise | 4.1% | 3.1% |
| c A1->Y negative_unate fall_transition | 4.3% | 21.3% |
| c A1->Y negative_unate rise_transition | 4.6% | 4.5% |
| c S->Y negative_unate cell_fall | 2.7% | 14.3% |
| c S->Y negative_unate cell_rise | 12.7% | 6.9% |
| c S->Y negative_unate fall_transition | 3.1% | 18.7% |
| c S->Y negative_unate rise_transition | 8.8% | 2.7% |
| c S->Y positive_unate cell_fall | 6.0% | 9.0% |
| c S->Y positive_unate cell_rise | 1.8% | 7.7% |
| c S->Y positive_unate fall_transition | 3.6% | 20.3% |
| c S->Y positive_unate rise_transition | 6.4% | 4.6% |
| cc A0->Y negative_unate cell_fall | 4.0% | 16.7% |
| cc A0->Y negative_unate cell_rise | 8.4% | 1.5% |
| cc A0->Y negative_unate fall_transition | 3.6% | 19.7% |
| cc A0->Y negative_unate rise_transition | 8.5% | 1.8% |
| cc A1->Y negative_unate cell_fall | 4.0% | 17.7% |
| cc A1->Y negative_unate cell_rise | 4.3% | 2.5% |
| cc A1->Y negative_unate fall_transition | 6.1% | 21.8% |
| cc A1->Y negative_unate rise_transition | 4.2% | 5.2% |
| cc S->Y negative_unate cell_fall | 5.9% | 17.6% |
| cc S->Y negative_unate cell_rise | 7.8% | 1.5% |
| cc S->Y negative_unate fall_transition | 6.3% | 22.7% |
| cc S->Y negative_unate rise_transition | 8.5% | 2.7% |
| cc S->Y positive_unate cell_fall | 7.2% | 8.5% |
| cc S->Y positive_unate cell_rise | 1.7% | 7.7% |
| cc S->Y positive_unate fall_transition | 3.9% | 20.5% |
| cc S->Y positive_unate rise_transition | 5.7% | 5.2% |
| plain A0->Y negative_unate cell_fall | 10.1% | 22.0% |
| plain A0->Y negative_unate cell_rise | 4.7% | 6.5% |
| plain A0->Y negative_unate fall_transition | 10.1% | 23.1% |
| plain A0->Y negative_unate rise_transition | 6.3% | 10.8% |
| plain A1->Y negative_unate cell_fall | 14.4% | 24.9% |
| plain A1->Y negative_unate cell_rise | 6.9% | 11.0% |
| plain A1->Y negative_unate fall_transition | 13.5% | 25.2% |
| plain A1->Y negative_unate rise_transition | 7.7% | 13.7% |
| plain S->Y negative_unate cell_fall | 16.3% | 26.1% |
| plain S->Y negative_unate cell_rise | 5.1% | 7.7% |
| plain S->Y negative_unate fall_transition | 10.8% | 25.4% |
| plain S->Y negative_unate rise_transition | 5.4% | 9.6% |
| plain S->Y positive_unate cell_fall | 8.9% | 17.6% |
| plain S->Y positive_unate cell_rise | 20.9% | 26.7% |
| plain S->Y positive_unate fall_transition | 14.4% | 26.4% |
| plain S->Y positive_unate rise_transition | 7.7% | 17.2% |
| rcc A0->Y negative_unate cell_fall | 0.9% | 4.7% |
| rcc A0->Y negative_unate cell_rise | 10.6% | 9.5% |
| rcc A0->Y negative_unate fall_transition | 1.5% | 3.7% |
| rcc A0->Y negative_unate rise_transition | 11.0% | 8.4% |
| rcc A1->Y negative_unate cell_fall | 1.4% | 4.6% |
| rcc A1->Y negative_unate cell_rise | 4.8% | 1.8% |
| rcc A1->Y negative_unate fall_transition | 2.5% | 4.6% |
| rcc A1->Y negative_unate rise_transition | 4.6% | 1.6% |
| rcc S->Y negative_unate cell_fall | 2.9% | 6.5% |
| rcc S->Y negative_unate cell_rise | 10.3% | 9.6% |
| rcc S->Y negative_unate fall_transition | 2.4% | 4.8% |
| rcc S->Y negative_unate rise_transition | 11.0% | 8.4% |
| rcc S->Y positive_unate cell_fall | 9.8% | 8.5% |
| rcc S->Y positive_unate cell_rise | 2.3% | 2.3% |
| rcc S->Y positive_unate fall_transition | 1.6% | 5.0% |
| rcc S->Y positive_unate rise_transition | 6.3% | 1.6% |

## The rcc view of each model file (§4.1)

Resistance is extracted only where the model file does not hold it. Each file's devices were read by ngspice (one operating point of each distinct device as Magic wrote it; source/drain resistance rsh x nrs and rsh x nrd); the rcc view of that file was extracted with a copy of the kit's tech file in which the layers the file holds have no resistance, and each resistor was split by layer by two more Magic runs a layer (its value scaled up and down). Both views passed LVS and §4.3.

| | `libs.tech/combined/sky130.lib.spice` (view rcc) | `libs.tech/ngspice/sky130.lib.spice` (view rcc-ngspice) |
|---|---|---|
| devices read | pfet_01v8_hvt w 1 um: rsh 1850, nrs 0.14, Rs 259 ohm; nfet_01v8 w 0.65 um: rsh 580.6, nrs 0.2154, Rs 125 ohm | pfet_01v8_hvt w 1 um: rsh 1, nrs 0, Rs 0 ohm; nfet_01v8 w 0.65 um: rsh 1, nrs 0, Rs 0 ohm |
| source/drain resistance in the model | yes | none |
| not extracted | diffusion, licon_diffusion, well | diffusion, well |
| diffusion (ohm) | 0.0 | 0.0 |
| li1 (ohm) | 711.5 | 738.6 |
| licon_diffusion (ohm) | 0.0 | 3636.1 |
| licon_poly (ohm) | 608.0 | 608.0 |
| mcon (ohm) | 19.3 | 19.4 |
| met1 (ohm) | 1.5 | 1.5 |
| poly (ohm) | 3726.3 | 3726.3 |
| well (ohm) | 0.0 | 0.0 |
| all resistors (ohm) | 5066.6 | 8729.9 |

## Kit median per arc table (§9.1)

Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).

Every arc table, one column a view (a median past its view's limit in bold):

| arc | table | plain | c | cc | rcc |
|---|---|---|---|---|---|
| A0->Y negative_unate | cell_fall | 10.1% | 4.5% | 4.0% | 0.9% |
| A0->Y negative_unate | cell_rise | 4.7% | 8.1% | 8.4% | **10.6%** |
| A0->Y negative_unate | fall_transition | 10.1% | 2.9% | 3.6% | 1.5% |
| A0->Y negative_unate | rise_transition | 6.3% | 8.8% | 8.5% | **11.0%** |
| A1->Y negative_unate | cell_fall | 14.4% | 5.1% | 4.0% | 1.4% |
| A1->Y negative_unate | cell_rise | 6.9% | 4.1% | 4.3% | 4.8% |
| A1->Y negative_unate | fall_transition | 13.5% | 4.3% | 6.1% | 2.5% |
| A1->Y negative_unate | rise_transition | 7.7% | 4.6% | 4.2% | 4.6% |
| S->Y negative_unate | cell_fall | 16.3% | 2.7% | 5.9% | 2.9% |
| S->Y negative_unate | cell_rise | 5.1% | **12.7%** | 7.8% | **10.3%** |
| S->Y negative_unate | fall_transition | 10.8% | 3.1% | 6.3% | 2.4% |
| S->Y negative_unate | rise_transition | 5.4% | 8.8% | 8.5% | **11.0%** |
| S->Y positive_unate | cell_fall | 8.9% | 6.0% | 7.2% | 9.8% |
| S->Y positive_unate | cell_rise | 20.9% | 1.8% | 1.7% | 2.3% |
| S->Y positive_unate | fall_transition | 14.4% | 3.6% | 3.9% | 1.6% |
| S->Y positive_unate | rise_transition | 7.7% | 6.4% | 5.7% | 6.3% |

### View plain

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A0->Y negative_unate | cell_rise | 4.73% | 25% | met |
| A0->Y negative_unate | cell_fall | 10.09% | 25% | met |
| A0->Y negative_unate | rise_transition | 6.31% | 25% | met |
| A0->Y negative_unate | fall_transition | 10.13% | 25% | met |
| A1->Y negative_unate | cell_rise | 6.87% | 25% | met |
| A1->Y negative_unate | cell_fall | 14.44% | 25% | met |
| A1->Y negative_unate | rise_transition | 7.67% | 25% | met |
| A1->Y negative_unate | fall_transition | 13.46% | 25% | met |
| S->Y negative_unate | cell_rise | 5.12% | 25% | met |
| S->Y negative_unate | cell_fall | 16.33% | 25% | met |
| S->Y negative_unate | rise_transition | 5.44% | 25% | met |
| S->Y negative_unate | fall_transition | 10.85% | 25% | met |
| S->Y positive_unate | cell_rise | 20.87% | 25% | met |
| S->Y positive_unate | cell_fall | 8.94% | 25% | met |
| S->Y positive_unate | rise_transition | 7.70% | 25% | met |
| S->Y positive_unate | fall_transition | 14.43% | 25% | met |
| A0->Y negative_unate when A1&!S | all | no reference group: held to §9.2 alone | | |
| A0->Y negative_unate when !A1&!S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when A0&S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when !A0&S | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__mux2i_1_plain.png` in the build folder.

### View c

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A0->Y negative_unate | cell_rise | 8.12% | 10% | met |
| A0->Y negative_unate | cell_fall | 4.48% | 10% | met |
| A0->Y negative_unate | rise_transition | 8.79% | 10% | met |
| A0->Y negative_unate | fall_transition | 2.89% | 10% | met |
| A1->Y negative_unate | cell_rise | 4.08% | 10% | met |
| A1->Y negative_unate | cell_fall | 5.10% | 10% | met |
| A1->Y negative_unate | rise_transition | 4.55% | 10% | met |
| A1->Y negative_unate | fall_transition | 4.35% | 10% | met |
| S->Y negative_unate | cell_rise | 12.71% | 10% | MISSED |
| S->Y negative_unate | cell_fall | 2.68% | 10% | met |
| S->Y negative_unate | rise_transition | 8.78% | 10% | met |
| S->Y negative_unate | fall_transition | 3.06% | 10% | met |
| S->Y positive_unate | cell_rise | 1.82% | 10% | met |
| S->Y positive_unate | cell_fall | 5.98% | 10% | met |
| S->Y positive_unate | rise_transition | 6.45% | 10% | met |
| S->Y positive_unate | fall_transition | 3.64% | 10% | met |
| A0->Y negative_unate when A1&!S | all | no reference group: held to §9.2 alone | | |
| A0->Y negative_unate when !A1&!S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when A0&S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when !A0&S | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__mux2i_1_c.png` in the build folder.

### View cc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A0->Y negative_unate | cell_rise | 8.42% | 10% | met |
| A0->Y negative_unate | cell_fall | 3.98% | 10% | met |
| A0->Y negative_unate | rise_transition | 8.52% | 10% | met |
| A0->Y negative_unate | fall_transition | 3.63% | 10% | met |
| A1->Y negative_unate | cell_rise | 4.35% | 10% | met |
| A1->Y negative_unate | cell_fall | 4.03% | 10% | met |
| A1->Y negative_unate | rise_transition | 4.23% | 10% | met |
| A1->Y negative_unate | fall_transition | 6.08% | 10% | met |
| S->Y negative_unate | cell_rise | 7.81% | 10% | met |
| S->Y negative_unate | cell_fall | 5.86% | 10% | met |
| S->Y negative_unate | rise_transition | 8.51% | 10% | met |
| S->Y negative_unate | fall_transition | 6.31% | 10% | met |
| S->Y positive_unate | cell_rise | 1.75% | 10% | met |
| S->Y positive_unate | cell_fall | 7.19% | 10% | met |
| S->Y positive_unate | rise_transition | 5.72% | 10% | met |
| S->Y positive_unate | fall_transition | 3.91% | 10% | met |
| A0->Y negative_unate when A1&!S | all | no reference group: held to §9.2 alone | | |
| A0->Y negative_unate when !A1&!S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when A0&S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when !A0&S | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__mux2i_1_cc.png` in the build folder.

### View rcc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A0->Y negative_unate | cell_rise | 10.61% | 10% | MISSED |
| A0->Y negative_unate | cell_fall | 0.92% | 10% | met |
| A0->Y negative_unate | rise_transition | 11.03% | 10% | MISSED |
| A0->Y negative_unate | fall_transition | 1.48% | 10% | met |
| A1->Y negative_unate | cell_rise | 4.77% | 10% | met |
| A1->Y negative_unate | cell_fall | 1.36% | 10% | met |
| A1->Y negative_unate | rise_transition | 4.63% | 10% | met |
| A1->Y negative_unate | fall_transition | 2.51% | 10% | met |
| S->Y negative_unate | cell_rise | 10.28% | 10% | MISSED |
| S->Y negative_unate | cell_fall | 2.94% | 10% | met |
| S->Y negative_unate | rise_transition | 11.02% | 10% | MISSED |
| S->Y negative_unate | fall_transition | 2.42% | 10% | met |
| S->Y positive_unate | cell_rise | 2.31% | 10% | met |
| S->Y positive_unate | cell_fall | 9.78% | 10% | met |
| S->Y positive_unate | rise_transition | 6.32% | 10% | met |
| S->Y positive_unate | fall_transition | 1.59% | 10% | met |
| A0->Y negative_unate when A1&!S | all | no reference group: held to §9.2 alone | | |
| A0->Y negative_unate when !A1&!S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when A0&S | all | no reference group: held to §9.2 alone | | |
| A1->Y negative_unate when !A0&S | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__mux2i_1_rcc.png` in the build folder.

## Gates per view

| view | gate | checks | missed | worst error / limit |
|---|---|---|---|---|
| plain | §3.2 | 8 | 0 | 0.00 |
| plain | §9.1 | 16 | 0 | 0.83 |
| plain | §9.2 | 524 | 0 | 0.83 |
| plain | §10.1 | 72 | 14 | 3.92 |
| plain | §10.2 | 401 | 0 | 0.23 |
| plain | §10.3 | 802 | 0 | 0.79 |
| c | §3.2 | 8 | 0 | 0.00 |
| c | §9.1 | 16 | 1 | 1.27 |
| c | §9.2 | 504 | 2 | 0.86 |
| c | §10.1 | 72 | 7 | 4.17 |
| c | §10.2 | 341 | 0 | 0.19 |
| c | §10.3 | 682 | 0 | 0.85 |
| cc | §3.2 | 8 | 0 | 0.00 |
| cc | §9.1 | 16 | 0 | 0.85 |
| cc | §9.2 | 504 | 4 | 0.83 |
| cc | §10.1 | 72 | 12 | 4.39 |
| cc | §10.2 | 341 | 0 | 0.26 |
| cc | §10.3 | 682 | 0 | 0.85 |
| rcc | §3.2 | 8 | 0 | 0.00 |
| rcc | §9.1 | 16 | 4 | 1.10 |
| rcc | §9.2 | 506 | 4 | 0.80 |
| rcc | §10.1 | 72 | 15 | 4.45 |
| rcc | §10.2 | 345 | 0 | 0.22 |
| rcc | §10.3 | 690 | 0 | 0.80 |

### The libraries as written (§9.5)

Each written library read back from its file and judged again by every gate of the entry types it holds, against the direct runs made for the candidate (§9.2 under ccs_ceff: the whole file in one OpenSTA run, each instance tied to its group's state; §6.2: pin capacitances against direct runs, max_capacitance and max_transition against the least last index). A miss here ends the main job with an error; the rows below are of a run that ended.

| view | gate | checks | missed | worst (of limit) |
|---|---|---|---|---|
| plain | §3.2 | 4 | 0 | 0.00 |
| plain | §6.1 | 2 | 0 | 0.00 |
| plain | §6.2 | 11 | 0 | 0.00 |
| plain | §9.1 | 16 | 0 | 0.83 |
| plain | §9.2 | 172 | 0 | 0.73 |
| plain | §10.2 | 104 | 0 | 0.23 |
| plain | §10.3 | 208 | 0 | 0.79 |
| c | §3.2 | 3 | 0 | 0.00 |
| c | §6.1 | 2 | 0 | 0.00 |
| c | §6.2 | 11 | 0 | 0.02 |
| c | §9.1 | 12 | 0 | 0.88 |
| c | §9.2 | 188 | 0 | 0.86 |
| c | §10.2 | 104 | 0 | 0.16 |
| c | §10.3 | 208 | 0 | 0.85 |
| cc | §3.2 | 4 | 0 | 0.00 |
| cc | §6.1 | 2 | 0 | 0.00 |
| cc | §6.2 | 11 | 0 | 0.01 |
| cc | §9.1 | 16 | 0 | 0.85 |
| cc | §9.2 | 170 | 0 | 0.76 |
| cc | §10.2 | 90 | 0 | 0.17 |
| cc | §10.3 | 180 | 0 | 0.85 |
| rcc | §3.2 | 2 | 0 | 0.00 |
| rcc | §6.1 | 2 | 0 | 0.00 |
| rcc | §6.2 | 11 | 0 | 0.03 |
| rcc | §9.1 | 8 | 0 | 0.98 |
| rcc | §9.2 | 86 | 0 | 0.77 |
| rcc | §10.2 | 44 | 0 | 0.16 |
| rcc | §10.3 | 88 | 0 | 0.80 |
- view plain: 222 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view c: 136 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view cc: 150 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view rcc: 33 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)

## Output current vectors (§6.1, §9.2 under ccs_ceff)

Each arc edge's vectors sit on a grid of their own, chosen smallest first so that an emulation of OpenSTA's interpolation (obtrace.char.ccs) misses the characterisation sweep by at most the margin below, as a fraction of §9.2's bound. Measured: OpenSTA (ccs_ceff) against ngspice on a pi load at §9.2's fixed points, points of the vector grid's own intervals (its last ones included) and the emulation's worst spots; a point counts only where its delay and slew did not move when every NLDM table was scaled (timed from the vectors).

| view | arc edge | grid | slews (ns) | loads (pF) | margin | emulated worst | measured worst | points (from vectors) | in the library |
|---|---|---|---|---|---|---|---|---|---|
| plain | A0->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.71 | 0.71 | 11 (11) | yes |
| plain | A0->Y negative_unate rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.73 | 12 (12) | yes |
| plain | A0->Y negative_unate when !A1&!S fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.71 | 0.71 | 11 (11) | no |
| plain | A0->Y negative_unate when !A1&!S rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.75 | 0.74 | 12 (12) | no |
| plain | A0->Y negative_unate when A1&!S fall | 7x6 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.77 | 0.83 | 12 (12) | no |
| plain | A0->Y negative_unate when A1&!S rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.73 | 12 (12) | no |
| plain | A1->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.71 | 0.71 | 11 (11) | yes |
| plain | A1->Y negative_unate rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.71 | 12 (12) | yes |
| plain | A1->Y negative_unate when !A0&S fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.71 | 0.71 | 11 (11) | no |
| plain | A1->Y negative_unate when !A0&S rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.75 | 0.74 | 12 (12) | no |
| plain | A1->Y negative_unate when A0&S fall | 7x6 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.76 | 0.83 | 12 (12) | no |
| plain | A1->Y negative_unate when A0&S rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.71 | 12 (12) | no |
| plain | S->Y negative_unate fall | 5x6 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.74 | 0.74 | 12 (12) | no |
| plain | S->Y negative_unate rise | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.72 | 10 (10) | no |
| plain | S->Y positive_unate fall | 4x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.62 | 0.75 | 10 (10) | no |
| plain | S->Y positive_unate rise | 4x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.69 | 0.69 | 10 (10) | no |
| c | A0->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.69 | 11 (11) | yes |
| c | A0->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.78 | 0.72 | 11 (11) | yes |
| c | A0->Y negative_unate when !A1&!S fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.69 | 11 (11) | no |
| c | A0->Y negative_unate when !A1&!S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.69 | 0.65 | 10 (9) | no |
| c | A0->Y negative_unate when A1&!S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.71 | 0.77 | 11 (11) | no |
| c | A0->Y negative_unate when A1&!S rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.78 | 0.72 | 11 (11) | no |
| c | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.75 | 0.72 | 12 (12) | yes |
| c | A1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.77 | 0.76 | 11 (11) | yes |
| c | A1->Y negative_unate when !A0&S fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.75 | 0.72 | 12 (12) | no |
| c | A1->Y negative_unate when !A0&S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.67 | 0.65 | 10 (10) | no |
| c | A1->Y negative_unate when A0&S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.70 | 0.77 | 11 (11) | no |
| c | A1->Y negative_unate when A0&S rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.77 | 0.76 | 11 (11) | no |
| c | S->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.67 | 0.67 | 11 (11) | no |
| c | S->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.61 | 0.60 | 10 (10) | no |
| c | S->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.76 | 0.86 | 9 (9) | yes |
| c | S->Y positive_unate rise | 4x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.55 | 0.51 | 10 (10) | yes |
| cc | A0->Y negative_unate fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.70 | 0.68 | 11 (11) | yes |
| cc | A0->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.78 | 0.75 | 11 (11) | yes |
| cc | A0->Y negative_unate when !A1&!S fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.70 | 0.68 | 11 (11) | no |
| cc | A0->Y negative_unate when !A1&!S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.65 | 10 (10) | no |
| cc | A0->Y negative_unate when A1&!S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.76 | 11 (11) | no |
| cc | A0->Y negative_unate when A1&!S rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.78 | 0.75 | 11 (11) | no |
| cc | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.76 | 0.71 | 12 (12) | yes |
| cc | A1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.76 | 11 (11) | yes |
| cc | A1->Y negative_unate when !A0&S fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.76 | 0.71 | 12 (12) | no |
| cc | A1->Y negative_unate when !A0&S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.65 | 0.62 | 10 (9) | no |
| cc | A1->Y negative_unate when A0&S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.72 | 0.78 | 11 (11) | no |
| cc | A1->Y negative_unate when A0&S rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.76 | 11 (11) | no |
| cc | S->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.75 | 0.64 | 11 (10) | no |
| cc | S->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.61 | 0.61 | 10 (10) | no |
| cc | S->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.74 | 0.83 | 9 (9) | no |
| cc | S->Y positive_unate rise | 4x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.56 | 0.52 | 10 (10) | no |
| rcc | A0->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.77 | 0.73 | 12 (12) | no |
| rcc | A0->Y negative_unate rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.70 | 10 (10) | no |
| rcc | A0->Y negative_unate when !A1&!S fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.77 | 0.73 | 12 (12) | no |
| rcc | A0->Y negative_unate when !A1&!S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.65 | 0.64 | 10 (9) | no |
| rcc | A0->Y negative_unate when A1&!S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.66 | 0.76 | 11 (11) | no |
| rcc | A0->Y negative_unate when A1&!S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.70 | 10 (10) | no |
| rcc | A1->Y negative_unate fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.71 | 12 (12) | yes |
| rcc | A1->Y negative_unate rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.77 | 11 (11) | yes |
| rcc | A1->Y negative_unate when !A0&S fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.71 | 12 (12) | no |
| rcc | A1->Y negative_unate when !A0&S rise | 4x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.66 | 0.63 | 10 (10) | no |
| rcc | A1->Y negative_unate when A0&S fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.68 | 0.77 | 11 (11) | no |
| rcc | A1->Y negative_unate when A0&S rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.77 | 11 (11) | no |
| rcc | S->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.73 | 0.66 | 11 (11) | no |
| rcc | S->Y negative_unate rise | 3x4 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.79 | 0.78 | 11 (11) | no |
| rcc | S->Y positive_unate fall | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.74 | 0.80 | 9 (8) | no |
| rcc | S->Y positive_unate rise | 4x2 | 0.0099 to 1.5 | 0.00015 to 0.07211 | 0.80 | 0.52 | 0.52 | 10 (10) | no |

## Files written (§6.3)

Each file's bytes by what they hold (obtrace.liberty.budget, read from the file as written): NLDM tables, CCS vectors, receiver tables, templates, comments, whitespace (indentation and line breaks) and the rest (header, pins, timing group heads). The form is how the writer spelled the file (obtrace.liberty.writer.Form): full, or what it gave up on form where the full text did not fit the bound (a table's indices left to its template, no indentation, fewer digits of table values), before any content was left out.

| view | bytes | NLDM | vectors | receiver | templates | comments | whitespace | other | form | arcs written | vectors written |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | 40611 | 10445 | 21131 | 0 | 402 | 1751 | 4582 | 2300 | full | 4 | 4 |
| c | 37237 | 7743 | 21163 | 0 | 402 | 1806 | 3917 | 2206 | full | 3 | 6 |
| cc | 37704 | 10337 | 18336 | 0 | 402 | 1901 | 4433 | 2295 | full | 4 | 4 |
| rcc | 21150 | 5156 | 8981 | 0 | 402 | 2005 | 2489 | 2117 | full | 2 | 2 |

## Left out of the written libraries (§9.5)

- view plain: receiver A0 fall: §10.1 error 0.08786 against 0.02894 (plain pin A0 fall, source slew 0.2823 ns through 1.382e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.82 fF over the tenth of the swing before the delay threshold and 1.95 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.11 fF (50-80%); under this drive the pin took 1.68 fF (20-50%) and 2.83 fF (50-80%), the tables at its slew of 0.491 ns give 1.69 and 2.38 fF)
- view plain: receiver A0 rise: §10.1 error 0.02143 against 0.005478 (plain pin A0 rise, source slew 0.05313 ns through 2.602e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.03 fF over the tenth of the swing before the delay threshold and 2.3 fF after it, against receiver_capacitance1 1.86 fF (20-50%) and receiver_capacitance2 2.1 fF (50-80%); under this drive the pin took 1.9 fF (20-50%) and 2.65 fF (50-80%), the tables at its slew of 0.08812 ns give 1.94 and 2.17 fF)
- view plain: receiver A1 fall: §10.1 error 0.08785 against 0.02894 (plain pin A1 fall, source slew 0.2823 ns through 1.382e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.82 fF over the tenth of the swing before the delay threshold and 1.95 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.11 fF (50-80%); under this drive the pin took 1.68 fF (20-50%) and 2.83 fF (50-80%), the tables at its slew of 0.491 ns give 1.69 and 2.38 fF)
- view plain: receiver A1 rise: §10.1 error 0.02149 against 0.005479 (plain pin A1 rise, source slew 0.05313 ns through 2.602e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.03 fF over the tenth of the swing before the delay threshold and 2.3 fF after it, against receiver_capacitance1 1.86 fF (20-50%) and receiver_capacitance2 2.1 fF (50-80%); under this drive the pin took 1.9 fF (20-50%) and 2.65 fF (50-80%), the tables at its slew of 0.08809 ns give 1.94 and 2.16 fF)
- view plain: receiver S fall: §10.1 error 0.04385 against 0.02751 (plain pin S fall, source slew 0.2823 ns through 7.004e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 3.69 fF over the tenth of the swing before the delay threshold and 4.18 fF after it, against receiver_capacitance1 3.38 fF (20-50%) and receiver_capacitance2 4.52 fF (50-80%); under this drive the pin took 3.39 fF (20-50%) and 5.36 fF (50-80%), the tables at its slew of 0.5063 ns give 3.4 and 4.94 fF)
- view plain: receiver S rise: §10.1 error 0.005018 against 0.002378 (plain pin S rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.08 fF over the tenth of the swing before the delay threshold and 5.15 fF after it, against receiver_capacitance1 4.26 fF (20-50%) and receiver_capacitance2 4.65 fF (50-80%); under this drive the pin took 4.29 fF (20-50%) and 4.61 fF (50-80%), the tables at its slew of 0.2878 ns give 4.26 and 4.65 fF)
- view plain: arc A0->Y negative_unate when A1&!S: §9.2 error 0.008245 against 0.002 (its group without when, A0->Y negative_unate, timed with it as written: plain A0->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.1225 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.66 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc A1->Y negative_unate when A0&S: §9.2 error 0.008266 against 0.002 (its group without when, A1->Y negative_unate, timed with it as written: plain A1->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.1225 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.66 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view plain: output_current vectors of arc S->Y positive_unate: §9.2 error 0.1037 against 0.002 (plain S->Y positive_unate fall under ccs_ceff (the library as written) at slew 1.5 ns, RC 500 ohm with 0.00015+0.00035 pF (emulation's worst spot (0.61 of the bound)): slew)
- view plain: arc A0->Y negative_unate when !A1&!S: §9.2 error 0.01823 against 0.004703 (its group without when, A0->Y negative_unate, timed with it as written: plain A0->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc A1->Y negative_unate when !A0&S: §9.2 error 0.0182 against 0.004704 (its group without when, A1->Y negative_unate, timed with it as written: plain A1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view plain: output_current vectors of arc S->Y negative_unate: §9.2 error 0.0004352 against 0.006892 (plain S->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001266+0.002954 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view c: arc S->Y negative_unate: §9.1 error 0.1271 against 0.1 (c S->Y negative_unate cell_rise)
- view c: output_current vectors of arc A0->Y negative_unate when !A1&!S: §9.2 error 0.0003152 against 0.003879 (c A0->Y negative_unate when !A1&!S rise under ccs_ceff (each group alone) at slew 0.05313 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.64 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0721082 pF: OpenSTA times it from NLDM))
- view c: receiver A0 fall: §10.1 error 0.1207 against 0.02896 (c pin A0 fall, source slew 0.2823 ns through 1.189e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.17 fF over the tenth of the swing before the delay threshold and 2.27 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.35 fF (50-80%); under this drive the pin took 2.03 fF (20-50%) and 3.11 fF (50-80%), the tables at its slew of 0.4585 ns give 2.04 and 2.47 fF)
- view c: receiver A0 rise: §10.1 error 0.005304 against 0.004516 (c pin A0 rise, source slew 0.05313 ns through 2.237e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.32 fF over the tenth of the swing before the delay threshold and 2.47 fF after it, against receiver_capacitance1 2.19 fF (20-50%) and receiver_capacitance2 2.29 fF (50-80%); under this drive the pin took 2.23 fF (20-50%) and 2.55 fF (50-80%), the tables at its slew of 0.08502 ns give 2.25 and 2.37 fF)
- view c: receiver A1 fall: §10.1 error 0.1189 against 0.02882 (c pin A1 fall, source slew 0.2823 ns through 1.136e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.29 fF over the tenth of the swing before the delay threshold and 2.39 fF after it, against receiver_capacitance1 2.16 fF (20-50%) and receiver_capacitance2 2.46 fF (50-80%); under this drive the pin took 2.16 fF (20-50%) and 3.23 fF (50-80%), the tables at its slew of 0.4575 ns give 2.16 and 2.57 fF)
- view c: receiver A1 rise: §10.1 error 0.005074 against 0.00453 (c pin A1 rise, source slew 0.05313 ns through 2.138e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.46 fF over the tenth of the swing before the delay threshold and 2.62 fF after it, against receiver_capacitance1 2.33 fF (20-50%) and receiver_capacitance2 2.42 fF (50-80%); under this drive the pin took 2.36 fF (20-50%) and 2.67 fF (50-80%), the tables at its slew of 0.08552 ns give 2.39 and 2.5 fF)
- view c: receiver S fall: §10.1 error 0.05137 against 0.02653 (c pin S fall, source slew 0.2823 ns through 5.977e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.41 fF over the tenth of the swing before the delay threshold and 4.78 fF after it, against receiver_capacitance1 4.11 fF (20-50%) and receiver_capacitance2 4.93 fF (50-80%); under this drive the pin took 4.11 fF (20-50%) and 5.81 fF (50-80%), the tables at its slew of 0.4792 ns give 4.11 and 5.27 fF)
- view c: receiver S rise: §10.1 error 0.00339 against 0.002585 (c pin S rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.38 fF over the tenth of the swing before the delay threshold and 5.58 fF after it, against receiver_capacitance1 4.84 fF (20-50%) and receiver_capacitance2 5.4 fF (50-80%); under this drive the pin took 4.87 fF (20-50%) and 5.37 fF (50-80%), the tables at its slew of 0.2902 ns give 4.85 and 5.4 fF)
- view c: arc A0->Y negative_unate when !A1&!S: §9.2 error 0.04917 against 0.006713 (its group without when, A0->Y negative_unate, timed with it as written: c A0->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.68 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view c: arc A0->Y negative_unate when A1&!S: §9.2 error 0.04917 against 0.006713 (its group without when, A0->Y negative_unate, timed with it as written: c A0->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.68 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view c: arc A1->Y negative_unate when !A0&S: §9.2 error 0.03874 against 0.005631 (its group without when, A1->Y negative_unate, timed with it as written: c A1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view c: arc A1->Y negative_unate when A0&S: §9.2 error 0.03874 against 0.005631 (c A1->Y negative_unate when A0&S rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view cc: output_current vectors of arc A1->Y negative_unate when !A0&S: §9.2 error 2.118e-05 against 0.003102 (cc A1->Y negative_unate when !A0&S rise under ccs_ceff (each group alone) at slew 0.05313 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.64 of the bound)): delay (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0721082 pF: OpenSTA times it from NLDM))
- view cc: output_current vectors of arc S->Y negative_unate: §9.2 error 6.386e-05 against 0.002315 (cc S->Y negative_unate fall under ccs_ceff (each group alone) at slew 0.05313 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.65 of the bound)): delay (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0721082 pF: OpenSTA times it from NLDM))
- view cc: receiver A0 fall: §10.1 error 0.1276 against 0.02949 (cc pin A0 fall, source slew 0.2823 ns through 1.172e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.17 fF over the tenth of the swing before the delay threshold and 2.28 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.4 fF (50-80%); under this drive the pin took 2.03 fF (20-50%) and 3.24 fF (50-80%), the tables at its slew of 0.4622 ns give 2.04 and 2.54 fF)
- view cc: receiver A0 rise: §10.1 error 0.006476 against 0.004606 (cc pin A0 rise, source slew 0.05313 ns through 2.206e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.31 fF over the tenth of the swing before the delay threshold and 2.49 fF after it, against receiver_capacitance1 2.18 fF (20-50%) and receiver_capacitance2 2.34 fF (50-80%); under this drive the pin took 2.22 fF (20-50%) and 2.66 fF (50-80%), the tables at its slew of 0.08564 ns give 2.24 and 2.44 fF)
- view cc: receiver A1 fall: §10.1 error 0.1316 against 0.02998 (cc pin A1 fall, source slew 0.2823 ns through 1.081e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.29 fF over the tenth of the swing before the delay threshold and 2.41 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.62 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.63 fF (50-80%), the tables at its slew of 0.468 ns give 2.16 and 2.82 fF)
- view cc: receiver A1 rise: §10.1 error 0.008158 against 0.004719 (cc pin A1 rise, source slew 0.05313 ns through 2.034e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.44 fF over the tenth of the swing before the delay threshold and 2.66 fF after it, against receiver_capacitance1 2.29 fF (20-50%) and receiver_capacitance2 2.54 fF (50-80%); under this drive the pin took 2.34 fF (20-50%) and 2.99 fF (50-80%), the tables at its slew of 0.08622 ns give 2.37 and 2.69 fF)
- view cc: receiver S fall: §10.1 error 0.06328 against 0.02793 (cc pin S fall, source slew 0.2823 ns through 5.733e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.4 fF over the tenth of the swing before the delay threshold and 4.82 fF after it, against receiver_capacitance1 4.1 fF (20-50%) and receiver_capacitance2 5.28 fF (50-80%); under this drive the pin took 4.11 fF (20-50%) and 6.59 fF (50-80%), the tables at its slew of 0.4953 ns give 4.11 and 5.83 fF)
- view cc: receiver S rise: §10.1 error 0.007065 against 0.003748 (cc pin S rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.41 fF over the tenth of the swing before the delay threshold and 4.42 fF after it, against receiver_capacitance1 4.31 fF (20-50%) and receiver_capacitance2 4.38 fF (50-80%); under this drive the pin took 4.53 fF (20-50%) and 5.73 fF (50-80%), the tables at its slew of 0.06791 ns give 4.58 and 5.06 fF)
- view cc: arc A0->Y negative_unate when !A1&!S: §9.2 error 0.04777 against 0.006695 (cc A0->Y negative_unate when !A1&!S fall under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.68 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view cc: arc A0->Y negative_unate when A1&!S: §9.2 error 0.04777 against 0.006695 (its group without when, A0->Y negative_unate, timed with it as written: cc A0->Y negative_unate fall under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.0002261+0.0005275 pF (emulation's worst spot (0.68 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view cc: arc A1->Y negative_unate when !A0&S: §9.2 error 0.03825 against 0.005571 (its group without when, A1->Y negative_unate, timed with it as written: cc A1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view cc: arc A1->Y negative_unate when A0&S: §9.2 error 0.03825 against 0.005571 (its group without when, A1->Y negative_unate, timed with it as written: cc A1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view cc: output_current vectors of arc S->Y positive_unate: §9.2 error 0.1006 against 0.003572 (cc S->Y positive_unate fall under ccs_ceff (the library as written) at slew 0.988 ns, RC 500 ohm with 0.001758+0.004102 pF (emulation's worst spot (0.71 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables))
- view rcc: arc A0->Y negative_unate: §9.1 error 0.1103 against 0.1 (rcc A0->Y negative_unate rise_transition)
- view rcc: arc A0->Y negative_unate when !A1&!S: §9.1 error 0.1103 against 0.1 (its group without when left out: rcc A0->Y negative_unate rise_transition)
- view rcc: arc A0->Y negative_unate when A1&!S: §9.1 error 0.1103 against 0.1 (its group without when left out: rcc A0->Y negative_unate rise_transition)
- view rcc: arc S->Y negative_unate: §9.1 error 0.1102 against 0.1 (rcc S->Y negative_unate rise_transition)
- view rcc: output_current vectors of arc S->Y positive_unate: §9.2 error 0.003164 against 0.02813 (rcc S->Y positive_unate fall under ccs_ceff (each group alone) at slew 0.02305 ns, RC 500 ohm with 0.02163+0.05048 pF (emulation's worst spot (0.71 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0721082 pF: OpenSTA times it from NLDM))
- view rcc: receiver A0 fall: §10.1 error 0.1325 against 0.02981 (rcc pin A0 fall, source slew 0.2823 ns through 1.184e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.16 fF over the tenth of the swing before the delay threshold and 2.27 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.39 fF (50-80%); under this drive the pin took 2.03 fF (20-50%) and 3.25 fF (50-80%), the tables at its slew of 0.4636 ns give 2.04 and 2.52 fF)
- view rcc: receiver A0 rise: §10.1 error 0.007731 against 0.004673 (rcc pin A0 rise, source slew 0.05313 ns through 2.228e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.26 fF over the tenth of the swing before the delay threshold and 2.44 fF after it, against receiver_capacitance1 2.14 fF (20-50%) and receiver_capacitance2 2.31 fF (50-80%); under this drive the pin took 2.18 fF (20-50%) and 2.69 fF (50-80%), the tables at its slew of 0.08574 ns give 2.21 and 2.42 fF)
- view rcc: receiver A1 fall: §10.1 error 0.133 against 0.03012 (rcc pin A1 fall, source slew 0.2823 ns through 1.087e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.28 fF over the tenth of the swing before the delay threshold and 2.41 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.61 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.63 fF (50-80%), the tables at its slew of 0.4694 ns give 2.16 and 2.81 fF)
- view rcc: receiver A1 rise: §10.1 error 0.008909 against 0.004766 (rcc pin A1 rise, source slew 0.05313 ns through 2.045e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 2.42 fF over the tenth of the swing before the delay threshold and 2.63 fF after it, against receiver_capacitance1 2.28 fF (20-50%) and receiver_capacitance2 2.53 fF (50-80%); under this drive the pin took 2.32 fF (20-50%) and 3.01 fF (50-80%), the tables at its slew of 0.08642 ns give 2.35 and 2.68 fF)
- view rcc: receiver S fall: §10.1 error 0.06526 against 0.02804 (rcc pin S fall, source slew 0.2823 ns through 5.758e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.38 fF over the tenth of the swing before the delay threshold and 4.8 fF after it, against receiver_capacitance1 4.09 fF (20-50%) and receiver_capacitance2 5.25 fF (50-80%); under this drive the pin took 4.09 fF (20-50%) and 6.6 fF (50-80%), the tables at its slew of 0.4955 ns give 4.1 and 5.8 fF)
- view rcc: receiver S rise: §10.1 error 0.008426 against 0.003824 (rcc pin S rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.3 fF over the tenth of the swing before the delay threshold and 4.41 fF after it, against receiver_capacitance1 4.15 fF (20-50%) and receiver_capacitance2 4.45 fF (50-80%); under this drive the pin took 4.62 fF (20-50%) and 5.86 fF (50-80%), the tables at its slew of 0.06805 ns give 4.54 and 5.1 fF)
- view rcc: arc A1->Y negative_unate when !A0&S: §9.2 error 0.03961 against 0.00561 (its group without when, A1->Y negative_unate, timed with it as written: rcc A1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew)
- view rcc: arc A1->Y negative_unate when A0&S: §9.2 error 0.03961 against 0.00561 (rcc A1->Y negative_unate when A0&S rise under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005573+0.0013 pF (table grid: slew interval 3, load interval 1): slew)

# Cell sky130_fd_sc_hd__o311ai_2

## Sweep

Each arc is swept on its grid and the midpoints of its intervals (full), or on every load of that but only the grid slews and the midpoints of the last slew intervals (reduced) where the full sweep of the plain view shows that tables fitted to the reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). Worst error at the midpoints left out, as a fraction of §9.2's bound:

| arc | worst | where | sweep of the other views |
|---|---|---|---|
| A1->Y negative_unate | 0.34 | rise input, {'A2': 0, 'A3': 0, 'B1': 1, 'C1': 1} delay, at slew 0.1859 load 0.0005 | reduced |
| A2->Y negative_unate | 0.38 | rise input, {'A1': 0, 'A3': 0, 'B1': 1, 'C1': 1} delay, at slew 0.1859 load 0.0005 | reduced |
| A3->Y negative_unate | 0.51 | rise input, {'A1': 0, 'A2': 0, 'B1': 1, 'C1': 1} delay, at slew 0.1859 load 0.0007651 | reduced |
| B1->Y negative_unate | 0.65 | fall input, {'A1': 0, 'A2': 0, 'A3': 1, 'C1': 1} transition, at slew 0.08067 load 0.004195 | reduced |
| C1->Y negative_unate | 0.68 | rise input, {'A1': 1, 'A2': 1, 'A3': 1, 'B1': 1} delay, at slew 0.1859 load 0.0007651 | reduced |

## Model file (§2.1)

Chosen: `libs.tech/combined/sky130.lib.spice`. Arc tables of sky130_fd_sc_hd__o311ai_2 within §9.1's limit, with each file:

- `libs.tech/combined/sky130.lib.spice`: plain 17 of 20, c 15 of 20, cc 15 of 20, rcc 20 of 20
- `libs.tech/ngspice/sky130.lib.spice`: plain 7 of 20, c 8 of 20, cc 8 of 20, rcc 20 of 20

The kit median of every arc table with each file:

| table | `libs.tech/combined/sky130.lib.spice` | `libs.tech/ngspice/sky130.lib.spice` |
|---|---|---|
| c A1->Y negative_unate cell_fall | 8.2% | 20.7% |
| c A1->Y negative_unate cell_rise | 2.6% | 4.3% |
| c A1->Y negative_unate fall_transition | 12.5% | 30.6% |
| c A1->Y negative_unate rise_transition | 1.7% | 7.4% |
| c A2->Y negative_unate cell_fall | 8.4% | 17.4% |
| c A2->Y negative_unate cell_rise | 2.7% | 4.5% |
| c A2->Y negative_unate fall_transition | 10.1% | 28.4% |
| c A2->Y negative_unate rise_transition | 1.7% | 7.4% |
| c A3->Y negative_unate cell_fall | 3.8% | 11.9% |
| c A3->Y negative_unate cell_rise | 2.0% | 5.1% |
| c A3->Y negative_unate fall_transition | 2.2% | 19.8% |
| c A3->Y negative_unate rise_transition | 2.2% | 7.3% |
| c B1->Y negative_unate cell_fall | 9.0% | 21.2% |
| c B1->Y negative_unate cell_rise | 3.3% | 7.9% |
| c B1->Y negative_unate fall_transition | 12.2% | 30.2% |
| c B1->Y negative_unate rise_transition | 3.7% | 11.9% |
| c C1->Y negative_unate cell_fall | 12.5% | 24.9% |
| c C1->Y negative_unate cell_rise | 3.6% | 7.4% |
| c C1->Y negative_unate fall_transition | 12.4% | 29.8% |
| c C1->Y negative_unate rise_transition | 4.1% | 11.4% |
| cc A1->Y negative_unate cell_fall | 9.4% | 21.8% |
| cc A1->Y negative_unate cell_rise | 0.9% | 6.4% |
| cc A1->Y negative_unate fall_transition | 14.8% | 31.7% |
| cc A1->Y negative_unate rise_transition | 1.1% | 9.7% |
| cc A2->Y negative_unate cell_fall | 8.5% | 18.8% |
| cc A2->Y negative_unate cell_rise | 1.1% | 5.6% |
| cc A2->Y negative_unate fall_transition | 12.8% | 30.2% |
| cc A2->Y negative_unate rise_transition | 1.1% | 9.7% |
| cc A3->Y negative_unate cell_fall | 3.8% | 12.1% |
| cc A3->Y negative_unate cell_rise | 1.5% | 5.6% |
| cc A3->Y negative_unate fall_transition | 2.3% | 21.1% |
| cc A3->Y negative_unate rise_transition | 1.1% | 9.7% |
| cc B1->Y negative_unate cell_fall | 9.6% | 21.7% |
| cc B1->Y negative_unate cell_rise | 3.1% | 7.8% |
| cc B1->Y negative_unate fall_transition | 14.7% | 31.3% |
| cc B1->Y negative_unate rise_transition | 5.5% | 14.9% |
| cc C1->Y negative_unate cell_fall | 12.2% | 25.5% |
| cc C1->Y negative_unate cell_rise | 2.8% | 6.9% |
| cc C1->Y negative_unate fall_transition | 14.6% | 30.8% |
| cc C1->Y negative_unate rise_transition | 5.5% | 13.2% |
| plain A1->Y negative_unate cell_fall | 25.4% | 34.3% |
| plain A1->Y negative_unate cell_rise | 17.5% | 19.9% |
| plain A1->Y negative_unate fall_transition | 23.0% | 37.3% |
| plain A1->Y negative_unate rise_transition | 19.6% | 25.4% |
| plain A2->Y negative_unate cell_fall | 23.2% | 33.4% |
| plain A2->Y negative_unate cell_rise | 14.5% | 19.1% |
| plain A2->Y negative_unate fall_transition | 20.8% | 34.3% |
| plain A2->Y negative_unate rise_transition | 18.5% | 25.1% |
| plain A3->Y negative_unate cell_fall | 19.6% | 32.3% |
| plain A3->Y negative_unate cell_rise | 15.6% | 19.6% |
| plain A3->Y negative_unate fall_transition | 14.9% | 28.1% |
| plain A3->Y negative_unate rise_transition | 21.5% | 25.8% |
| plain B1->Y negative_unate cell_fall | 23.5% | 33.3% |
| plain B1->Y negative_unate cell_rise | 16.4% | 19.2% |
| plain B1->Y negative_unate fall_transition | 23.7% | 36.8% |
| plain B1->Y negative_unate rise_transition | 19.4% | 24.2% |
| plain C1->Y negative_unate cell_fall | 25.5% | 35.6% |
| plain C1->Y negative_unate cell_rise | 12.9% | 16.9% |
| plain C1->Y negative_unate fall_transition | 26.8% | 37.4% |
| plain C1->Y negative_unate rise_transition | 18.0% | 22.8% |
| rcc A1->Y negative_unate cell_fall | 4.5% | 1.7% |
| rcc A1->Y negative_unate cell_rise | 1.5% | 7.7% |
| rcc A1->Y negative_unate fall_transition | 7.7% | 1.6% |
| rcc A1->Y negative_unate rise_transition | 1.2% | 5.9% |
| rcc A2->Y negative_unate cell_fall | 5.1% | 1.8% |
| rcc A2->Y negative_unate cell_rise | 2.2% | 7.5% |
| rcc A2->Y negative_unate fall_transition | 6.6% | 1.3% |
| rcc A2->Y negative_unate rise_transition | 1.2% | 5.9% |
| rcc A3->Y negative_unate cell_fall | 2.3% | 2.6% |
| rcc A3->Y negative_unate cell_rise | 3.0% | 6.9% |
| rcc A3->Y negative_unate fall_transition | 1.7% | 1.9% |
| rcc A3->Y negative_unate rise_transition | 1.3% | 5.8% |
| rcc B1->Y negative_unate cell_fall | 4.8% | 2.1% |
| rcc B1->Y negative_unate cell_rise | 2.1% | 1.9% |
| rcc B1->Y negative_unate fall_transition | 7.7% | 1.1% |
| rcc B1->Y negative_unate rise_transition | 3.4% | 6.0% |
| rcc C1->Y negative_unate cell_fall | 6.4% | 3.3% |
| rcc C1->Y negative_unate cell_rise | 1.7% | 4.6% |
| rcc C1->Y negative_unate fall_transition | 7.7% | 1.2% |
| rcc C1->Y negative_unate rise_transition | 2.4% | 2.8% |

## The rcc view of each model file (§4.1)

Resistance is extracted only where the model file does not hold it. Each file's devices were read by ngspice (one operating point of each distinct device as Magic wrote it; source/drain resistance rsh x nrs and rsh x nrd); the rcc view of that file was extracted with a copy of the kit's tech file in which the layers the file holds have no resistance, and each resistor was split by layer by two more Magic runs a layer (its value scaled up and down). Both views passed LVS and §4.3.

| | `libs.tech/combined/sky130.lib.spice` (view rcc) | `libs.tech/ngspice/sky130.lib.spice` (view rcc-ngspice) |
|---|---|---|
| devices read | pfet_01v8_hvt w 1 um: rsh 1850, nrs 0.14, Rs 259 ohm; nfet_01v8 w 0.65 um: rsh 580.6, nrs 0.2154, Rs 125 ohm | pfet_01v8_hvt w 1 um: rsh 1, nrs 0, Rs 0 ohm; nfet_01v8 w 0.65 um: rsh 1, nrs 0, Rs 0 ohm |
| source/drain resistance in the model | yes | none |
| not extracted | diffusion, licon_diffusion, well | diffusion, well |
| diffusion (ohm) | 0.0 | 0.0 |
| li1 (ohm) | 1155.3 | 1180.3 |
| licon_diffusion (ohm) | 0.0 | 6076.8 |
| licon_poly (ohm) | 1520.1 | 1520.1 |
| mcon (ohm) | 104.4 | 104.5 |
| met1 (ohm) | 1.8 | 1.8 |
| poly (ohm) | 4293.3 | 4293.3 |
| well (ohm) | 0.0 | 0.0 |
| all resistors (ohm) | 7074.9 | 13176.8 |

## Kit median per arc table (§9.1)

Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).

Every arc table, one column a view (a median past its view's limit in bold):

| arc | table | plain | c | cc | rcc |
|---|---|---|---|---|---|
| A1->Y negative_unate | cell_fall | **25.4%** | 8.2% | 9.4% | 4.5% |
| A1->Y negative_unate | cell_rise | 17.5% | 2.6% | 0.9% | 1.5% |
| A1->Y negative_unate | fall_transition | 23.0% | **12.5%** | **14.8%** | 7.7% |
| A1->Y negative_unate | rise_transition | 19.6% | 1.7% | 1.1% | 1.2% |
| A2->Y negative_unate | cell_fall | 23.2% | 8.4% | 8.5% | 5.1% |
| A2->Y negative_unate | cell_rise | 14.5% | 2.7% | 1.1% | 2.2% |
| A2->Y negative_unate | fall_transition | 20.8% | **10.1%** | **12.8%** | 6.6% |
| A2->Y negative_unate | rise_transition | 18.5% | 1.7% | 1.1% | 1.2% |
| A3->Y negative_unate | cell_fall | 19.6% | 3.8% | 3.8% | 2.3% |
| A3->Y negative_unate | cell_rise | 15.6% | 2.0% | 1.5% | 3.0% |
| A3->Y negative_unate | fall_transition | 14.9% | 2.2% | 2.3% | 1.7% |
| A3->Y negative_unate | rise_transition | 21.5% | 2.2% | 1.1% | 1.3% |
| B1->Y negative_unate | cell_fall | 23.5% | 9.0% | 9.6% | 4.8% |
| B1->Y negative_unate | cell_rise | 16.4% | 3.3% | 3.1% | 2.1% |
| B1->Y negative_unate | fall_transition | 23.7% | **12.2%** | **14.7%** | 7.7% |
| B1->Y negative_unate | rise_transition | 19.4% | 3.7% | 5.5% | 3.4% |
| C1->Y negative_unate | cell_fall | **25.5%** | **12.5%** | **12.2%** | 6.4% |
| C1->Y negative_unate | cell_rise | 12.9% | 3.6% | 2.8% | 1.7% |
| C1->Y negative_unate | fall_transition | **26.8%** | **12.4%** | **14.6%** | 7.7% |
| C1->Y negative_unate | rise_transition | 18.0% | 4.1% | 5.5% | 2.4% |

### View plain

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 17.47% | 25% | met |
| A1->Y negative_unate | cell_fall | 25.43% | 25% | MISSED |
| A1->Y negative_unate | rise_transition | 19.60% | 25% | met |
| A1->Y negative_unate | fall_transition | 23.03% | 25% | met |
| A2->Y negative_unate | cell_rise | 14.52% | 25% | met |
| A2->Y negative_unate | cell_fall | 23.16% | 25% | met |
| A2->Y negative_unate | rise_transition | 18.46% | 25% | met |
| A2->Y negative_unate | fall_transition | 20.79% | 25% | met |
| A3->Y negative_unate | cell_rise | 15.61% | 25% | met |
| A3->Y negative_unate | cell_fall | 19.58% | 25% | met |
| A3->Y negative_unate | rise_transition | 21.52% | 25% | met |
| A3->Y negative_unate | fall_transition | 14.90% | 25% | met |
| B1->Y negative_unate | cell_rise | 16.40% | 25% | met |
| B1->Y negative_unate | cell_fall | 23.55% | 25% | met |
| B1->Y negative_unate | rise_transition | 19.44% | 25% | met |
| B1->Y negative_unate | fall_transition | 23.74% | 25% | met |
| C1->Y negative_unate | cell_rise | 12.85% | 25% | met |
| C1->Y negative_unate | cell_fall | 25.52% | 25% | MISSED |
| C1->Y negative_unate | rise_transition | 18.00% | 25% | met |
| C1->Y negative_unate | fall_transition | 26.85% | 25% | MISSED |
| B1->Y negative_unate when !A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__o311ai_2_plain.png` in the build folder.

### View c

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 2.62% | 10% | met |
| A1->Y negative_unate | cell_fall | 8.21% | 10% | met |
| A1->Y negative_unate | rise_transition | 1.74% | 10% | met |
| A1->Y negative_unate | fall_transition | 12.47% | 10% | MISSED |
| A2->Y negative_unate | cell_rise | 2.75% | 10% | met |
| A2->Y negative_unate | cell_fall | 8.38% | 10% | met |
| A2->Y negative_unate | rise_transition | 1.74% | 10% | met |
| A2->Y negative_unate | fall_transition | 10.14% | 10% | MISSED |
| A3->Y negative_unate | cell_rise | 2.04% | 10% | met |
| A3->Y negative_unate | cell_fall | 3.80% | 10% | met |
| A3->Y negative_unate | rise_transition | 2.19% | 10% | met |
| A3->Y negative_unate | fall_transition | 2.20% | 10% | met |
| B1->Y negative_unate | cell_rise | 3.25% | 10% | met |
| B1->Y negative_unate | cell_fall | 9.00% | 10% | met |
| B1->Y negative_unate | rise_transition | 3.67% | 10% | met |
| B1->Y negative_unate | fall_transition | 12.23% | 10% | MISSED |
| C1->Y negative_unate | cell_rise | 3.57% | 10% | met |
| C1->Y negative_unate | cell_fall | 12.48% | 10% | MISSED |
| C1->Y negative_unate | rise_transition | 4.08% | 10% | met |
| C1->Y negative_unate | fall_transition | 12.41% | 10% | MISSED |
| B1->Y negative_unate when !A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__o311ai_2_c.png` in the build folder.

### View cc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 0.86% | 10% | met |
| A1->Y negative_unate | cell_fall | 9.37% | 10% | met |
| A1->Y negative_unate | rise_transition | 1.09% | 10% | met |
| A1->Y negative_unate | fall_transition | 14.80% | 10% | MISSED |
| A2->Y negative_unate | cell_rise | 1.13% | 10% | met |
| A2->Y negative_unate | cell_fall | 8.49% | 10% | met |
| A2->Y negative_unate | rise_transition | 1.08% | 10% | met |
| A2->Y negative_unate | fall_transition | 12.78% | 10% | MISSED |
| A3->Y negative_unate | cell_rise | 1.52% | 10% | met |
| A3->Y negative_unate | cell_fall | 3.77% | 10% | met |
| A3->Y negative_unate | rise_transition | 1.10% | 10% | met |
| A3->Y negative_unate | fall_transition | 2.28% | 10% | met |
| B1->Y negative_unate | cell_rise | 3.14% | 10% | met |
| B1->Y negative_unate | cell_fall | 9.58% | 10% | met |
| B1->Y negative_unate | rise_transition | 5.46% | 10% | met |
| B1->Y negative_unate | fall_transition | 14.70% | 10% | MISSED |
| C1->Y negative_unate | cell_rise | 2.83% | 10% | met |
| C1->Y negative_unate | cell_fall | 12.22% | 10% | MISSED |
| C1->Y negative_unate | rise_transition | 5.46% | 10% | met |
| C1->Y negative_unate | fall_transition | 14.61% | 10% | MISSED |
| B1->Y negative_unate when !A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__o311ai_2_cc.png` in the build folder.

### View rcc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 1.51% | 10% | met |
| A1->Y negative_unate | cell_fall | 4.53% | 10% | met |
| A1->Y negative_unate | rise_transition | 1.19% | 10% | met |
| A1->Y negative_unate | fall_transition | 7.72% | 10% | met |
| A2->Y negative_unate | cell_rise | 2.19% | 10% | met |
| A2->Y negative_unate | cell_fall | 5.13% | 10% | met |
| A2->Y negative_unate | rise_transition | 1.23% | 10% | met |
| A2->Y negative_unate | fall_transition | 6.56% | 10% | met |
| A3->Y negative_unate | cell_rise | 2.98% | 10% | met |
| A3->Y negative_unate | cell_fall | 2.35% | 10% | met |
| A3->Y negative_unate | rise_transition | 1.28% | 10% | met |
| A3->Y negative_unate | fall_transition | 1.73% | 10% | met |
| B1->Y negative_unate | cell_rise | 2.07% | 10% | met |
| B1->Y negative_unate | cell_fall | 4.84% | 10% | met |
| B1->Y negative_unate | rise_transition | 3.42% | 10% | met |
| B1->Y negative_unate | fall_transition | 7.72% | 10% | met |
| C1->Y negative_unate | cell_rise | 1.74% | 10% | met |
| C1->Y negative_unate | cell_fall | 6.40% | 10% | met |
| C1->Y negative_unate | rise_transition | 2.40% | 10% | met |
| C1->Y negative_unate | fall_transition | 7.66% | 10% | met |
| B1->Y negative_unate when !A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when !A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&!A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&!A3&C1 | all | no reference group: held to §9.2 alone | | |
| B1->Y negative_unate when A1&A2&A3&C1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when !A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&!A2&A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&!A3&B1 | all | no reference group: held to §9.2 alone | | |
| C1->Y negative_unate when A1&A2&A3&B1 | all | no reference group: held to §9.2 alone | | |

Histogram of the pooled errors: `sky130A/tt/report/hist_sky130_fd_sc_hd__o311ai_2_rcc.png` in the build folder.

## Gates per view

| view | gate | checks | missed | worst error / limit |
|---|---|---|---|---|
| plain | §3.2 | 17 | 0 | 0.00 |
| plain | §9.1 | 20 | 3 | 1.07 |
| plain | §9.2 | 1112 | 0 | 0.91 |
| plain | §10.1 | 120 | 24 | 4.87 |
| plain | §10.2 | 818 | 0 | 0.42 |
| plain | §10.3 | 1636 | 1 | 1.29 |
| c | §3.2 | 17 | 0 | 0.00 |
| c | §9.1 | 20 | 5 | 1.25 |
| c | §9.2 | 1120 | 6 | 0.90 |
| c | §10.1 | 120 | 11 | 1.87 |
| c | §10.2 | 665 | 0 | 0.49 |
| c | §10.3 | 1330 | 2 | 1.05 |
| cc | §3.2 | 17 | 0 | 0.00 |
| cc | §9.1 | 20 | 5 | 1.48 |
| cc | §9.2 | 1120 | 2 | 0.88 |
| cc | §10.1 | 120 | 19 | 2.70 |
| cc | §10.2 | 684 | 0 | 0.18 |
| cc | §10.3 | 1368 | 0 | 0.84 |
| rcc | §3.2 | 17 | 0 | 0.00 |
| rcc | §9.1 | 20 | 0 | 0.77 |
| rcc | §9.2 | 1112 | 2 | 0.98 |
| rcc | §10.1 | 120 | 20 | 2.47 |
| rcc | §10.2 | 662 | 1 | 2.38 |
| rcc | §10.3 | 1324 | 0 | 0.88 |

### The libraries as written (§9.5)

Each written library read back from its file and judged again by every gate of the entry types it holds, against the direct runs made for the candidate (§9.2 under ccs_ceff: the whole file in one OpenSTA run, each instance tied to its group's state; §6.2: pin capacitances against direct runs, max_capacitance and max_transition against the least last index). A miss here ends the main job with an error; the rows below are of a run that ended.

| view | gate | checks | missed | worst (of limit) |
|---|---|---|---|---|
| plain | §3.2 | 3 | 0 | 0.00 |
| plain | §6.1 | 2 | 0 | 0.00 |
| plain | §6.2 | 17 | 0 | 0.00 |
| plain | §9.1 | 12 | 0 | 0.95 |
| plain | §9.2 | 194 | 0 | 0.79 |
| plain | §10.2 | 106 | 0 | 0.19 |
| plain | §10.3 | 212 | 0 | 0.80 |
| c | §3.2 | 1 | 0 | 0.00 |
| c | §6.1 | 2 | 0 | 0.00 |
| c | §6.2 | 17 | 0 | 0.01 |
| c | §9.1 | 4 | 0 | 0.38 |
| c | §9.2 | 20 | 0 | 0.50 |
| c | §10.1 | 36 | 0 | 0.97 |
| cc | §3.2 | 1 | 0 | 0.00 |
| cc | §6.1 | 2 | 0 | 0.00 |
| cc | §6.2 | 17 | 0 | 0.00 |
| cc | §9.1 | 4 | 0 | 0.38 |
| cc | §9.2 | 64 | 0 | 0.66 |
| cc | §10.1 | 24 | 0 | 0.85 |
| cc | §10.2 | 29 | 0 | 0.14 |
| cc | §10.3 | 58 | 0 | 0.71 |
| rcc | §3.2 | 14 | 0 | 0.00 |
| rcc | §6.1 | 2 | 0 | 0.00 |
| rcc | §6.2 | 17 | 0 | 0.00 |
| rcc | §9.1 | 20 | 0 | 0.77 |
| rcc | §9.2 | 400 | 0 | 0.72 |
| rcc | §10.1 | 24 | 0 | 0.84 |
| rcc | §10.2 | 68 | 0 | 0.18 |
| rcc | §10.3 | 136 | 0 | 0.76 |
- view plain: 48 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)

## Output current vectors (§6.1, §9.2 under ccs_ceff)

Each arc edge's vectors sit on a grid of their own, chosen smallest first so that an emulation of OpenSTA's interpolation (obtrace.char.ccs) misses the characterisation sweep by at most the margin below, as a fraction of §9.2's bound. Measured: OpenSTA (ccs_ceff) against ngspice on a pi load at §9.2's fixed points, points of the vector grid's own intervals (its last ones included) and the emulation's worst spots; a point counts only where its delay and slew did not move when every NLDM table was scaled (timed from the vectors).

| view | arc edge | grid | slews (ns) | loads (pF) | margin | emulated worst | measured worst | points (from vectors) | in the library |
|---|---|---|---|---|---|---|---|---|---|
| plain | A1->Y negative_unate fall | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.70 | 11 (11) | no |
| plain | A1->Y negative_unate rise | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.59 | 0.58 | 10 (10) | no |
| plain | A2->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.63 | 0.64 | 12 (12) | yes |
| plain | A2->Y negative_unate rise | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.72 | 10 (10) | yes |
| plain | A3->Y negative_unate fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.67 | 11 (11) | yes |
| plain | A3->Y negative_unate rise | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.69 | 0.79 | 10 (10) | yes |
| plain | B1->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.64 | 0.63 | 12 (12) | yes |
| plain | B1->Y negative_unate rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.80 | 0.76 | 12 (12) | yes |
| plain | B1->Y negative_unate when !A1&!A2&A3&C1 fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.72 | 11 (11) | no |
| plain | B1->Y negative_unate when !A1&!A2&A3&C1 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.69 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.76 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&A2&!A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.80 | 0.76 | 12 (12) | no |
| plain | B1->Y negative_unate when !A1&A2&A3&C1 fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.73 | 11 (11) | no |
| plain | B1->Y negative_unate when !A1&A2&A3&C1 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.70 | 12 (12) | no |
| plain | B1->Y negative_unate when A1&!A2&A3&C1 fall | 6x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.73 | 11 (11) | no |
| plain | B1->Y negative_unate when A1&!A2&A3&C1 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.70 | 12 (12) | no |
| plain | B1->Y negative_unate when A1&A2&!A3&C1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.86 | 12 (12) | no |
| plain | B1->Y negative_unate when A1&A2&!A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.80 | 0.80 | 12 (12) | no |
| plain | B1->Y negative_unate when A1&A2&A3&C1 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.71 | 0.75 | 11 (11) | no |
| plain | B1->Y negative_unate when A1&A2&A3&C1 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.66 | 0.68 | 12 (12) | no |
| plain | C1->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.74 | 0.74 | 12 (12) | no |
| plain | C1->Y negative_unate rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.83 | 12 (12) | no |
| plain | C1->Y negative_unate when !A1&!A2&A3&B1 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.83 | 11 (11) | no |
| plain | C1->Y negative_unate when !A1&!A2&A3&B1 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.87 | 11 (11) | no |
| plain | C1->Y negative_unate when !A1&A2&!A3&B1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.70 | 11 (11) | no |
| plain | C1->Y negative_unate when !A1&A2&!A3&B1 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.87 | 11 (11) | no |
| plain | C1->Y negative_unate when !A1&A2&A3&B1 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.91 | 11 (11) | no |
| plain | C1->Y negative_unate when !A1&A2&A3&B1 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.81 | 11 (11) | no |
| plain | C1->Y negative_unate when A1&!A2&A3&B1 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.91 | 11 (11) | no |
| plain | C1->Y negative_unate when A1&!A2&A3&B1 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.81 | 11 (11) | no |
| plain | C1->Y negative_unate when A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.78 | 12 (12) | no |
| plain | C1->Y negative_unate when A1&A2&!A3&B1 rise | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.74 | 12 (12) | no |
| plain | C1->Y negative_unate when A1&A2&A3&B1 fall | 7x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.87 | 11 (11) | no |
| plain | C1->Y negative_unate when A1&A2&A3&B1 rise | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.83 | 11 (11) | no |
| c | A1->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.60 | 0.59 | 10 (10) | no |
| c | A1->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.50 | 0.50 | 9 (9) | no |
| c | A2->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.63 | 0.60 | 10 (10) | no |
| c | A2->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.70 | 9 (9) | no |
| c | A3->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.79 | 10 (10) | no |
| c | A3->Y negative_unate rise | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.64 | 0.60 | 10 (9) | no |
| c | B1->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.55 | 0.53 | 12 (12) | no |
| c | B1->Y negative_unate rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.68 | 11 (11) | no |
| c | B1->Y negative_unate when !A1&!A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.76 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&!A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.73 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.63 | 0.59 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&A2&!A3&C1 rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.80 | 11 (10) | no |
| c | B1->Y negative_unate when !A1&A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.77 | 12 (12) | no |
| c | B1->Y negative_unate when !A1&A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.80 | 12 (12) | no |
| c | B1->Y negative_unate when A1&!A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.77 | 12 (12) | no |
| c | B1->Y negative_unate when A1&!A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.80 | 12 (12) | no |
| c | B1->Y negative_unate when A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.67 | 12 (12) | no |
| c | B1->Y negative_unate when A1&A2&!A3&C1 rise | 4x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.71 | 11 (10) | no |
| c | B1->Y negative_unate when A1&A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.90 | 11 (11) | no |
| c | B1->Y negative_unate when A1&A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.75 | 12 (12) | no |
| c | C1->Y negative_unate fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.58 | 0.57 | 12 (12) | no |
| c | C1->Y negative_unate rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.74 | 0.81 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.62 | 0.78 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.79 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.65 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.74 | 0.81 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.83 | 12 (12) | no |
| c | C1->Y negative_unate when !A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.80 | 12 (12) | no |
| c | C1->Y negative_unate when A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.83 | 12 (12) | no |
| c | C1->Y negative_unate when A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.80 | 12 (12) | no |
| c | C1->Y negative_unate when A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.67 | 12 (12) | no |
| c | C1->Y negative_unate when A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.69 | 12 (12) | no |
| c | C1->Y negative_unate when A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.80 | 12 (12) | no |
| c | C1->Y negative_unate when A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.81 | 12 (12) | no |
| cc | A1->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.56 | 0.52 | 10 (10) | no |
| cc | A1->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.56 | 0.50 | 9 (9) | no |
| cc | A2->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.63 | 0.60 | 10 (10) | no |
| cc | A2->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.72 | 9 (9) | no |
| cc | A3->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.53 | 0.52 | 12 (12) | yes |
| cc | A3->Y negative_unate rise | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.66 | 10 (10) | yes |
| cc | B1->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.56 | 0.53 | 12 (12) | no |
| cc | B1->Y negative_unate rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.69 | 11 (11) | no |
| cc | B1->Y negative_unate when !A1&!A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.73 | 12 (12) | no |
| cc | B1->Y negative_unate when !A1&!A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.78 | 12 (12) | no |
| cc | B1->Y negative_unate when !A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.64 | 0.63 | 12 (12) | no |
| cc | B1->Y negative_unate when !A1&A2&!A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.68 | 11 (11) | no |
| cc | B1->Y negative_unate when !A1&A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.69 | 0.88 | 11 (11) | no |
| cc | B1->Y negative_unate when !A1&A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.73 | 12 (12) | no |
| cc | B1->Y negative_unate when A1&!A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.65 | 11 (11) | no |
| cc | B1->Y negative_unate when A1&!A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.74 | 12 (12) | no |
| cc | B1->Y negative_unate when A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.67 | 12 (12) | no |
| cc | B1->Y negative_unate when A1&A2&!A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.70 | 11 (11) | no |
| cc | B1->Y negative_unate when A1&A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.68 | 11 (10) | no |
| cc | B1->Y negative_unate when A1&A2&A3&C1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.74 | 12 (12) | no |
| cc | C1->Y negative_unate fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.59 | 0.57 | 12 (12) | no |
| cc | C1->Y negative_unate rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.74 | 0.75 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.70 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.82 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.67 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.74 | 0.73 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.76 | 12 (12) | no |
| cc | C1->Y negative_unate when !A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.83 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.68 | 0.76 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.83 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.73 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.69 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.85 | 12 (12) | no |
| cc | C1->Y negative_unate when A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.83 | 12 (12) | no |
| rcc | A1->Y negative_unate fall | 4x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.72 | 10 (10) | yes |
| rcc | A1->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.51 | 0.51 | 9 (9) | yes |
| rcc | A2->Y negative_unate fall | 5x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.60 | 0.57 | 10 (10) | yes |
| rcc | A2->Y negative_unate rise | 3x2 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.76 | 0.71 | 9 (9) | yes |
| rcc | A3->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.55 | 0.52 | 12 (12) | yes |
| rcc | A3->Y negative_unate rise | 3x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.59 | 10 (10) | yes |
| rcc | B1->Y negative_unate fall | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.74 | 11 (11) | no |
| rcc | B1->Y negative_unate rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.68 | 11 (11) | no |
| rcc | B1->Y negative_unate when !A1&!A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.75 | 0.72 | 12 (12) | no |
| rcc | B1->Y negative_unate when !A1&!A2&A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.75 | 11 (11) | no |
| rcc | B1->Y negative_unate when !A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.61 | 12 (12) | no |
| rcc | B1->Y negative_unate when !A1&A2&!A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.70 | 11 (11) | no |
| rcc | B1->Y negative_unate when !A1&A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.75 | 11 (11) | no |
| rcc | B1->Y negative_unate when !A1&A2&A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.78 | 11 (11) | no |
| rcc | B1->Y negative_unate when A1&!A2&A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.79 | 0.75 | 12 (12) | no |
| rcc | B1->Y negative_unate when A1&!A2&A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.79 | 11 (11) | no |
| rcc | B1->Y negative_unate when A1&A2&!A3&C1 fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.67 | 12 (12) | no |
| rcc | B1->Y negative_unate when A1&A2&!A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.67 | 11 (11) | no |
| rcc | B1->Y negative_unate when A1&A2&A3&C1 fall | 5x5 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.67 | 0.67 | 11 (11) | no |
| rcc | B1->Y negative_unate when A1&A2&A3&C1 rise | 6x3 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.77 | 11 (11) | no |
| rcc | C1->Y negative_unate fall | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.70 | 0.63 | 12 (11) | no |
| rcc | C1->Y negative_unate rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.98 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.62 | 0.72 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.77 | 0.79 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.66 | 0.66 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.69 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.76 | 12 (12) | no |
| rcc | C1->Y negative_unate when !A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.82 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&!A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.65 | 0.76 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&!A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.83 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&A2&!A3&B1 fall | 6x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.73 | 0.66 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&A2&!A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.72 | 0.69 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&A2&A3&B1 fall | 7x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.63 | 0.82 | 12 (12) | no |
| rcc | C1->Y negative_unate when A1&A2&A3&B1 rise | 5x4 | 0.0099 to 1.5 | 0.00015 to 0.08653 | 0.80 | 0.78 | 0.83 | 12 (12) | no |

## Files written (§6.3)

Each file's bytes by what they hold (obtrace.liberty.budget, read from the file as written): NLDM tables, CCS vectors, receiver tables, templates, comments, whitespace (indentation and line breaks) and the rest (header, pins, timing group heads). The form is how the writer spelled the file (obtrace.liberty.writer.Form): full, or what it gave up on form where the full text did not fit the bound (a table's indices left to its template, no indentation, fewer digits of table values), before any content was left out.

| view | bytes | NLDM | vectors | receiver | templates | comments | whitespace | other | form | arcs written | vectors written |
|---|---|---|---|---|---|---|---|---|---|---|---|
| plain | 39376 | 7834 | 21428 | 0 | 403 | 3056 | 4103 | 2552 | full | 3 | 6 |
| c | 11394 | 2592 | 0 | 1300 | 408 | 3021 | 1704 | 2369 | full | 1 | 0 |
| cc | 17129 | 2572 | 5897 | 860 | 544 | 2901 | 1986 | 2369 | full | 1 | 2 |
| rcc | 49161 | 23106 | 13959 | 538 | 544 | 5058 | 1635 | 4321 | indent False, table_digits 4, table_indices False | 14 | 6 |

## Left out of the written libraries (§9.5)

- view plain: arc A1->Y negative_unate: §9.1 error 0.2543 against 0.25 (plain A1->Y negative_unate cell_fall)
- view plain: arc C1->Y negative_unate: §9.1 error 0.2685 against 0.25 (plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when !A1&!A2&A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when !A1&A2&!A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when !A1&A2&A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when A1&!A2&A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when A1&A2&!A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: arc C1->Y negative_unate when A1&A2&A3&B1: §9.1 error 0.2685 against 0.25 (its group without when left out: plain C1->Y negative_unate fall_transition)
- view plain: receiver A1 fall: §10.1 error 0.03737 against 0.02552 (plain pin A1 fall, source slew 0.2823 ns through 7.274e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 3.67 fF over the tenth of the swing before the delay threshold and 4.18 fF after it, against receiver_capacitance1 3.36 fF (20-50%) and receiver_capacitance2 4.05 fF (50-80%); under this drive the pin took 3.37 fF (20-50%) and 4.54 fF (50-80%), the tables at its slew of 0.4729 ns give 3.38 and 4.24 fF)
- view plain: receiver A1 rise: §10.1 error 0.004688 against 0.0023 (plain pin A1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.75 fF over the tenth of the swing before the delay threshold and 4.53 fF after it, against receiver_capacitance1 4.14 fF (20-50%) and receiver_capacitance2 4.31 fF (50-80%); under this drive the pin took 4.17 fF (20-50%) and 4.27 fF (50-80%), the tables at its slew of 0.2856 ns give 4.14 and 4.31 fF)
- view plain: receiver A2 fall: §10.1 error 0.002128 against 0.002 (plain pin A2 fall, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 3.59 fF over the tenth of the swing before the delay threshold and 3.86 fF after it, against receiver_capacitance1 3.32 fF (20-50%) and receiver_capacitance2 3.64 fF (50-80%); under this drive the pin took 3.33 fF (20-50%) and 3.63 fF (50-80%), the tables at its slew of 0.2862 ns give 3.32 and 3.65 fF)
- view plain: receiver A2 rise: §10.1 error 0.004838 against 0.002319 (plain pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.79 fF over the tenth of the swing before the delay threshold and 4.81 fF after it, against receiver_capacitance1 4.16 fF (20-50%) and receiver_capacitance2 4.48 fF (50-80%); under this drive the pin took 4.2 fF (20-50%) and 4.43 fF (50-80%), the tables at its slew of 0.287 ns give 4.16 and 4.48 fF)
- view plain: receiver A3 fall: §10.1 error 0.02411 against 0.02181 (plain pin A3 fall, source slew 0.2823 ns through 7.028e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 3.55 fF over the tenth of the swing before the delay threshold and 3.53 fF after it, against receiver_capacitance1 3.34 fF (20-50%) and receiver_capacitance2 3.31 fF (50-80%); under this drive the pin took 3.34 fF (20-50%) and 3.66 fF (50-80%), the tables at its slew of 0.412 ns give 3.34 and 3.46 fF)
- view plain: receiver A3 rise: §10.1 error 0.006917 against 0.003196 (plain pin A3 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 3.77 fF over the tenth of the swing before the delay threshold and 3.85 fF after it, against receiver_capacitance1 3.61 fF (20-50%) and receiver_capacitance2 3.81 fF (50-80%); under this drive the pin took 3.56 fF (20-50%) and 5.04 fF (50-80%), the tables at its slew of 0.05699 ns give 3.66 and 4.34 fF)
- view plain: receiver B1 fall: §10.1 error 0.002498 against 0.002 (plain pin B1 fall, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 3.72 fF over the tenth of the swing before the delay threshold and 4.2 fF after it, against receiver_capacitance1 3.41 fF (20-50%) and receiver_capacitance2 4.65 fF (50-80%); under this drive the pin took 3.41 fF (20-50%) and 4.82 fF (50-80%), the tables at its slew of 0.2952 ns give 3.41 and 4.66 fF)
- view plain: receiver B1 rise: §10.1 error 0.007101 against 0.002475 (plain pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.14 fF over the tenth of the swing before the delay threshold and 5.02 fF after it, against receiver_capacitance1 4.24 fF (20-50%) and receiver_capacitance2 4.71 fF (50-80%); under this drive the pin took 4.34 fF (20-50%) and 4.6 fF (50-80%), the tables at its slew of 0.2884 ns give 4.25 and 4.7 fF)
- view plain: receiver C1 fall: §10.1 error 0.008332 against 0.003089 (plain pin C1 fall, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 3.61 fF over the tenth of the swing before the delay threshold and 3.8 fF after it, against receiver_capacitance1 3.33 fF (20-50%) and receiver_capacitance2 3.68 fF (50-80%); under this drive the pin took 3.29 fF (20-50%) and 4.82 fF (50-80%), the tables at its slew of 0.05345 ns give 3.33 and 4.13 fF)
- view plain: receiver C1 rise: §10.1 error 0.0173 against 0.003552 (plain pin C1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 3.54 fF over the tenth of the swing before the delay threshold and 3.5 fF after it, against receiver_capacitance1 3.51 fF (20-50%) and receiver_capacitance2 3.36 fF (50-80%); under this drive the pin took 3.68 fF (20-50%) and 5.45 fF (50-80%), the tables at its slew of 0.05374 ns give 3.74 and 3.95 fF)
- view plain: arc B1->Y negative_unate when !A1&!A2&A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when !A1&A2&!A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when !A1&A2&A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when A1&!A2&A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when A1&A2&!A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view plain: arc B1->Y negative_unate when A1&A2&A3&C1: §9.2 error 8.571e-05 against 0.002847 (its group without when, B1->Y negative_unate, timed with it as written: plain B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.001374+0.003206 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view c: arc A1->Y negative_unate: §9.1 error 0.1247 against 0.1 (c A1->Y negative_unate fall_transition)
- view c: arc A2->Y negative_unate: §9.1 error 0.1014 against 0.1 (c A2->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate: §9.1 error 0.1223 against 0.1 (c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when !A1&!A2&A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when !A1&A2&!A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when !A1&A2&A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when A1&!A2&A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when A1&A2&!A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc B1->Y negative_unate when A1&A2&A3&C1: §9.1 error 0.1223 against 0.1 (its group without when left out: c B1->Y negative_unate fall_transition)
- view c: arc C1->Y negative_unate: §9.1 error 0.1248 against 0.1 (c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when !A1&!A2&A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when !A1&A2&!A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when !A1&A2&A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when A1&!A2&A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when A1&A2&!A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: arc C1->Y negative_unate when A1&A2&A3&B1: §9.1 error 0.1248 against 0.1 (its group without when left out: c C1->Y negative_unate cell_fall)
- view c: output_current vectors of arc A3->Y negative_unate: §9.2 error 0.004653 against 0.02017 (c A3->Y negative_unate rise under ccs_ceff (each group alone) at slew 0.6507 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.63 of the bound)): delay (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0865278 pF: OpenSTA times it from NLDM))
- view c: receiver A1 rise: §10.1 error 0.002463 against 0.002429 (c pin A1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 4.98 fF over the tenth of the swing before the delay threshold and 5.15 fF after it, against receiver_capacitance1 4.62 fF (20-50%) and receiver_capacitance2 4.66 fF (50-80%); under this drive the pin took 4.64 fF (20-50%) and 4.63 fF (50-80%), the tables at its slew of 0.285 ns give 4.62 and 4.66 fF)
- view c: receiver A2 rise: §10.1 error 0.002629 against 0.002444 (c pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.02 fF over the tenth of the swing before the delay threshold and 5.19 fF after it, against receiver_capacitance1 4.63 fF (20-50%) and receiver_capacitance2 4.83 fF (50-80%); under this drive the pin took 4.65 fF (20-50%) and 4.79 fF (50-80%), the tables at its slew of 0.2865 ns give 4.63 and 4.83 fF)
- view c: receiver A3 rise: §10.1 error 0.00276 against 0.002475 (c pin A3 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.09 fF over the tenth of the swing before the delay threshold and 5.29 fF after it, against receiver_capacitance1 4.68 fF (20-50%) and receiver_capacitance2 5.33 fF (50-80%); under this drive the pin took 4.7 fF (20-50%) and 5.32 fF (50-80%), the tables at its slew of 0.2908 ns give 4.69 and 5.33 fF)
- view c: receiver B1 fall: §10.1 error 0.05012 against 0.02684 (c pin B1 fall, source slew 0.2823 ns through 6.048e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.38 fF over the tenth of the swing before the delay threshold and 4.75 fF after it, against receiver_capacitance1 4.07 fF (20-50%) and receiver_capacitance2 4.96 fF (50-80%); under this drive the pin took 4.08 fF (20-50%) and 5.87 fF (50-80%), the tables at its slew of 0.4867 ns give 4.08 and 5.34 fF)
- view c: receiver B1 rise: §10.1 error 0.004002 against 0.002594 (c pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.4 fF over the tenth of the swing before the delay threshold and 5.43 fF after it, against receiver_capacitance1 4.8 fF (20-50%) and receiver_capacitance2 5.38 fF (50-80%); under this drive the pin took 4.83 fF (20-50%) and 5.35 fF (50-80%), the tables at its slew of 0.2903 ns give 4.8 and 5.37 fF)
- view c: receiver C1 fall: §10.1 error 0.03866 against 0.0277 (c pin C1 fall, source slew 0.2823 ns through 6.087e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.32 fF over the tenth of the swing before the delay threshold and 4.82 fF after it, against receiver_capacitance1 4 fF (20-50%) and receiver_capacitance2 5.28 fF (50-80%); under this drive the pin took 4 fF (20-50%) and 6.26 fF (50-80%), the tables at its slew of 0.5154 ns give 4.01 and 5.83 fF)
- view c: receiver C1 rise: §10.1 error 0.00336 against 0.003062 (c pin C1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.26 fF over the tenth of the swing before the delay threshold and 4.12 fF after it, against receiver_capacitance1 4.21 fF (20-50%) and receiver_capacitance2 3.84 fF (50-80%); under this drive the pin took 4.31 fF (20-50%) and 4.44 fF (50-80%), the tables at its slew of 0.05787 ns give 4.34 and 4.09 fF)
- view cc: arc A1->Y negative_unate: §9.1 error 0.148 against 0.1 (cc A1->Y negative_unate fall_transition)
- view cc: arc A2->Y negative_unate: §9.1 error 0.1278 against 0.1 (cc A2->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate: §9.1 error 0.147 against 0.1 (cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when !A1&!A2&A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when !A1&A2&!A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when !A1&A2&A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when A1&!A2&A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when A1&A2&!A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc B1->Y negative_unate when A1&A2&A3&C1: §9.1 error 0.147 against 0.1 (its group without when left out: cc B1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate: §9.1 error 0.1461 against 0.1 (cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when !A1&!A2&A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when !A1&A2&!A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when !A1&A2&A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when A1&!A2&A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when A1&A2&!A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: arc C1->Y negative_unate when A1&A2&A3&B1: §9.1 error 0.1461 against 0.1 (its group without when left out: cc C1->Y negative_unate fall_transition)
- view cc: receiver A1 fall: §10.1 error 0.02737 against 0.02511 (cc pin A1 fall, source slew 0.2823 ns through 6.279e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.26 fF over the tenth of the swing before the delay threshold and 4.74 fF after it, against receiver_capacitance1 3.95 fF (20-50%) and receiver_capacitance2 4.76 fF (50-80%); under this drive the pin took 3.96 fF (20-50%) and 5.2 fF (50-80%), the tables at its slew of 0.4748 ns give 3.96 and 4.94 fF)
- view cc: receiver A1 rise: §10.1 error 0.003404 against 0.002494 (cc pin A1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.12 fF over the tenth of the swing before the delay threshold and 5.51 fF after it, against receiver_capacitance1 4.65 fF (20-50%) and receiver_capacitance2 4.99 fF (50-80%); under this drive the pin took 4.68 fF (20-50%) and 4.94 fF (50-80%), the tables at its slew of 0.2878 ns give 4.66 and 4.99 fF)
- view cc: receiver A2 rise: §10.1 error 0.00351 against 0.002507 (cc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.16 fF over the tenth of the swing before the delay threshold and 5.54 fF after it, against receiver_capacitance1 4.67 fF (20-50%) and receiver_capacitance2 5.08 fF (50-80%); under this drive the pin took 4.7 fF (20-50%) and 5.02 fF (50-80%), the tables at its slew of 0.2886 ns give 4.67 and 5.08 fF)
- view cc: receiver A3 rise: §10.1 error 0.003609 against 0.002536 (cc pin A3 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.23 fF over the tenth of the swing before the delay threshold and 5.65 fF after it, against receiver_capacitance1 4.71 fF (20-50%) and receiver_capacitance2 5.83 fF (50-80%); under this drive the pin took 4.74 fF (20-50%) and 5.83 fF (50-80%), the tables at its slew of 0.2951 ns give 4.72 and 5.83 fF)
- view cc: receiver B1 fall: §10.1 error 0.05509 against 0.02772 (cc pin B1 fall, source slew 0.2823 ns through 5.857e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.38 fF over the tenth of the swing before the delay threshold and 4.81 fF after it, against receiver_capacitance1 4.07 fF (20-50%) and receiver_capacitance2 5.22 fF (50-80%); under this drive the pin took 4.08 fF (20-50%) and 6.41 fF (50-80%), the tables at its slew of 0.4993 ns give 4.08 and 5.77 fF)
- view cc: receiver B1 rise: §10.1 error 0.004264 against 0.002614 (cc pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.45 fF over the tenth of the swing before the delay threshold and 5.73 fF after it, against receiver_capacitance1 4.8 fF (20-50%) and receiver_capacitance2 5.9 fF (50-80%); under this drive the pin took 4.85 fF (20-50%) and 5.86 fF (50-80%), the tables at its slew of 0.2949 ns give 4.81 and 5.89 fF)
- view cc: receiver C1 fall: §10.1 error 0.005976 against 0.003324 (cc pin C1 fall, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.19 fF over the tenth of the swing before the delay threshold and 4.38 fF after it, against receiver_capacitance1 3.91 fF (20-50%) and receiver_capacitance2 4.26 fF (50-80%); under this drive the pin took 3.84 fF (20-50%) and 5.12 fF (50-80%), the tables at its slew of 0.06051 ns give 3.9 and 4.6 fF)
- view cc: receiver C1 rise: §10.1 error 0.009347 against 0.003457 (cc pin C1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.43 fF over the tenth of the swing before the delay threshold and 4.13 fF after it, against receiver_capacitance1 4.39 fF (20-50%) and receiver_capacitance2 3.63 fF (50-80%); under this drive the pin took 4.25 fF (20-50%) and 5.13 fF (50-80%), the tables at its slew of 0.0598 ns give 4.3 and 4.32 fF)
- view rcc: output_current vectors of arc B1->Y negative_unate: §10.2 error 0.04769 against 0.02 (rcc B1->Y negative_unate output_current_rise at slew 0.2823 ns, load 0.00015 pF)
- view rcc: output_current vectors of arc C1->Y negative_unate: §9.2 error 2.257e-05 against 0.002622 (rcc C1->Y negative_unate fall under ccs_ceff (each group alone) at slew 0.05313 ns, RC 500 ohm with 4.5e-05+0.000105 pF (emulation's worst spot (0.70 of the bound)): slew (timed from NLDM: the result moved with the NLDM tables) (outside the vectors' slews 0.0099-1.5 ns or loads 0.00015-0.0865278 pF: OpenSTA times it from NLDM))
- view rcc: receiver A1 fall: §10.1 error 0.02762 against 0.02512 (rcc pin A1 fall, source slew 0.2823 ns through 6.287e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.25 fF over the tenth of the swing before the delay threshold and 4.72 fF after it, against receiver_capacitance1 3.94 fF (20-50%) and receiver_capacitance2 4.76 fF (50-80%); under this drive the pin took 3.95 fF (20-50%) and 5.19 fF (50-80%), the tables at its slew of 0.4748 ns give 3.96 and 4.93 fF)
- view rcc: receiver A1 rise: §10.1 error 0.003347 against 0.002486 (rcc pin A1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.1 fF over the tenth of the swing before the delay threshold and 5.54 fF after it, against receiver_capacitance1 4.64 fF (20-50%) and receiver_capacitance2 5 fF (50-80%); under this drive the pin took 4.68 fF (20-50%) and 4.95 fF (50-80%), the tables at its slew of 0.288 ns give 4.65 and 5 fF)
- view rcc: receiver A2 rise: §10.1 error 0.003458 against 0.002499 (rcc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.14 fF over the tenth of the swing before the delay threshold and 5.56 fF after it, against receiver_capacitance1 4.66 fF (20-50%) and receiver_capacitance2 5.08 fF (50-80%); under this drive the pin took 4.69 fF (20-50%) and 5.02 fF (50-80%), the tables at its slew of 0.2886 ns give 4.66 and 5.08 fF)
- view rcc: receiver A3 rise: §10.1 error 0.005555 against 0.003558 (rcc pin A3 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.42 fF over the tenth of the swing before the delay threshold and 4.48 fF after it, against receiver_capacitance1 4.27 fF (20-50%) and receiver_capacitance2 4.4 fF (50-80%); under this drive the pin took 4.35 fF (20-50%) and 5.44 fF (50-80%), the tables at its slew of 0.0656 ns give 4.39 and 4.91 fF)
- view rcc: receiver B1 fall: §10.1 error 0.05641 against 0.02785 (rcc pin B1 fall, source slew 0.2823 ns through 5.887e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 4.37 fF over the tenth of the swing before the delay threshold and 4.8 fF after it, against receiver_capacitance1 4.07 fF (20-50%) and receiver_capacitance2 5.21 fF (50-80%); under this drive the pin took 4.07 fF (20-50%) and 6.41 fF (50-80%), the tables at its slew of 0.5005 ns give 4.08 and 5.76 fF)
- view rcc: receiver B1 rise: §10.1 error 0.004149 against 0.002598 (rcc pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 5.4 fF over the tenth of the swing before the delay threshold and 5.71 fF after it, against receiver_capacitance1 4.78 fF (20-50%) and receiver_capacitance2 5.88 fF (50-80%); under this drive the pin took 4.83 fF (20-50%) and 5.85 fF (50-80%), the tables at its slew of 0.2949 ns give 4.79 and 5.88 fF)
- view rcc: receiver C1 fall: §10.1 error 0.006698 against 0.003346 (rcc pin C1 fall, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 3.98 fF over the tenth of the swing before the delay threshold and 4.24 fF after it, against receiver_capacitance1 3.78 fF (20-50%) and receiver_capacitance2 4.26 fF (50-80%); under this drive the pin took 3.83 fF (20-50%) and 5.17 fF (50-80%), the tables at its slew of 0.06021 ns give 3.86 and 4.59 fF)
- view rcc: receiver C1 rise: §10.1 error 0.008356 against 0.003383 (rcc pin C1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 4.45 fF over the tenth of the swing before the delay threshold and 4.37 fF after it, against receiver_capacitance1 4.38 fF (20-50%) and receiver_capacitance2 3.89 fF (50-80%); under this drive the pin took 4.3 fF (20-50%) and 5.01 fF (50-80%), the tables at its slew of 0.05931 ns give 4.28 and 4.27 fF)
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when A1&A2&A3&C1: left out for size (§6.3): the file with them was 155213 bytes against the bound of 50000; NLDM alone there: error 0.01135 ns against 0.0128 (0.89 of §9.2's bound) at rcc B1->Y negative_unate when A1&A2&A3&C1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when !A1&A2&A3&C1: left out for size (§6.3): the file with them was 151616 bytes against the bound of 50000; NLDM alone there: error 0.01137 ns against 0.0128 (0.89 of §9.2's bound) at rcc B1->Y negative_unate when !A1&A2&A3&C1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when A1&!A2&A3&C1: left out for size (§6.3): the file with them was 148024 bytes against the bound of 50000; NLDM alone there: error 0.008852 ns against 0.01018 (0.87 of §9.2's bound) at rcc B1->Y negative_unate when A1&!A2&A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when !A1&A2&A3&C1: left out for size (§6.3): the file with them was 143929 bytes against the bound of 50000; NLDM alone there: error 0.008712 ns against 0.009847 (0.88 of §9.2's bound) at rcc B1->Y negative_unate when !A1&A2&A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.002884+0.006729 pF (vector grid: slew interval 3, load interval 1): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when A1&A2&A3&C1: left out for size (§6.3): the file with them was 138842 bytes against the bound of 50000; NLDM alone there: error 0.008473 ns against 0.009618 (0.88 of §9.2's bound) at rcc B1->Y negative_unate when A1&A2&A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.002884+0.006729 pF (vector grid: slew interval 3, load interval 1): slew
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when A1&A2&!A3&C1: left out for size (§6.3): the file with them was 133750 bytes against the bound of 50000; NLDM alone there: error 0.01732 ns against 0.01848 (0.94 of §9.2's bound) at rcc B1->Y negative_unate when A1&A2&!A3&C1 rise under ccs_ceff (each group alone) at slew 0.0878 ns, RC 500 ohm with 0.01764+0.04116 pF (table grid: slew interval 2, load interval 5): slew
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when !A1&A2&!A3&C1: left out for size (§6.3): the file with them was 130200 bytes against the bound of 50000; NLDM alone there: error 0.01732 ns against 0.01848 (0.94 of §9.2's bound) at rcc B1->Y negative_unate when !A1&A2&!A3&C1 rise under ccs_ceff (each group alone) at slew 0.0878 ns, RC 500 ohm with 0.01764+0.04116 pF (table grid: slew interval 2, load interval 5): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when !A1&!A2&A3&C1: left out for size (§6.3): the file with them was 126651 bytes against the bound of 50000; NLDM alone there: error 0.009436 ns against 0.01091 (0.86 of §9.2's bound) at rcc B1->Y negative_unate when !A1&!A2&A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when !A1&A2&!A3&C1: left out for size (§6.3): the file with them was 122534 bytes against the bound of 50000; NLDM alone there: error 0.00917 ns against 0.01123 (0.82 of §9.2's bound) at rcc B1->Y negative_unate when !A1&A2&!A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when !A1&A2&A3&B1: left out for size (§6.3): the file with them was 118378 bytes against the bound of 50000; NLDM alone there: error 0.01125 ns against 0.01186 (0.95 of §9.2's bound) at rcc C1->Y negative_unate when !A1&A2&A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc B1->Y negative_unate when A1&A2&!A3&C1: left out for size (§6.3): the file with them was 112675 bytes against the bound of 50000; NLDM alone there: error 0.008639 ns against 0.0104 (0.83 of §9.2's bound) at rcc B1->Y negative_unate when A1&A2&!A3&C1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when A1&A2&A3&B1: left out for size (§6.3): the file with them was 108546 bytes against the bound of 50000; NLDM alone there: error 0.01106 ns against 0.01167 (0.95 of §9.2's bound) at rcc C1->Y negative_unate when A1&A2&A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when !A1&!A2&A3&B1: left out for size (§6.3): the file with them was 102821 bytes against the bound of 50000; NLDM alone there: error 0.01183 ns against 0.01247 (0.95 of §9.2's bound) at rcc C1->Y negative_unate when !A1&!A2&A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when A1&A2&!A3&B1: left out for size (§6.3): the file with them was 97118 bytes against the bound of 50000; NLDM alone there: error 0.0164 ns against 0.01608 (1.02 of §9.2's bound) at rcc C1->Y negative_unate when A1&A2&!A3&B1 rise under ccs_ceff (each group alone) at slew 0.9643 ns, RC 500 ohm with 0.006752+0.01576 pF (vector grid: slew interval 3, load interval 1): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when !A1&A2&!A3&B1: left out for size (§6.3): the file with them was 93155 bytes against the bound of 50000; NLDM alone there: error 0.01637 ns against 0.01608 (1.02 of §9.2's bound) at rcc C1->Y negative_unate when !A1&A2&!A3&B1 rise under ccs_ceff (each group alone) at slew 0.9643 ns, RC 500 ohm with 0.006752+0.01576 pF (vector grid: slew interval 3, load interval 1): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when A1&!A2&A3&B1: left out for size (§6.3): the file with them was 89190 bytes against the bound of 50000; NLDM alone there: error 0.01274 ns against 0.01265 (1.01 of §9.2's bound) at rcc C1->Y negative_unate when A1&!A2&A3&B1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when A1&!A2&A3&B1: left out for size (§6.3): the file with them was 85244 bytes against the bound of 50000; NLDM alone there: error 0.01128 ns against 0.01187 (0.95 of §9.2's bound) at rcc C1->Y negative_unate when A1&!A2&A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when A1&A2&A3&B1: left out for size (§6.3): the file with them was 79523 bytes against the bound of 50000; NLDM alone there: error 0.01273 ns against 0.01265 (1.01 of §9.2's bound) at rcc C1->Y negative_unate when A1&A2&A3&B1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when !A1&A2&A3&B1: left out for size (§6.3): the file with them was 75568 bytes against the bound of 50000; NLDM alone there: error 0.01274 ns against 0.01265 (1.01 of §9.2's bound) at rcc C1->Y negative_unate when !A1&A2&A3&B1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when A1&A2&!A3&B1: left out for size (§6.3): the file with them was 71612 bytes against the bound of 50000; NLDM alone there: error 0.01046 ns against 0.01209 (0.86 of §9.2's bound) at rcc C1->Y negative_unate when A1&A2&!A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_fall vectors of arc C1->Y negative_unate when !A1&A2&!A3&B1: left out for size (§6.3): the file with them was 66645 bytes against the bound of 50000; NLDM alone there: error 0.01108 ns against 0.01277 (0.87 of §9.2's bound) at rcc C1->Y negative_unate when !A1&A2&!A3&B1 fall under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when A1&!A2&A3&C1: left out for size (§6.3): the file with them was 61678 bytes against the bound of 50000; NLDM alone there: error 0.01136 ns against 0.0128 (0.89 of §9.2's bound) at rcc B1->Y negative_unate when A1&!A2&A3&C1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc B1->Y negative_unate when !A1&!A2&A3&C1: left out for size (§6.3): the file with them was 58085 bytes against the bound of 50000; NLDM alone there: error 0.01134 ns against 0.01281 (0.89 of §9.2's bound) at rcc B1->Y negative_unate when !A1&!A2&A3&C1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: output_current_rise vectors of arc C1->Y negative_unate when !A1&!A2&A3&B1: left out for size (§6.3): the file with them was 54484 bytes against the bound of 50000; NLDM alone there: error 0.01272 ns against 0.01266 (1.00 of §9.2's bound) at rcc C1->Y negative_unate when !A1&!A2&A3&B1 rise under ccs_ceff (each group alone) at slew 1.075 ns, RC 500 ohm with 0.003217+0.007507 pF (table grid: slew interval 5, load interval 3): slew
- view rcc: state B1->Y negative_unate when !A1&A2&!A3&C1: left out for size (§6.3): the file with it was 50543 bytes against the bound of 50000; its delays differ from its group without when by up to 4.60 of §9.2's bound on the grid
- view rcc: state C1->Y negative_unate when !A1&A2&!A3&B1: left out for size (§6.3): the file with it was 52811 bytes against the bound of 50000; its delays differ from its group without when by up to 5.29 of §9.2's bound on the grid
- view rcc: state B1->Y negative_unate when A1&A2&!A3&C1: left out for size (§6.3): the file with it was 50883 bytes against the bound of 50000; its delays differ from its group without when by up to 6.32 of §9.2's bound on the grid

## Planted faults (§11)

As recorded by each fault's test in this build folder (the tests run after the main job; a fault without a record is not counted):

| fault | caught | by | commit |
|---|---|---|---|
| F1 | yes | §9.3 on path a2_pair_b1, view cc: +33702.7%, +47893.0% | 3d115e4 with uncommitted changes |
| F2 | yes | §10.1 in view cc on A1 rise: worst 3.94 of the bound (cc pin A1 rise, source slew 0.2823 ns through 1.109e+05 ohm (time constant near the slew): delay) | 3d115e4 with uncommitted changes |
| F3 | yes | §10.3 delay on 48 of 51 vectors of B1->Y in view cc past the bound (worst 625.7 of it) | 3d115e4 with uncommitted changes |
| F4 | yes | §9.3 on path a2_pair_b1, view cc: -10.8%, -18.7% | 3d115e4 with uncommitted changes |
| F5 | yes | §9.1/§9.2 on A1->Y in the written plain library: 24 of 24 checks past the bound | 3d115e4 with uncommitted changes |
| F6 | yes | §9.3 on path a2_pair_b1, view rcc: +245.7%, +86.7% | 3d115e4 with uncommitted changes |
| F7 | yes | sense check on 1 groups from B1 in view cc: B1->Y positive_unate 3 states | 3d115e4 with uncommitted changes |
| F8 | yes | §9.1 on B1->Y cell_fall in view c: 31.1% | 3d115e4 with uncommitted changes |

## The paths (§9.3)

Each path of project.toml [[paths]]: u1 takes port in on one input and drives line A of the pair into one input of u2, whose output carries the [sdc] load; line B is held quiet. ngspice uses the view's cell netlists and the pair's extracted RC; OpenSTA (ccs_ceff) the view's written Liberty and the pair's SPEF. The plain view uses the rcc wire. A path whose arcs were left out of a view's library is not timed there.

- a1_pair_b1: sky130_fd_sc_hd__a21oi_1 u1, input A1 (A2 = 1, B1 = 0), line A of the pair, sky130_fd_sc_hd__a21oi_1 u2, input B1 (A1 = 0, A2 = 1)
- a2_pair_b1: sky130_fd_sc_hd__a21oi_1 u1, input A2 (A1 = 1, B1 = 0), line A of the pair, sky130_fd_sc_hd__a21oi_1 u2, input B1 (A1 = 0, A2 = 1)

The last column names the model OpenSTA timed each cell stage from: output_current where the stage's delay and slew did not move when every NLDM table of the library was scaled by 1.25 (a second OpenSTA run), NLDM where they moved. OpenSTA's ccs_ceff uses the vectors only on an RC net with a resistor: u2 drives the port with the [sdc] load set by set_load (a lumped load), and the pair's line has no resistor in the c and cc views, so those stages come out NLDM there.

The CCS columns time the written library with ccs_ceff (§8.2, held to §9.3's limit); the NLDM columns the same library without its output current vectors, with dmp_ceff_elmore (reported beside it, not gated).

| path | view | edge at in | ngspice (ns) | CCS (ns) | CCS error | NLDM (ns) | NLDM error | limit | stages timed from (CCS run) |
|---|---|---|---|---|---|---|---|---|---|
| a1_pair_b1 | plain | rise | 0.3098 | 0.3184 | +2.77% | 0.3183 | +2.76% | 10% | u1/Y: output_current; u2/Y: NLDM |
| a1_pair_b1 | plain | fall | 0.4376 | 0.4368 | -0.20% | 0.4373 | -0.07% | 10% | u1/Y: output_current; u2/Y: NLDM |
| a2_pair_b1 | plain | rise | 0.3101 | 0.3181 | +2.59% | 0.3187 | +2.78% | 10% | u1/Y: output_current; u2/Y: NLDM |
| a2_pair_b1 | plain | fall | 0.4540 | 0.4536 | -0.07% | 0.4537 | -0.06% | 10% | u1/Y: output_current; u2/Y: NLDM |
| a1_pair_b1 | c | - | not timed: A1->Y negative_unate left out (A1->Y negative_unate: §9.1 error 0.1036 against 0.1) | | | | | | |
| a2_pair_b1 | c | rise | 0.3405 | 0.3507 | +3.01% | 0.3507 | +3.01% | 10% | u1/Y: NLDM; u2/Y: NLDM |
| a2_pair_b1 | c | fall | 0.4989 | 0.4986 | -0.07% | 0.4986 | -0.07% | 10% | u1/Y: NLDM; u2/Y: NLDM |
| a1_pair_b1 | cc | - | not timed: A1->Y negative_unate left out (A1->Y negative_unate: §9.1 error 0.1023 against 0.1) | | | | | | |
| a2_pair_b1 | cc | rise | 0.3416 | 0.3523 | +3.13% | 0.3523 | +3.13% | 10% | u1/Y: NLDM; u2/Y: NLDM |
| a2_pair_b1 | cc | fall | 0.4987 | 0.4995 | +0.16% | 0.4995 | +0.16% | 10% | u1/Y: NLDM; u2/Y: NLDM |
| a1_pair_b1 | rcc | - | not timed: A1->Y negative_unate left out (A1->Y negative_unate: §9.1 error 0.1062 against 0.1) | | | | | | |
| a2_pair_b1 | rcc | rise | 0.3463 | 0.3577 | +3.30% | 0.3556 | +2.69% | 10% | u1/Y: output_current; u2/Y: NLDM |
| a2_pair_b1 | rcc | fall | 0.5033 | 0.5033 | -0.01% | 0.5038 | +0.09% | 10% | u1/Y: output_current; u2/Y: NLDM |

Plots of the table, one a view (ngspice, CCS and NLDM per path and edge), in the build folder: `sky130A/tt/report/paths_plain.png`, `sky130A/tt/report/paths_c.png`, `sky130A/tt/report/paths_cc.png`, `sky130A/tt/report/paths_rcc.png`.

## The parallel met1 pair (§7.4)

Two met1 lines at the kit's minimum width and spacing, drawn by the project ('Wires: the parallel met1 pair and its SPEF'). Total coupling capacitance between them, as Magic reported it and as each SPEF carries it (the c view turns coupling into ground capacitance by definition):

| view | Magic (fF) | SPEF, net A (fF) | SPEF, net B (fF) | R a line (ohm) | ground C a line (fF) |
|---|---|---|---|---|---|
| c | 11.2821 | 0.0000 | 0.0000 | 0.00 | 15.8975 |
| cc | 11.2821 | 11.2821 | 11.2821 | 0.00 | 4.6154 |
| rcc | 11.2821 | 11.2821 | 11.2821 | 89.17 | 4.6154 |

