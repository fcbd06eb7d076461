# CPU time of the blocks and loop benches against the CPU table

architecture.md budgets the blocks bench at 8 CPU-minutes a corner and the loop bench at 18 (fit 3, settling run 5,
two ten-cycle transistor runs 5 each). Each bench logs the CPU time of its ngspice runs by deck. The figures below
come from those logs; "CI" means a whole `.ci/run` on a clean clone.

## Blocks bench, attempt 1

Held ring start, run lengths from the expected frequency, bracketed searches for the window ends, the pump states
in one DC sweep and nodesets (commit 7d42b3d, merged before e22a7f1). CI on e22a7f1: 12.4, 15.8 and 11.3
CPU-minutes at tt, ss and ff (from 20 to 30 before). Still over 8. The largest decks are the ring's window ends,
the bias start-up at both temperature ends, the divider's seeded power-up states and the ring kicks of the noise
run at ss.

## Loop bench, attempt 1 (reverted)

Variable step under gear with a loose truncation test, a fitted reference buffer in the settling run and the
transistor runs resumed from one ngspice snapshot (commit 513f107). 25 to 31 CPU-minutes a corner, but the settling
run stopped with "Timestep too small" at tt in CI and read phase_error at ss as 102.8 ps, against 97.7 ps from the
fixed step. Reverted (7a527e5); see `doc/failures.md`.

## Loop bench, attempt 2

Before: 42.0, 38.2 CPU-minutes at tt and ss (runs of commit dde0a92's bench), of which the settling run took 23.1
and the two transistor runs 6.8 and 6.7 at tt.

A profile of the settling run's first 300 ns at tt (ngspice `rusage`): 91% of the time is the loading of the
devices' models, at 2.5 Newton iterations a time point; the step is bound by its 33 ps limit, not by the truncation
test. By block, the PFD's lock sampler takes 35% of it; of the rest, the replica bias takes about 44% and the main
pump 17%.

What was changed:

- The settling run leaves the PFD's lock sampler out (`pfd_without_sampler` in `benches/pll/fit.py`: the devices
  named xs and CS in `design/pfd.sch`, with phase_ok held low). The sampler's input gates stay, so ref, fb, up and
  dn keep their loads. Whole settling runs at tt and ss with and without it gave the same offset (-65.86 and
  -91.21 ps against -65.86 and -91.20 ps) and the same settle time (2.163 and 2.383 us), at 12.9 and 13.2 CPU-minutes
  in place of 23.1.
- The step comes 3.3 us after CLOSE in place of 3.5 us, and the run ends 0.5 us after it in place of 0.8 us.
- The transistor runs and the ring's start run take 33 points a ring period (50 ps at N = 12) in place of 50. At tt
  the path skew moved from 2.06 to 1.96 ps, the power from 13.539 to 13.542 mW, and the step difference by at most
  8 ps of its 500 ps, at 4.0 CPU-minutes a run in place of 6.8.

What the settling run's step does to its offset (whole settling runs at tt and ss on the decks of dde0a92, lock
sampler left out; offset of fb against the PFD's reference, settle time after CLOSE):

| Step limit | tt offset | tt settle | ss offset | ss settle | CPU-minutes at tt |
|---|---|---|---|---|---|
| 25 ps fixed | -67.6 ps | 2.223 us | -91.4 ps | 2.383 us | 13.3 |
| 33 ps fixed (kept) | -65.9 ps | 2.163 us | -91.2 ps | 2.383 us | 12.9 |
| 50 ps fixed | -70.7 ps | 2.283 us | -95.1 ps | 2.343 us | 8.3 |
| 100 ps, variable | -43.3 ps | 2.103 us | -105.5 ps | 2.463 us | 7.9 |
| 200 ps, variable | -50.3 ps | 2.143 us | -64.5 ps | 2.643 us | 5.7 |

A 16.7 ps step gave -92.4 ps at ss in an earlier run. So 33 ps is within about 2 ps of the finer steps, 50 ps moves
the offset by 4 to 5 ps and a variable step by up to 27 ps: the settling run keeps 33 ps. The step limit is what
keeps the settling run near 12 CPU-minutes against its line of 5; the only other lever, fewer devices, would take
the replica bias or the main pump out of the run that measures their offset. The loop bench's figures after this
attempt are in the README.

## Loop bench, attempt 3

The transistor runs no longer wait for the settling run. They start from the fit's lock point (the vctrl at which
the fitted ring runs at N times the reference, on the idle bias line), with the reference placed so that its edges
reach the PFD with the divider's, and a short start run of the same deck with the PFD disabled gives the divider's
first edge and the reference path's delay. The settling run (with the model's block deck after it) and the chain
of the start run and the three transistor runs (plain, step, ripple) run side by side, one ngspice process each.
The fit's three long decks (two gate loads and the divider) also run together.

