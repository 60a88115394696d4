# The spine: sky130_fd_sc_hd__a21oi_1, corner tt

Made by `make` (python -m obtrace spine, then python -m obtrace report) at commit c1e32d4; run started 2026-12-17 16:26:40 UTC. Figures are this run's own; nothing here is copied from a shipped library (the kit's Liberty is the reference of §9.1 only).

## Run

- ngspice processes: 37 (37 decks, 0 reused from an earlier run)
- summed ngspice time: 903 s wall, 902 s CPU; wall time of the whole job: 274 s on 8 parallel ngspice processes
- scheme (obtrace.char.stepping, project.toml [char]): step rule scaled, stop expected, sweep reduced, up to 1200 points a process, ramp runs on

Tool runs of this job (each bounded by project.toml [runner.bounds]; a run past its bound fails by name):

| tool | runs | CPU (s) | longest (s) | its bound (s) | longest run |
|---|---|---|---|---|---|
| magic | 6 | 8.6 | 3.0 | 120 | extract of sky130_fd_sc_hd__a21oi_1 view cc |
| netgen | 4 | 0.1 | 0.0 | 120 | LVS of cell sky130_fd_sc_hd__a21oi_1 view rcc |
| ngspice | 37 | 901.8 | 89.5 | 2920 | deck sky130_fd_sc_hd__a21oi_1-A1-Y-A21B10-rise-and-9-more (sky130_fd_sc_hd__a21oi_1 view rcc: A1-Y-A21B10-rise, A1-Y-A21B10-fall, A2-Y-A11B10-rise, A2-Y-A11B10-fall, B1-Y-A10A20-rise, B1-Y-A10A20-fall, B1-Y-A10A21-rise, B1-Y-A10A21-fall, B1-Y-A11A20-rise, B1-Y-A11A20-fall) |
| sta | 136 | 8.2 | 0.2 | 300 | script time_arc |
| yosys | 4 | 0.7 | 0.2 | 60 | map check of sky130_fd_sc_hd__a21oi_1.lib |

### Benchmark (`make bench` at commit c1e32d4, 2026-12-17 16:53:29 UTC, 8 parallel processes on 8 cores)

The main job of the spine run from nothing twice in one `make bench` run, with the spine's scheme of d271ea7 and with this job's scheme. Model load: `libs.tech/combined/sky130.lib.spice` 7.4 s, `libs.tech/ngspice/sky130.lib.spice` 22.8 s.

| scheme | ngspice processes | ngspice CPU (s) | ngspice wall (s) | model-load share | job wall (s) | wall / (ngspice wall / processes) |
|---|---|---|---|---|---|---|
| spine (d271ea7) | 104 | 5499 | 5516 | 25.1% | 878 | 1.27 |
| main job's | 37 | 1023 | 1028 | 32.6% | 304 | 2.36 |

ngspice CPU of this job's scheme against the spine's: 0.186 (wall-time sum 0.186).

Step-rule check (obtrace.char.accuracy, same run): 40 points against runs at a 0.1 ps step, 0 values past 0.2% or 0.2 ps. Worst of each kind, as a fraction of what is allowed:

- receiver: 0.62 (rcc A1-Y-A21B10-rise point 0,12, c2)
- table: 0.40 (rcc A1-Y-A21B10-rise point 12,0, delay)
- vector: 0.66 (plain A1-Y-A21B10-rise point 12,0, out_90%)

## Sweep

Each arc is swept on its grid and the midpoints of its intervals (full), or on every load of that but only the grid slews and the midpoints of the last slew intervals (reduced) where the full sweep of the plain view shows that tables fitted to the reduced sweep pass §9.2 at every midpoint left out (project.toml [char] sweep). Worst error at the midpoints left out, as a fraction of §9.2's bound:

| arc | worst | where | sweep of the other views |
|---|---|---|---|
| A1->Y negative_unate | 0.63 | rise input, {'A2': 1, 'B1': 0} delay, at slew 0.1859 load 0.004015 | reduced |
| A2->Y negative_unate | 0.57 | rise input, {'A1': 1, 'B1': 0} delay, at slew 0.1859 load 0.0007584 | reduced |
| B1->Y negative_unate | 0.79 | rise input, {'A1': 0, 'A2': 1} delay, at slew 0.1859 load 0.001745 | reduced |

## Model file (§2.1)

Chosen: `libs.tech/combined/sky130.lib.spice`. Arc tables of sky130_fd_sc_hd__a21oi_1 within §9.1's limit, with each file:

