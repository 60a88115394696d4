# The library: sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__xnor2_1, corner tt

Made by `make` (the stages of obtrace.stages, one a unit, then python -m obtrace report) at commit 79e7caf; first stage started 2026-12-18 14:17:09 UTC. Figures are the stage runs' own; nothing here is copied from a shipped library (the kit's Liberty is the reference of §9.1 only).

## Run

- stage runs that made these results: 43, 5030 s summed; 1025 s from the first one's start to the last one's end under make -j8
- ngspice processes: 132 (181 decks, 49 reused: asked for again by a later stage, or made by an earlier run)
- summed ngspice time: 4908 s wall, 4885 s CPU; at most 8 ngspice processes a stage (OBTRACE_JOBS or one a core), and under make no more in all than its job slots
- scheme (obtrace.char.stepping, project.toml [char]): step rule scaled, stop expected, sweep reduced, up to 1200 points a process, ramp runs on

The last CI run recorded in the build folder (build/ci.json; .ci/run at commit 99a3438, 2026-12-18 13:27 UTC): 2 cores, OBTRACE_JOBS 2; set-up 54 s, main job 1969 s, tests 1631 s, unmet list 0 s; whole run 3654 s against §13's 60 minutes (OVER); ended with status 0.

Tool runs of this job (each bounded by project.toml [runner.bounds]; a run past its bound fails by name):

| tool | runs | CPU (s) | longest (s) | its bound (s) | longest run |
|---|---|---|---|---|---|
| magic | 159 | 739.8 | 11.8 | 120 | extract of sky130_fd_sc_hd__a21oi_1 view rcc inventory |
| ngspice | 136 | 4952.7 | 199.2 | 302 | deck sky130_fd_sc_hd__xnor2_1-A-Y-B1-rise-and-7-more (sky130_fd_sc_hd__xnor2_1 view rcc: A-Y-B1-rise, A-Y-B1-fall, A-Y-B0-rise, A-Y-B0-fall, B-Y-A1-rise, B-Y-A1-fall, B-Y-A0-rise, B-Y-A0-fall) |
| sta | 191 | 18.7 | 0.2 | 300 | script nldm_only |
| yosys | 12 | 3.4 | 0.4 | 60 | library map check of obtrace_cc_tt.lib |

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
- view c: 88 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view cc: 66 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)
- view rcc: 64 checks of §9.2 under ccs_ceff missed on a library as first written, and what they judged was left out (listed below)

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

| view | bytes | arcs written | vectors written |
|---|---|---|---|
| plain | 49158 | 3 | 6 |
| c | 30447 | 2 | 4 |
| cc | 31040 | 2 | 4 |
| rcc | 31516 | 2 | 4 |

## Left out of the written libraries (§9.5)