Runs: `python3 benches/pll_bench.py loop --corner tt --ratio N` on the design of this attempt (C1 to vdda, PFD of
before R24), on a machine shared with three to five other ngspice processes.

| N | Fit | Settling run and block deck | Start run and transistor runs | Whole bench |
|---|---|---|---|---|
| 8 | 7.1 | 14.2 | 23.0 | 44.4 |
| 10 | 4.9 | 16.2 | 24.3 | 45.4 |
| 12 | 4.3 | 15.4 | 26.3 | 46.1 |

Each transistor run took 6.9 to 8.5 CPU-minutes here, against 4.0 in the quieter runs of attempt 2: a run's CPU
time grows with the load on the machine. The longest chain at one corner is now the fit and the settling run,
about 20 minutes on this machine, where it was fit, settling run and transistor runs in sequence (31 minutes on
8 cores in the CI of 8227942). At N = 12 the whole bench is over its line of 29 CPU-minutes by the third run,
which the ripple row adds, and by the settling run's step, studied below.

### The settling run's step once the pump's static charge is gone

With the PFD's matched switch drivers (R24) the pump leaves no static charge, so the settling run's step was tried
again against the rule that a longer step may move the settled offset by less than 5 ps. Whole settling runs at
N = 12 from the fits of this attempt (tt, band 4, and ss, band 6), each alone in its process on a machine shared
with four to eight other ngspice runs:

| Points a ring period | Step at 600 MHz | tt offset | tt settle | tt CPU-minutes | ss offset | ss settle | ss CPU-minutes |
|---|---|---|---|---|---|---|---|
| 50 (kept) | 33 ps | -17.4 ps | 2.243 us | 20.1 | not finished | | |
| 33 | 50 ps | -7.5 ps | 2.283 us | 15.2 | not finished | | |
| 25 | 67 ps | -6.2 ps | 2.123 us | 13.3 | -15.9 ps | 2.243 us | 11.8 |

The offset moves by 10 ps at tt from 33 to 50 ps, twice the rule's 5 ps, so the settling run keeps 33 ps. The runs
at ss with 50 and 33 points were stopped unfinished to free the machine for CI. At tt the longer steps saved a quarter
(50 ps) and a third (67 ps) of the settling run's CPU.

## Phases bench, attempt 1

Before: the bench ran band 4 at every corner and looked for 600 MHz with two to four buffered probe runs of 16 ns
at a 10 ps step, then read the spacings over 10 cycles after 12 ns of settling (32 ns at 10 ps). One run without
mismatch at tt took 121 CPU-seconds on this machine (two probes of 31 s and the measured run of 59 s) and still
landed at 601.5 MHz. In the CI run of dc7f28a the bench took 15.5, 22.9 and 22.1 CPU-minutes for 12 samples at
tt, ss and ff (78 to 115 s a sample).

What was changed (`benches/pll/phases.py`):

- The band is the loop's own pick (`pick_band` in `benches/pll/fit.py`), taken in each sample: the replica bias's
  operating points at the preset for all eight bands, then four runs of the ring alone on held vbn and vbp. With
  vbn and vbp held, the ring's period holds from its second cycle, so these runs are cut from 20 ns at 10 ps to
  14.5 ns at 33 ps (2.5 ns of settling, enough for three edges of band 2 at ss, 283 MHz). At tt, band 4, the
  preset frequency moves from 551.08 to 550.44 MHz (-0.12%) and the run's CPU from 17 to about 5 s. The loop
  bench keeps its own defaults.
