# The library: sky130_fd_sc_hd__a21oi_1, corner tt

Made by `make` (python -m obtrace library, then python -m obtrace report) at commit f4bc96c; run started 2026-12-18 09:04:21 UTC. Figures are this run's own; nothing here is copied from a shipped library (the kit's Liberty is the reference of §9.1 only).

## Run

- ngspice processes: 75 (97 decks, 22 reused from an earlier run)
- summed ngspice time: 2349 s wall, 2276 s CPU; wall time of the whole job: 1603 s on 2 parallel ngspice processes
- scheme (obtrace.char.stepping, project.toml [char]): step rule scaled, stop expected, sweep reduced, up to 1200 points a process, ramp runs on

CI run of this build folder (.ci/run at commit f4bc96c, 2026-12-18 09:53 UTC): 2 cores, OBTRACE_JOBS 2; set-up 69 s, main job 1604 s, tests 1370 s, unmet list 1 s; whole run 3044 s against §13's 60 minutes; ended with status 0.

Tool runs of this job (each bounded by project.toml [runner.bounds]; a run past its bound fails by name):

| tool | runs | CPU (s) | longest (s) | its bound (s) | longest run |
|---|---|---|---|---|---|
| magic | 81 | 387.9 | 8.1 | 120 | extract of sky130_fd_sc_hd__a21oi_1 view rcc-ngspice inventory |
| netgen | 5 | 0.2 | 0.0 | 120 | LVS of cell sky130_fd_sc_hd__a21oi_1 view rcc-ngspice |
| ngspice | 77 | 2311.1 | 83.7 | 1880 | deck sky130_fd_sc_hd__a21oi_1-A1-Y-A21B10-rise-and-4-more (sky130_fd_sc_hd__a21oi_1 view rcc: A1-Y-A21B10-rise, A1-Y-A21B10-fall, A2-Y-A11B10-rise, A2-Y-A11B10-fall, B1-Y-A10A20-rise) |
| sta | 110 | 9.5 | 0.4 | 300 | script nldm_scaled |
| yosys | 4 | 1.2 | 0.3 | 60 | map check of sky130_fd_sc_hd__a21oi_1.lib |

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

Histogram of the pooled errors: `tt/report/hist_plain.png` in the build folder.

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

Histogram of the pooled errors: `tt/report/hist_c.png` in the build folder.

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

Histogram of the pooled errors: `tt/report/hist_cc.png` in the build folder.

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

Histogram of the pooled errors: `tt/report/hist_rcc.png` in the build folder.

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

## Planted faults (§11)

As recorded by each fault's test in this build folder (the tests run after the main job; a fault without a record is not counted):

| fault | caught | by | commit |
|---|---|---|---|
| F1 | yes | §9.3 on path a2_pair_b1, view cc: +33702.7%, +47893.0% | f4bc96c |
| F2 | yes | §10.1 in view cc on A1 rise: worst 3.94 of the bound (cc pin A1 rise, source slew 0.2823 ns through 1.109e+05 ohm (time constant near the slew): delay) | f4bc96c |
| F3 | yes | §10.3 delay on 48 of 51 vectors of B1->Y in view cc past the bound (worst 625.7 of it) | f4bc96c |
| F4 | yes | §9.3 on path a2_pair_b1, view cc: -10.8%, -18.7% | f4bc96c |
| F5 | yes | §9.1/§9.2 on A1->Y in the written plain library: 24 of 24 checks past the bound | f4bc96c |
| F6 | yes | §9.3 on path a2_pair_b1, view rcc: +245.7%, +86.7% | f4bc96c |
| F7 | yes | sense check on 1 groups from B1 in view cc: B1->Y positive_unate 3 states | f4bc96c |
| F8 | yes | §9.1 on B1->Y cell_fall in view c: 31.1% | f4bc96c |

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

## The paths (§9.3)

u1 (a21oi_1) takes port in on one input and drives line A of the pair into input B1 of u2 (a21oi_1), whose output carries the [sdc] load; line B is held quiet. ngspice uses the view's cell netlists and the pair's extracted RC; OpenSTA (ccs_ceff) the view's written Liberty and the pair's SPEF. The plain view uses the rcc wire. A path whose arcs were left out of a view's library is not timed there.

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

Plots of the table, one a view (ngspice, CCS and NLDM per path and edge), in the build folder: `tt/report/paths_plain.png`, `tt/report/paths_c.png`, `tt/report/paths_cc.png`, `tt/report/paths_rcc.png`.

## The parallel met1 pair (§7.4)

Two met1 lines at the kit's minimum width and spacing, drawn by the project ('Wires: the parallel met1 pair and its SPEF'). Total coupling capacitance between them, as Magic reported it and as each SPEF carries it (the c view turns coupling into ground capacitance by definition):

| view | Magic (fF) | SPEF, net A (fF) | SPEF, net B (fF) | R a line (ohm) | ground C a line (fF) |
|---|---|---|---|---|---|
| c | 11.2821 | 0.0000 | 0.0000 | 0.00 | 15.8975 |
| cc | 11.2821 | 11.2821 | 11.2821 | 0.00 | 4.6154 |
| rcc | 11.2821 | 11.2821 | 11.2821 | 89.17 | 4.6154 |