- `libs.tech/combined/sky130.lib.spice`: plain 12 of 12, c 11 of 12, cc 11 of 12, rcc 3 of 12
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
| rcc A1->Y negative_unate cell_fall | 13.0% | 1.5% |
| rcc A1->Y negative_unate cell_rise | 14.7% | 9.3% |
| rcc A1->Y negative_unate fall_transition | 15.5% | 1.4% |
| rcc A1->Y negative_unate rise_transition | 20.0% | 9.1% |
| rcc A2->Y negative_unate cell_fall | 7.3% | 2.8% |
| rcc A2->Y negative_unate cell_rise | 18.5% | 12.6% |
| rcc A2->Y negative_unate fall_transition | 16.8% | 0.9% |
| rcc A2->Y negative_unate rise_transition | 22.5% | 12.1% |
| rcc B1->Y negative_unate cell_fall | 8.8% | 1.1% |
| rcc B1->Y negative_unate cell_rise | 20.0% | 13.1% |
| rcc B1->Y negative_unate fall_transition | 7.3% | 1.1% |
| rcc B1->Y negative_unate rise_transition | 22.6% | 12.2% |

## Kit median per arc table (§9.1)

Limit: 10% for c, cc and rcc, 25% for plain (obtrace specification, §9.1).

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

Histogram of the pooled errors: `tt/report/hist_cc.png` in the build folder.

### View rcc

| arc | table | median | limit | verdict |
|---|---|---|---|---|
| A1->Y negative_unate | cell_rise | 14.70% | 10% | MISSED |
| A1->Y negative_unate | cell_fall | 13.02% | 10% | MISSED |
| A1->Y negative_unate | rise_transition | 19.96% | 10% | MISSED |
| A1->Y negative_unate | fall_transition | 15.45% | 10% | MISSED |
| A2->Y negative_unate | cell_rise | 18.50% | 10% | MISSED |
| A2->Y negative_unate | cell_fall | 7.32% | 10% | met |
| A2->Y negative_unate | rise_transition | 22.53% | 10% | MISSED |
| A2->Y negative_unate | fall_transition | 16.80% | 10% | MISSED |
| B1->Y negative_unate | cell_rise | 20.01% | 10% | MISSED |
| B1->Y negative_unate | cell_fall | 8.82% | 10% | met |
| B1->Y negative_unate | rise_transition | 22.64% | 10% | MISSED |
| B1->Y negative_unate | fall_transition | 7.25% | 10% | met |

Histogram of the pooled errors: `tt/report/hist_rcc.png` in the build folder.

## Gates per view

| view | gate | checks | missed | worst error / limit |
|---|---|---|---|---|
| plain | §10.1 | 36 | 5 | 3.17 |
| plain | §10.2 | 54 | 0 | 0.34 |
| plain | §9.1 | 12 | 0 | 0.37 |
| plain | §9.2 | 120 | 25 | 5.61 |
| plain | §9.3 | 4 | 0 | 0.28 |
| c | §10.1 | 36 | 2 | 1.91 |
| c | §10.2 | 54 | 0 | 0.33 |
| c | §9.1 | 12 | 1 | 1.04 |
| c | §9.2 | 120 | 25 | 5.05 |
| c | §9.3 | 2 | 0 | 0.30 |
| cc | §10.1 | 36 | 4 | 2.52 |
| cc | §10.2 | 54 | 0 | 0.31 |
| cc | §9.1 | 12 | 1 | 1.02 |
| cc | §9.2 | 120 | 26 | 5.05 |
| cc | §9.3 | 2 | 0 | 0.31 |
| rcc | §10.1 | 36 | 3 | 2.45 |
| rcc | §10.2 | 54 | 0 | 0.31 |
| rcc | §9.1 | 12 | 9 | 2.26 |
| rcc | §9.2 | 120 | 26 | 4.93 |

## Left out of the written libraries (§9.5)