- vctrl comes from the pick's preset frequency on the picked band, one more run of the ring alone where a guessed
  slope puts 600 MHz, which gives the slope, and a fixed ratio at each corner of the loaded ring on its live bias
  (in the measured run's window) to the ring alone: 1.002 at tt, 1.009 at ss and 0.994 at ff, from one run
  without mismatch at each corner. No probe is run unless the measured run lands more than 1% from 600 MHz.
  Then that run serves as the one probe and the run is repeated at the vctrl that its frequency and the slope
  give.
- The measured run also gives the stage and buffer delays, so the mismatch bench is gone.
- The measured run's settling, cycles and step come from the study below.

The study took three fixed-seed mismatch samples (seeds 1 to 3, the headers that signoff writes) at tt (bands 4,
4 and 5) and at ss (band 6), each at the vctrl that the bench found for it. Each sample ran once for 34 ns at
steps of 2, 10, 20 and 33 ps (seed 3 at 2 and 20 ps only), and each combination of settling and cycles was cut
from those runs as the bench cuts its own run, which ends (cycles + 2) × 1.01 periods after the settling. The
fine reference is 10 cycles after 12 ns at 2 ps. The table gives the largest difference from it over the samples:
in the figure (the worst pair), in any of the eight pairs, and in any stage's or buffer's delay less its
sample's mean.

| Step | Settling | Cycles | Figure | Any pair | Any stage | Any buffer | Samples |
|---|---|---|---|---|---|---|---|
| 2 ps | 8 ns | 2 | 0.23 ps | 0.32 ps | 0.21 ps | 0.12 ps | 6 |
| 10 ps | 8 ns | 2 | 0.22 ps | 0.32 ps | 0.21 ps | 0.10 ps | 4 |
| 33 ps | 8 ns | 2 | 0.49 ps | 0.72 ps | 0.11 ps | 0.38 ps | 4 |
| 20 ps | 3 ns | 2 | 0.48 ps | 0.71 ps | 0.23 ps | 0.30 ps | 6 |
| 20 ps | 4 ns | 2 | 0.44 ps | 0.55 ps | 0.16 ps | 0.25 ps | 6 |
| 20 ps | 6 ns | 1 | 0.43 ps | 0.46 ps | 0.14 ps | 0.20 ps | 6 |
| 20 ps | 6 ns | 3 | 0.27 ps | 0.41 ps | 0.14 ps | 0.16 ps | 6 |
| 20 ps | 8 ns | 1 | 0.28 ps | 0.42 ps | 0.12 ps | 0.19 ps | 6 |
| 20 ps | 8 ns | 2 (kept) | 0.25 ps | 0.38 ps | 0.13 ps | 0.13 ps | 6 |
| 20 ps | 8 ns | 3 | 0.19 ps | 0.34 ps | 0.19 ps | 0.15 ps | 6 |
| 20 ps | 12 ns | 2 | 0.09 ps | 0.24 ps | 0.16 ps | 0.12 ps | 6 |
| 20 ps | 12 ns | 10 | 0.05 ps | 0.07 ps | 0.06 ps | 0.05 ps | 6 |

A 34 ns run took 294 to 338 CPU-seconds at 2 ps, 81 to 82 s at 10 ps, 44 to 54 s at 20 ps and 35 to 55 s at
33 ps, where each time point takes more Newton iterations. A 10 or 20 ps step adds nothing over 2 ps, and 33 ps
adds about 0.3 ps. The settling sets the rest. The bias's operating point is taken with the ring held still, and
once the ring runs vbn rises about 5 mV over the first 20 ns through its filter and then falls back slowly, so
the period moves by about 2% (1700 to 1661 ps at tt without mismatch, a 40 ns run at 10 ps). The kept window's
frequency lies up to 0.7% below that of the fine run's. Against the
fine run, the kept setting read 13.63, 15.42 and 12.44 ps at tt where the fine run read 13.49, 15.39 and 12.19 ps,
and 11.65, 16.72 and 12.12 ps at ss against 11.49, 16.57 and 12.00 ps. Over the three samples at tt the stage
sigma read 0.99 ps against 0.98 ps and the buffer sigma 3.60 ps against 3.52 ps.

The kept setting is 8 ns of settling and two cycles at a 20 ps step, a 14.7 ns run of about 25 CPU-seconds.

After: `signoff sim signoff/sylvan_tick.toml phases --corner C --samples 12 -j 1` with the bench of commit 84ce44f
(schematic), one sample at a time on a machine shared with other runs, took 11.7, 11.2 and 10.5 CPU-minutes for
the 12 samples at tt, ss and ff, 43 to 74 s a sample, against 12 a corner in the CPU table. On average a sample
spent 25 to 28 s in the pick, 6 to 7 s on the slope point and 21 to 23 s in the measured run. The first measured
run landed within 0.7% of 600 MHz in 35 samples of 36. In the other (ff, seed 11) it landed 1.1% off and served
as the probe, and the repeated run landed at 600.2 MHz, at 74 s for the sample.

## Whole CI of 1d30882

The whole `.ci/run` of commit 1d30882 ran on a clean clone with an empty HOME on 8 cores, with nothing else
running. It took 41 minutes and 278 CPU-minutes (user and system time of all its processes). The two sign-off
configurations ran side by side. signoff starts one command a core, but the loop bench runs up to four ngspice
processes at once, so the load reached 20 and every run's CPU time grew with it.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 17.5 | 23.2 | 16.4 | 12 a corner |
| loop: fit | 7.0 | 7.0 | 7.2 | 4 |
| loop: settling run and block deck | 20.9 | 20.9 | 21.2 | 10 |
| loop: start run and transistor runs | 29.1 | 29.0 | 33.7 | 15 |
| loop, whole | 57.0 | 56.9 | 62.0 | 29 a corner |
| phases, 12 samples | 13.7 | 12.8 | 13.5 | 12 a corner |
| logic | 0.2 | | | 10 with the flow |

The longest chain at one corner was the loop bench's fit and settling run: from the files' times, the fit ended 5 to
6 minutes after the bench started and the settling run 39 minutes after it at every corner, while the start run and
the three transistor runs had ended at 28 to 31 minutes. So the chain took 39 minutes against the 25 that the plan
allows, and the whole run 41 against the aim of 30: the settling run, 21 CPU-minutes, shared the cores with the
transistor runs of all three corners. Every bench but phases is over its line, and the whole run is over the
table's 190 CPU-minutes. Not tried in this run: the transistor runs at a lower priority than the settling run (tried in the next run, below), and the settling run's CPU itself, which its step no longer cuts (see above). ci_cpu stays pending with these figures until the
top level is built and a whole CI run restricted to two cores judges it.

## Whole CI of 5f14e14

The start run and the three transistor runs now run at nice 10, so that the settling run, the loop bench's longest
chain, keeps its core. The design is that of 1d30882. Same conditions: clean clone, empty HOME, shared/ beside it, 8
cores, nothing else running. The run took 35 minutes and 264 CPU-minutes and exited 0. From the files' times the fit
ended 5 minutes after the loop bench started and the settling run 27 minutes after it at every corner (39 before),
and the transistor runs 32 to 33 minutes after it.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 15.7 | 21.9 | 14.5 | 12 a corner |
| loop: fit | 6.5 | 6.4 | 6.6 | 4 |
| loop: settling run and block deck | 20.6 | 20.2 | 20.7 | 10 |
| loop: start run and transistor runs | 27.6 | 27.4 | 32.2 | 15 |
| loop, whole | 54.8 | 54.1 | 59.5 | 29 a corner |
| phases, 12 samples | 11.9 | 12.8 | 13.6 | 12 a corner |
| logic | 0.2 | | | 10 with the flow |

The chain is still 2 minutes over its 25, the whole run 5 minutes over the aim of 30, and the CPU over the table.

## Whole CI of e7bd311

Every bench now simulates the extracted delay cell and replica bias, their fingers merged by `layout/netlist.py`, in
place of the schematics with the floorplan's wire estimates. The offset deck settles for three cycles, and the loop
bench prints the power by block from a metered copy of the core in the plain transistor run. Same conditions: clean
clone, empty HOME, shared/ beside it, 8 cores, nothing else running. The run took 17 minutes (1028 s) and 126
CPU-minutes (`/usr/bin/time`: 7512 s user, 42 s system) and exited 0. From the files' times the fit ended 2.5 to 2.8
minutes after the loop bench started and the settling run 11.9 to 12.6 minutes after it, and the loop bench ended
15 to 16.4 minutes after it.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 8.4 | 10.9 | 7.6 | 12 a corner |
| loop: fit | 3.1 | 3.0 | 3.1 | 4 |
| loop: settling run and block deck | 8.9 | 8.7 | 9.1 | 10 |
| loop: start run and transistor runs | 13.7 | 12.8 | 16.0 | 15 |
| loop, whole | 25.6 | 24.6 | 28.2 | 29 a corner |
| phases, 12 samples | 6.4 | 5.9 | 6.1 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |

Every line holds but the transistor runs at ff, 1.0 CPU-minute over, inside a loop bench that holds its line. The
chain of fit and settling run is within its 15 minutes, the whole run within the aim of 30 minutes and the CPU within
the table's 190. The netlists, the offset deck and the load on the machine all changed since 5f14e14, and the share of the fall that
each made was not measured. Not run: the whole CI restricted to two cores. The top level with the logic in d_cosim
and the lock sampler back in the settling run will add to the loop bench, so ci_cpu stays pending until a CI run on
two cores judges the whole specification built.

## Whole CI of 4783bdc

The same design, with the extracted netlists' capacitances written in one order (`doc/failures.md`). Same
conditions. The run took 16.5 minutes (992 s) and 121 CPU-minutes (7204 s user, 39 s system) and exited 0. The fit
ended 2.6 to 2.7 minutes after the loop bench started, the settling run 11.6 to 11.8 minutes after it, and the loop
bench 14.3 to 16 minutes after it.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 7.8 | 10.3 | 7.1 | 12 a corner |
| loop: fit | 3.0 | 2.9 | 3.0 | 4 |
| loop: settling run and block deck | 8.4 | 8.4 | 8.6 | 10 |
| loop: start run and transistor runs | 13.4 | 12.2 | 16.1 | 15 |
| loop, whole | 24.8 | 23.5 | 27.7 | 29 a corner |
| phases, 12 samples | 5.9 | 5.6 | 5.9 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |

The transistor runs at ff stay 1.1 CPU-minutes over their line, and everything else holds. ci_cpu stays pending for
the reason above.

## Whole CI of ca379df

The loop bench gains the PFD deck (`doc/attempts/model_agreement.md`), about 1 CPU-minute a corner, run after the
transistor runs. Same conditions, nothing else running. The run took 18.7 minutes (1124 s) and 134 CPU-minutes
(7986 s user, 41 s system) and exited 0. The fit ended 2.5 to 2.7 minutes after the loop bench started, the settling
run 12.3 to 12.4 minutes after it, and the loop bench 16.5 to 18.1 minutes after it.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 8.1 | 10.7 | 7.4 | 12 a corner |
| loop: fit | 3.1 | 3.1 | 3.1 | 4 |
| loop: settling run and block deck | 9.1 | 9.1 | 9.1 | 10 |
| loop: start run, transistor runs and PFD deck | 16.5 | 15.0 | 19.3 | 15 |
| loop, whole | 28.7 | 27.2 | 31.4 | 29 a corner |
| phases, 12 samples | 6.1 | 5.9 | 6.2 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |

The same decks at ff took 5 to 14% more CPU than in the run of 4783bdc (the settling run 8.87 against 8.42
CPU-minutes, each transistor run 5.6 to 5.8 against 5.0), with the same inputs and figures, so part of the rise
is the machine, which was not separated. The loop bench
is over its line at ff and the transistor runs at tt and ff. ci_cpu stays pending for the reason above.

## Whole CI of b84b1f8

The same decks as ca379df (the PFD deck now reads its pulses with the PFD bench's functions), with every figure the
same to the last digit. Same conditions, nothing else running. The run took 22.7 minutes and 162 CPU-minutes (9650
s user, 49 s system) and exited 0.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 10.1 | 12.9 | 9.4 | 12 a corner |
| loop: fit | 3.9 | 3.8 | 3.9 | 4 |
| loop: settling run and block deck | 11.0 | 11.1 | 10.9 | 10 |
| loop: start run, transistor runs and PFD deck | 19.7 | 18.2 | 22.9 | 15 |
| loop, whole | 34.7 | 33.1 | 37.7 | 29 a corner |
| phases, 12 samples | 7.8 | 7.0 | 6.7 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |

The same inputs took 121 CPU-minutes in the run of 4783bdc (without the PFD deck, about 3 CPU-minutes less), 134 in
that of ca379df, 141 in that of 568f154 and 162 here, so the CPU of one deck moves by a quarter or more from run
to run on this machine, which was not explained. The chain of fit and settling run took 15 minutes, at its line.
A figure for ci_cpu must therefore come from the two-core run itself, not from a sum of these logs.

## Whole CI of 6f1dba4

The decks of b84b1f8 and the flow bench (the control logic through the stock OpenROAD flow on two threads, then
its timing at the slow and fast Liberty corners), with every figure of the earlier benches the same to the last digit.
A clean clone with an empty HOME, nothing else running. The run took 23.9 minutes and 170 CPU-minutes (10136 s user,
67 s system) and exited 0. The flow bench took 237 s of CPU and 188 s of wall time.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 10.6 | 14.3 | 9.8 | 12 a corner |
| loop: fit | 3.9 | 3.8 | 3.9 | 4 |
| loop: settling run and block deck | 11.6 | 11.6 | 11.6 | 10 |
| loop: start run, transistor runs and PFD deck | 19.2 | 17.1 | 22.4 | 15 |
| loop, whole | 34.8 | 32.4 | 37.9 | 29 a corner |
| phases, 12 samples | 7.9 | 7.6 | 7.9 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |
| flow | 4.0 | | | (in the line above) |

The logic and the flow together took 4.1 CPU-minutes against their line of 10. Without the flow the same decks
would stand near 166 CPU-minutes, against 162 in the run of b84b1f8 and 134 in that of ca379df, inside the spread
noted above. The loop bench is over its line at every corner and the blocks bench at ss; ci_cpu stays pending, to
be judged on the two-core run once the top level is built.

## Whole CI of b219ba6

The decks of 6f1dba4 with the bench scripts' CPU counter in one module and the loop decks' held controls in one
helper (the three decks' text checked equal before and after). Same conditions. Every figure in values.csv is the
same as in the run of 6f1dba4 except the CPU figures. The run took 21.5 minutes and 152 CPU-minutes (9086 s user, 56 s
system) and exited 0; the flow bench took 233 s of CPU and 182 s of wall time.

| Bench | tt | ss | ff | Line (CPU-minutes on two cores) |
|---|---|---|---|---|
| blocks | 9.1 | 12.0 | 8.4 | 12 a corner |
| loop: fit | 3.6 | 3.6 | 3.6 | 4 |
| loop: settling run and block deck | 9.8 | 9.8 | 10.2 | 10 |
| loop: start run, transistor runs and PFD deck | 18.2 | 16.4 | 21.6 | 15 |
| loop, whole | 31.6 | 29.8 | 35.3 | 29 a corner |
| phases, 12 samples | 7.0 | 6.3 | 6.5 | 12 a corner |
| logic | 0.1 | | | 10 with the flow |
| flow | 3.9 | | | (in the line above) |

The same decks took 170 CPU-minutes in the run of 6f1dba4, another instance of the spread noted above. The loop
bench stays over its line at every corner, most in the transistor runs at ff.

## Loop bench, attempt 4: one ngspice process at a time, and the steps studied against fine runs

The loop bench started four ngspice processes at once (the settling run beside the start and transistor runs, and
the fit's three long decks together), where signoff counts one core for each bench command. On a slower host with
two cores it was stopped at its 60-minute time-out (R38). Every bench now runs its decks one after another
(`in_turn` in `benches/pll/common.py`): the loop bench runs the fit, the settling run, the model's block deck and
the charge run, then the start run and the three transistor runs. The PFD deck is gone: the model's gains come from
the blocks bench's charge run (`benches/pll/offset.py`, `benches/pll/gain.py`) at the settled vctrl, about 0.5
CPU-minute where the PFD deck took about 1.

Each run's step and length were then studied against a fine run, at N = 12, with the rule that every figure that a
run gives stays within a tenth of its row's margin of the fine run. The studies ran outside signoff on the decks of
this design with signoff's corner headers and netlists, each run in its own folder, up to five ngspice processes at
once on 8 cores, so the CPU of one deck moved by 5 to 25% between batches.

### Settling run

One fit at tt, settling runs at 100 (fine), 50 and 40 points a ring period. A tenth of the margins: settle 48 ns,
offset 6.2 ps, spur 0.15 dB, step response 4.3 ps a cycle.

| Points a period | Settle (us) | Offset (ps) | Spur (dBc) | Largest response difference (ps) | CPU (s) |
|---|---|---|---|---|---|
| 100 | 2.543 | -28.14 | -38.610 | | 976 |
| 50 | 2.523 | -31.00 | -38.476 | 2.7 | 543 |
| 40 | 2.363 | -30.97 | -38.254 | 14.7 | 497 |

50 points holds every figure (the spur by 0.133 of its 0.15 dB, most of it from the two runs settling one reference
cycle apart) and 40 misses three, so the settling run keeps 50. The step response overshoots to +28.6 ps at cycle 11
and decays by 0.4 ps a cycle, so 24 of its 25 cycles after the step carry more than 2% of the step, and AFTER_STEP
stays at 25 cycles. Cut to 10 cycles, the run gave the same settle, offset, spur and model comparison at tt and cost
522 against 543 CPU-seconds, within the spread, so it was not taken.

### Fit

The fit's decks at tt cost 204 CPU-seconds: the grid 86, the two gate loads 76 and the band pick's four runs 32.
Cut: the band pick's runs at 14.5 ns with 2.5 ns of settling at a 33 ps step (the phases bench's), the grid's runs
with 2.5 ns of settling at 33 ps, and the gate loads with a 7 ns flat at 20 ps.

| Corner | Fit CPU, whole / cut (s) | Lock point moved | Settle moved | Offset moved (ps) | Spur moved (dB) |
|---|---|---|---|---|---|
| tt | 204 / 75 | -0.19 mV | 0 | +0.07 | -0.005 |
| ss | 164 / 63 | -0.23 mV | 0 | +0.23 | -0.113 |
| ff | 170 / 73 | -0.06 mV | 0 | +0.004 | -0.001 |

Each settling run here is at 50 points from the whole or the cut fit. The spur at ss moves by 0.11 dB against a
tenth of 0.28 dB. The cut is taken (`benches/pll/fit.py`).

### Transistor runs

One fit a corner, the start run and the three ten-cycle runs at each step. A tenth of the margins: path skew 6.2 ps
at tt and 8.6 at ff, power 0.24 mW, the step difference 4.3 ps a cycle at tt and 7.0 at ff, ripple 43 ps at tt and
24 at ff. The step difference column gives its worst change against the run at 50 points.

| Corner | Points | Path skew (ps) | Power (mW) | Step difference (ps) | Ripple (ps) | CPU start, plain, step, ripple (s) | Total (s) |
|---|---|---|---|---|---|---|---|
| tt | 200 | -4.22 | 11.592 | +6.3 | 447.1 | 103, 585, 628, 548 | 1865 |
| tt | 100 | -4.62 | 11.594 | +6.2 | 448.5 | 94, 369, 353, 338 | 1154 |
| tt | 50 | -7.29 | 11.602 | | 453.5 | 54, 236, 255, 246 | 790 |
| tt | 33 | -6.98 | 11.613 | -34.7 | 449.4 | 59, 256, 276, 247 | 839 |
| tt | 25 | -8.58 | 11.613 | -42.0 | 458.1 | 57, 270, 296, 274 | 897 |
| tt | 20 | -6.22 | 11.612 | -34.1 | 458.7 | 59, 300, 294, 305 | 958 |
| tt | 16 | -6.36 | 11.611 | -32.5 | 460.7 | 59, 308, 297, 302 | 966 |
| ff | 200 | 3.76 | | -5.6 | 261.7 | 106, 598, 630, 575 | 1909 |
| ff | 100 | 2.87 | | +8.7 | 260.4 | 83, 389, 359, 343 | 1175 |
| ff | 50 | 2.08 | | | 265.4 | 64, 323, 291, 315 | 992 |
| ff | 33 | -1.26 | | -9.6 | 256.2 | 70, 343, 312, 304 | 1028 |

correction_sign stayed 1 and count_errors 0 at every step. The step is not what sets these runs' CPU: from 33
points down every run took about 6100 accepted points, and a longer limit only added rejected points and iterations
(at tt 144 rejected points and 6546 iterations at 50 points, 385 and 6902 at 33, 573 and 7877 at 16). Today's 33
points moves the step difference by up to 35 ps at tt, because the transistor ring's own frequency at the fit's lock
point moves with the step (601.9, 601.8, 601.2 and 599.9 MHz at 200, 100, 50 and 33 points), and the loop drifts
from there before the step. The transistor runs therefore go back to 50 points, for the same CPU. Against the run at
200 points, 50 holds at ff and misses its tenth at tt by a little (6.3 ps at cycle 6 against 4.3); 100 points would
hold at both at 46% more CPU at tt. model_error_pct itself, with the model of the loop bench at tt, reads 5.07% at
50 points, 4.69% at 100 and 4.60% at 33, within its tenth of 0.87% of each other, since its largest cycle comes
early.

A start run of 30 ns in place of 40 gave the same first divided edge and reference delay at tt and ff and saves 11
to 13 CPU-seconds; 25 ns is too short (the first divided edge comes at 26.9 to 27.2 ns). It was not run at ss and
not taken.

### The loop bench on one quiet core

`taskset -c 2 signoff sim signoff/sylvan_tick.toml loop --corner tt` on the decks of this attempt (the fit cut,
50 points in both runs), with the helpers' runs held to cores 3 to 7 and the blocks bench at tt on core 1 as the
host's gauge (`taskset -c 1 signoff sim signoff/sylvan_tick.toml blocks --corner tt`): the loop bench took 24.5
CPU-minutes and 24.6 minutes of wall time (fit 1.2, settling run 9.2, the model's block deck and charge run 0.7,
start and transistor runs 13.3), and the blocks bench 9.2 CPU-minutes, against 9.1 in the whole CI of b219ba6 on
decks without the charge runs (about 0.5 CPU-minute of the 9.2), so this host runs at about the developers' pace.
Its figures: settle_us 2.523, phase_error_ps 37.7, power_mw 11.60, model_error_pct 3.7 (settling run 3.2),
reference_spur_dbc -38.48, ripple_jitter_pp_ps 448.4.

The bench is at 24.5 against about 13 that the table needs to leave room for the lock-flag run: the fit was cut by
60% and the PFD deck replaced by a charge run half its size, but the step is not the transistor runs' lever and the
settling run keeps its step and length. On the slower host (2.2 times) the bench would take about 54 minutes, over
three quarters of its 60-minute time-out. The next cuts, not tried:

- The plain and step runs are the same deck up to the step after the fifth reference edge. Run once to just
  before the step and carried on twice, they would save about 2 CPU-minutes a corner, if ngspice's saved state
  carries the kit's OSDI devices across.
- The settling run places the step 3.3 us after CLOSE so that a settle time up to 3.1 us can be read. Placed a few
  hundred nanoseconds after the model's settle time, with a second run at 3.3 us only when the first has not
  settled, it would save 0.3 to 0.7 us of its 3.8 us (1 to 2 CPU-minutes) at the corners run so far.

## Blocks bench, attempt 2: the ring decks' step and length

The blocks bench took 9.0 CPU-minutes at tt and 11.1 at ss in runs outside signoff on this design (8.8 at tt under
signoff), against its line of 7. The charge runs that now give the pumps' gains (offset_n, 1.5 CPU-minutes) stay
as they are. Cut, after runs of the whole bench with and without each cut at tt and then at ss:

- The held ring runs (`benches/pll/ring.py`) take a 50 ps step in place of 25 ps (100 points a period below
  200 MHz), and read their frequency over one period in place of two. The ring then reads 0.2% slow at 640 MHz
  and 1.9% slow at 1.5 GHz against 25 ps at tt, which moves range_high by -28 MHz at tt against a tenth of its
  margin of 136.
- The window test of the range ends steps at 800 ps (8% of the expected period where that is shorter) in place of
  200 ps, since it only counts the slow rings' crossings.
- The K_vbp runs are sized for a ring 0.9 times its estimate in place of 0.8.

| Corner | CPU before / after (min) | Largest move of a row, as a share of a tenth of its margin |
|---|---|---|
| tt | 9.0 / 7.5 | range_high -28.2 MHz (21%), band_hold +0.31% (4%) |
| ss | 11.1 / 10.3 | range_high -16.5 MHz (22%), static_offset +0.64 ps (32%), band_hold -1.37% (18%) |

Every other row moved by less; the jitter estimate at ss moved by -0.04 ps, though its ISF's DC term, a printed
figure, went from 0.0007 to -0.053. ff was not run before CI. The bench stays over its line at ss. The divider's
seeded runs at 10 points a period in place of 20 also held every row at tt and ss (35.6 to 28.0 CPU-seconds at tt)
but came after the CI run below was started, so they are not taken yet. The ring's constants also serve `make
loop-full`, `make tuning` and `make crossings`, which were not run again.

## Whole CI of 5c5b8ab

Every bench runs one ngspice process at a time, the pumps' gains are measured in the blocks bench, and the fit, the
transistor runs and the blocks bench's ring decks carry the cuts above. A clean clone with an empty HOME, shared/
beside it, nothing else running. The run took 31.5 minutes and 136 CPU-minutes (8096 s user, 61 s system) and
exited 0. From the files' times each loop bench ended 26.9, 24.6 and 30.7 minutes (tt, ss, ff) after signoff wrote
its command files, 0.9 minutes more than its CPU time, so the longest chain was the loop bench at ff.

| Bench | tt | ss | ff | Line of the CPU table |
|---|---|---|---|---|
| blocks | 8.2 | 12.0 | 7.9 | 7 a corner |
| loop: fit | 1.3 | 1.2 | 1.4 | |
| loop: settling run | 10.4 | 10.5 | 10.8 | |
| loop: the model's block deck and charge run | 0.6 | 0.6 | 0.7 | |
| loop: start run and transistor runs | 13.6 | 11.3 | 17.0 | |
| loop, whole | 26.0 | 23.6 | 29.8 | 18 a corner, with the lock-flag run |
| phases, 12 samples | 6.7 | 6.7 | 8.7 | 4.2 a corner |
| logic | 0.2 | | | 5 with the flow |
| flow | 3.7 | | | (in the line above) |

Against the run of b219ba6 the loop bench fell by 5.6, 6.2 and 5.5 CPU-minutes at tt, ss and ff (fit 2.3, PFD deck
about 0.4 net of the charge run, the rest the spread between runs), and the blocks bench moved by -0.9, 0 and -0.5
while it gained the charge runs (about 1.5 CPU-minutes). The settling run, 10.4 to 10.8 here against 9.2 on a quiet
core, is the bench's largest single run. Every bench is over its line; ci_cpu stays pending.

A second whole CI of commit 38a68ae (documents only changed since 5c5b8ab), same conditions, gave every row's
figure the same, took 31.6 minutes and 139 CPU-minutes and exited 0, with the loop bench at 27.3, 24.6 and 30.8
CPU-minutes at tt, ss and ff.
