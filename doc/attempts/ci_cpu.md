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