- view plain: output_current vectors of arc A1->Y negative_unate: §9.2 error 0.05538 against 0.01287 (plain A1->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view plain: output_current vectors of arc A2->Y negative_unate: §9.2 error 0.04918 against 0.01238 (plain A2->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view plain: output_current vectors of arc B1->Y negative_unate: §9.2 error 0.04983 against 0.008889 (plain B1->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view plain: receiver A1 rise: §10.1 error 0.002335 against 0.002 (plain pin A1 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view plain: receiver A2 rise: §10.1 error 0.003949 against 0.002 (plain pin A2 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view plain: receiver B1 rise: §10.1 error 0.006339 against 0.002 (plain pin B1 rise, source slew 0.01 ns through 10000 ohm: slew)
- view plain: state B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with it was 76344 bytes against the bound of 50000
- view plain: state B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with it was 62333 bytes against the bound of 50000
- view c: arc A1->Y negative_unate: §9.1 error 0.1036 against 0.1 (c A1->Y negative_unate rise_transition)
- view c: output_current vectors of arc A2->Y negative_unate: §9.2 error 0.04719 against 0.01351 (c A2->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view c: output_current vectors of arc B1->Y negative_unate: §9.2 error 0.04795 against 0.009499 (c B1->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view c: receiver A2 rise: §10.1 error 0.003813 against 0.002 (c pin A2 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view c: receiver B1 rise: §10.1 error 0.003716 against 0.002 (c pin B1 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view c: state B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with it was 76460 bytes against the bound of 50000
- view c: state B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with it was 62453 bytes against the bound of 50000
- view cc: arc A1->Y negative_unate: §9.1 error 0.1023 against 0.1 (cc A1->Y negative_unate rise_transition)
- view cc: output_current vectors of arc A2->Y negative_unate: §9.2 error 0.04744 against 0.01343 (cc A2->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view cc: output_current vectors of arc B1->Y negative_unate: §9.2 error 0.04812 against 0.009531 (cc B1->Y negative_unate fall under ccs_ceff at slew 1.075 ns, RC 500 ohm with 0.003015+0.007035 pF (slew interval 5, load interval 3): delay)
- view cc: receiver A2 rise: §10.1 error 0.003802 against 0.002 (cc pin A2 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view cc: receiver B1 rise: §10.1 error 0.005041 against 0.002 (cc pin B1 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view cc: state B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with it was 76353 bytes against the bound of 50000
- view cc: state B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with it was 62371 bytes against the bound of 50000
- view rcc: arc A1->Y negative_unate: §9.1 error 0.1996 against 0.1 (rcc A1->Y negative_unate rise_transition)
- view rcc: arc A2->Y negative_unate: §9.1 error 0.2253 against 0.1 (rcc A2->Y negative_unate rise_transition)
- view rcc: arc B1->Y negative_unate: §9.1 error 0.2264 against 0.1 (rcc B1->Y negative_unate rise_transition)
- view rcc: receiver A2 rise: §10.1 error 0.003729 against 0.002 (rcc pin A2 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view rcc: receiver B1 rise: §10.1 error 0.004897 against 0.002 (rcc pin B1 rise, source slew 0.2823 ns through 10000 ohm: delay)
- view rcc: state B1->Y negative_unate when !A1&A2: left out for size (§6.3): the file with it was 76362 bytes against the bound of 50000
- view rcc: state B1->Y negative_unate when !A1&!A2: left out for size (§6.3): the file with it was 62359 bytes against the bound of 50000

## The paths (§9.3)

u1 (a21oi_1) takes port in on one input and drives line A of the pair into input B1 of u2 (a21oi_1), whose output carries the [sdc] load; line B is held quiet. ngspice uses the view's cell netlists and the pair's extracted RC; OpenSTA (ccs_ceff) the view's written Liberty and the pair's SPEF. The plain view uses the rcc wire. A path whose arcs were left out of a view's library is not timed there.

| path | view | edge at in | ngspice (ns) | OpenSTA (ns) | error | limit |
|---|---|---|---|---|---|---|
| spine | plain | rise | 0.3098 | 0.3183 | +2.76% | 10% |
| spine | plain | fall | 0.4376 | 0.4373 | -0.07% | 10% |
| spine_a2 | plain | rise | 0.3101 | 0.3187 | +2.78% | 10% |
| spine_a2 | plain | fall | 0.4540 | 0.4537 | -0.06% | 10% |
| spine | c | - | not timed: A1->Y negative_unate left out | | | |
| spine_a2 | c | rise | 0.3405 | 0.3507 | +3.01% | 10% |
| spine_a2 | c | fall | 0.4989 | 0.4986 | -0.07% | 10% |
| spine | cc | - | not timed: A1->Y negative_unate left out | | | |
| spine_a2 | cc | rise | 0.3416 | 0.3523 | +3.13% | 10% |
| spine_a2 | cc | fall | 0.4987 | 0.4995 | +0.16% | 10% |
| spine | rcc | - | not timed: A1->Y negative_unate, B1->Y negative_unate left out | | | |
| spine_a2 | rcc | - | not timed: A2->Y negative_unate, B1->Y negative_unate left out | | | |

## The parallel met1 pair (§7.4)

Two met1 lines at the kit's minimum width and spacing, drawn by the project (docs/wires.md). Total coupling capacitance between them, as Magic reported it and as each SPEF carries it (the c view turns coupling into ground capacitance by definition):

| view | Magic (fF) | SPEF, net A (fF) | SPEF, net B (fF) | R a line (ohm) | ground C a line (fF) |
|---|---|---|---|---|---|
| c | 11.2821 | 0.0000 | 0.0000 | 0.00 | 15.8975 |
| cc | 11.2821 | 11.2821 | 11.2821 | 0.00 | 4.6154 |
| rcc | 11.2821 | 11.2821 | 11.2821 | 89.17 | 4.6154 |