- view plain: receiver A1 fall: §10.1 error 0.0468 against 0.0283 (plain pin A1 fall, source slew 0.2823 ns through 1.41e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.84 fF over the tenth of the swing before the delay threshold and 2.02 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.28 fF (50-80%); under this drive the pin took 1.69 fF (20-50%) and 2.78 fF (50-80%), the tables at its slew of 0.5193 ns give 1.69 and 2.55 fF)
- view plain: receiver A1 rise: §10.1 error 0.02066 against 0.005156 (plain pin A1 rise, source slew 0.05313 ns through 2.653e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 1.88 fF over the tenth of the swing before the delay threshold and 1.89 fF after it, against receiver_capacitance1 1.86 fF (20-50%) and receiver_capacitance2 1.76 fF (50-80%); under this drive the pin took 1.88 fF (20-50%) and 2.44 fF (50-80%), the tables at its slew of 0.08246 ns give 1.89 and 1.89 fF)
- view plain: receiver A2 fall: §10.1 error 0.0569 against 0.02726 (plain pin A2 fall, source slew 0.2823 ns through 1.429e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 1.83 fF over the tenth of the swing before the delay threshold and 2.03 fF after it, against receiver_capacitance1 1.68 fF (20-50%) and receiver_capacitance2 2.11 fF (50-80%); under this drive the pin took 1.69 fF (20-50%) and 2.54 fF (50-80%), the tables at its slew of 0.4882 ns give 1.69 and 2.28 fF)
- view plain: receiver A2 rise: §10.1 error 0.003949 against 0.002 (plain pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.6 fF over the tenth of the swing before the delay threshold and 2.3 fF after it, against receiver_capacitance1 2.14 fF (20-50%) and receiver_capacitance2 2.2 fF (50-80%); under this drive the pin took 2.14 fF (20-50%) and 2.19 fF (50-80%), the tables at its slew of 0.283 ns give 2.14 and 2.2 fF)
- view plain: receiver B1 fall: §10.1 error 0.006888 against 0.004347 (plain pin B1 fall, source slew 0.05313 ns through 2.587e+04 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.05313 ns at the pin): 1.76 fF over the tenth of the swing before the delay threshold and 1.81 fF after it, against receiver_capacitance1 1.65 fF (20-50%) and receiver_capacitance2 1.8 fF (50-80%); under this drive the pin took 1.66 fF (20-50%) and 2.04 fF (50-80%), the tables at its slew of 0.08005 ns give 1.66 and 1.88 fF)
- view plain: receiver B1 rise: §10.1 error 0.0071 against 0.002 (plain pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 1.74 fF over the tenth of the swing before the delay threshold and 1.91 fF after it, against receiver_capacitance1 1.62 fF (20-50%) and receiver_capacitance2 2.06 fF (50-80%); under this drive the pin took 1.68 fF (20-50%) and 3.01 fF (50-80%), the tables at its slew of 0.0308 ns give 1.77 and 2.36 fF)
- view plain: output_current_rise vectors of arc B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with them was 87421 bytes against the bound of 50000; NLDM alone there: error 0.004418 ns against 0.004252 (1.04 of §9.2's bound) at plain B1->Y negative_unate when !A1&A2 rise under ccs_ceff (each group alone) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew
- view plain: output_current_fall vectors of arc B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with them was 82145 bytes against the bound of 50000; NLDM alone there: error 0.003442 ns against 0.003632 (0.95 of §9.2's bound) at plain B1->Y negative_unate when !A1&A2 fall under ccs_ceff (each group alone) at slew 0.4665 ns, RC 500 ohm with 0.0005696+0.001329 pF (vector grid: slew interval 3, load interval 1): slew
- view plain: output_current_fall vectors of arc B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with them was 71644 bytes against the bound of 50000; NLDM alone there: error 0.003244 ns against 0.003368 (0.96 of §9.2's bound) at plain B1->Y negative_unate when !A1&!A2 fall under ccs_ceff (each group alone) at slew 0.4286 ns, RC 500 ohm with 0.0005235+0.001221 pF (emulation's worst spot (0.72 of the bound)): slew
- view plain: output_current_rise vectors of arc B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with them was 61172 bytes against the bound of 50000; NLDM alone there: error 0.003505 ns against 0.003568 (0.98 of §9.2's bound) at plain B1->Y negative_unate when !A1&!A2 rise under ccs_ceff (each group alone) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew
- view plain: state B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with it was 54876 bytes against the bound of 50000
- view plain: state B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with it was 51382 bytes against the bound of 50000
- view c: arc A1->Y negative_unate: §9.1 error 0.1036 against 0.1 (c A1->Y negative_unate rise_transition)
- view c: receiver A1 fall: §10.1 error 0.0725 against 0.02769 (c pin A1 fall, source slew 0.2823 ns through 1.154e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.3 fF over the tenth of the swing before the delay threshold and 2.43 fF after it, against receiver_capacitance1 2.16 fF (20-50%) and receiver_capacitance2 2.53 fF (50-80%); under this drive the pin took 2.16 fF (20-50%) and 3.16 fF (50-80%), the tables at its slew of 0.4813 ns give 2.16 and 2.75 fF)
- view c: receiver A2 fall: §10.1 error 0.03461 against 0.0251 (c pin A2 fall, source slew 0.2823 ns through 1.219e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.31 fF after it, against receiver_capacitance1 2.04 fF (20-50%) and receiver_capacitance2 2.36 fF (50-80%); under this drive the pin took 2.04 fF (20-50%) and 2.64 fF (50-80%), the tables at its slew of 0.4673 ns give 2.04 and 2.47 fF)
- view c: receiver A2 rise: §10.1 error 0.003813 against 0.002 (c pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.86 fF over the tenth of the swing before the delay threshold and 2.62 fF after it, against receiver_capacitance1 2.46 fF (20-50%) and receiver_capacitance2 2.53 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.52 fF (50-80%), the tables at its slew of 0.2832 ns give 2.46 and 2.53 fF)
- view c: receiver B1 fall: §10.1 error 0.05321 against 0.02741 (c pin B1 fall, source slew 0.2823 ns through 1.152e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.38 fF after it, against receiver_capacitance1 2.09 fF (20-50%) and receiver_capacitance2 2.57 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.22 fF (50-80%), the tables at its slew of 0.4951 ns give 2.09 and 2.89 fF)
- view c: receiver B1 rise: §10.1 error 0.003716 against 0.002 (c pin B1 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.94 fF over the tenth of the swing before the delay threshold and 3.27 fF after it, against receiver_capacitance1 2.55 fF (20-50%) and receiver_capacitance2 2.86 fF (50-80%); under this drive the pin took 2.56 fF (20-50%) and 2.85 fF (50-80%), the tables at its slew of 0.2857 ns give 2.55 and 2.86 fF)
- view c: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.05221 against 0.004889 (c B1->Y negative_unate when !A1&!A2 rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): slew (timed from NLDM: the result moved with the NLDM tables))
- view c: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.001534 against 0.006952 (its group without when, B1->Y negative_unate, timed with it as written: c B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view cc: arc A1->Y negative_unate: §9.1 error 0.1023 against 0.1 (cc A1->Y negative_unate rise_transition)
- view cc: receiver A1 fall: §10.1 error 0.08827 against 0.02925 (cc pin A1 fall, source slew 0.2823 ns through 1.109e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.3 fF over the tenth of the swing before the delay threshold and 2.48 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.68 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.59 fF (50-80%), the tables at its slew of 0.4967 ns give 2.16 and 3.02 fF)
- view cc: receiver A2 fall: §10.1 error 0.04183 against 0.02586 (cc pin A2 fall, source slew 0.2823 ns through 1.208e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.37 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.45 fF (50-80%); under this drive the pin took 2.04 fF (20-50%) and 2.79 fF (50-80%), the tables at its slew of 0.4754 ns give 2.04 and 2.57 fF)
- view cc: receiver A2 rise: §10.1 error 0.003803 against 0.002 (cc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.86 fF over the tenth of the swing before the delay threshold and 2.68 fF after it, against receiver_capacitance1 2.46 fF (20-50%) and receiver_capacitance2 2.61 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.6 fF (50-80%), the tables at its slew of 0.284 ns give 2.46 and 2.61 fF)
- view cc: receiver B1 fall: §10.1 error 0.05172 against 0.0283 (cc pin B1 fall, source slew 0.2823 ns through 1.102e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.42 fF after it, against receiver_capacitance1 2.08 fF (20-50%) and receiver_capacitance2 2.79 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.59 fF (50-80%), the tables at its slew of 0.5143 ns give 2.09 and 3.23 fF)
- view cc: receiver B1 rise: §10.1 error 0.006937 against 0.0021 (cc pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 2.38 fF over the tenth of the swing before the delay threshold and 2.31 fF after it, against receiver_capacitance1 2.32 fF (20-50%) and receiver_capacitance2 2.13 fF (50-80%); under this drive the pin took 2.12 fF (20-50%) and 3.27 fF (50-80%), the tables at its slew of 0.03506 ns give 2.19 and 2.65 fF)
- view cc: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.001301 against 0.007051 (its group without when, B1->Y negative_unate, timed with it as written: cc B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))
- view cc: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.009222 against 0.002348 (cc B1->Y negative_unate when !A1&A2 fall under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view rcc: arc A1->Y negative_unate: §9.1 error 0.1062 against 0.1 (rcc A1->Y negative_unate rise_transition)
- view rcc: receiver A1 fall: §10.1 error 0.09 against 0.02932 (rcc pin A1 fall, source slew 0.2823 ns through 1.112e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.29 fF over the tenth of the swing before the delay threshold and 2.48 fF after it, against receiver_capacitance1 2.15 fF (20-50%) and receiver_capacitance2 2.67 fF (50-80%); under this drive the pin took 2.15 fF (20-50%) and 3.6 fF (50-80%), the tables at its slew of 0.4964 ns give 2.15 and 3.01 fF)
- view rcc: receiver A2 fall: §10.1 error 0.04188 against 0.02587 (rcc pin A2 fall, source slew 0.2823 ns through 1.21e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.18 fF over the tenth of the swing before the delay threshold and 2.36 fF after it, against receiver_capacitance1 2.03 fF (20-50%) and receiver_capacitance2 2.44 fF (50-80%); under this drive the pin took 2.03 fF (20-50%) and 2.79 fF (50-80%), the tables at its slew of 0.4754 ns give 2.04 and 2.57 fF)
- view rcc: receiver A2 rise: §10.1 error 0.003824 against 0.002 (rcc pin A2 rise, source slew 0.2823 ns through 1e+04 ohm (the fixed drive): delay; characterised (ideal ramp of 0.2823 ns at the pin): 2.84 fF over the tenth of the swing before the delay threshold and 2.69 fF after it, against receiver_capacitance1 2.45 fF (20-50%) and receiver_capacitance2 2.62 fF (50-80%); under this drive the pin took 2.47 fF (20-50%) and 2.61 fF (50-80%), the tables at its slew of 0.2841 ns give 2.46 and 2.62 fF)
- view rcc: receiver B1 fall: §10.1 error 0.05328 against 0.02835 (rcc pin B1 fall, source slew 0.2823 ns through 1.103e+05 ohm (time constant near the slew): slew; characterised (ideal ramp of 0.2823 ns at the pin): 2.22 fF over the tenth of the swing before the delay threshold and 2.42 fF after it, against receiver_capacitance1 2.08 fF (20-50%) and receiver_capacitance2 2.78 fF (50-80%); under this drive the pin took 2.09 fF (20-50%) and 3.6 fF (50-80%), the tables at its slew of 0.5138 ns give 2.09 and 3.22 fF)
- view rcc: receiver B1 rise: §10.1 error 0.007341 against 0.002115 (rcc pin B1 rise, source slew 0.01 ns through 1e+04 ohm (the fixed drive): slew; characterised (ideal ramp of 0.01 ns at the pin): 2.36 fF over the tenth of the swing before the delay threshold and 2.37 fF after it, against receiver_capacitance1 2.29 fF (20-50%) and receiver_capacitance2 2.22 fF (50-80%); under this drive the pin took 2.11 fF (20-50%) and 3.3 fF (50-80%), the tables at its slew of 0.03496 ns give 2.17 and 2.65 fF)
- view rcc: arc B1->Y negative_unate when !A1&!A2: §9.2 error 0.008777 against 0.002384 (rcc B1->Y negative_unate when !A1&!A2 fall under ccs_ceff (the library as written) at slew 0.2024 ns, RC 500 ohm with 0.0005696+0.001329 pF (table grid: slew interval 3, load interval 1): slew (timed from NLDM: the result moved with the NLDM tables))
- view rcc: arc B1->Y negative_unate when !A1&A2: §9.2 error 0.0007669 against 0.007113 (its group without when, B1->Y negative_unate, timed with it as written: rcc B1->Y negative_unate rise under ccs_ceff (the library as written) at slew 0.03809 ns, RC 500 ohm with 0.00131+0.003058 pF (table grid: slew interval 1, load interval 2): delay (timed from NLDM: the result moved with the NLDM tables))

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

| view | bytes | arcs written | vectors written |
|---|---|---|---|
| plain | 17471 | 4 | 0 |
| c | 18403 | 4 | 0 |
| cc | 17332 | 4 | 0 |
| rcc | 17617 | 4 | 0 |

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

## Planted faults (§11)

No record: the faults' tests (tests/test_faults.py, run by `make test`) had not run on this build when this report was made.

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

