# phase_spacing

The phases bench (`benches/pll/phases.py`, `signoff sim signoff/sylvan_tick.toml phases --corner C`) runs the ring
and bias with the eight phase buffers and their serializer loads in one fixed-seed mismatch sample a run, on the
band that the loop picks for 600 MHz in that sample. The band comes from the loop's own pick (the band whose
preset frequency, on the ring alone, lies nearest 600 MHz), and vctrl for 600 MHz from those ring runs, one more
run of the ring alone for the slope, and a fixed ratio of the loaded ring to the ring alone at each corner. The
measured run reads the eight adjacent rising-edge spacings at the buffer outputs, each less the run's own period
over eight and averaged over two cycles after 8 ns of settling at a 20 ps step (`doc/attempts/ci_cpu.md`, phases
bench, attempt 1). The figure is the worst magnitude over the eight pairs. A run that lands more than 1% from
600 MHz is repeated once at a corrected vctrl, and the bench fails if that run also misses. The same run gives
each stage's and each buffer's delay less its sample's mean, which the rows stage_sigma and buffer_sigma judge at
tt.

The figures below under "Measured first" ran band 4 at every corner, which switches fewer slices than the band
that the loop picks at ss (band 6), so its devices are smaller and its mismatch is the larger.

## Measured first (not an attempt)

Runs on the design of commit afad317 with the phases bench of commit 3e3dddd, schematic ring, bias and buffers,
12 samples a corner, made outside CI with `-j 2` or `-j 3`:

| Corner | Worst of 12 samples | Samples over 15 ps | Nominal (no mismatch) | CPU a sample |
|---|---|---|---|---|
| tt | 18.7 ps | 2 | 1.1 ps | 56 to 68 s |
| ss | 15.9 ps | 1 | 1.2 ps | 67 to 105 s |
| ff | 27.1 ps | 4 | 1.0 ps | 71 to 91 s |

The nominal spacing errors are about 1 ps, so the misses come from mismatch. Over 12 samples at tt the
mismatch bench reads buffer_sigma at 3.87 ps and stage_sigma at 1.31 ps (each delay less its sample's mean), so the
phase buffers carry most of it (mismatch bench of commit 2ae80a3, same design). The row stays in `signoff/pending` until the phase buffer's rework (R21).

## Measured on the loop's band (not an attempt)

Runs of `signoff sim signoff/sylvan_tick.toml phases --corner C --samples 12 -j 1` with the phases bench of commit
84ce44f on the same design as above (schematic ring, bias and buffers):

| Corner | Worst of 12 samples | Samples over 15 ps | Band | Nominal (no mismatch) | CPU a sample |
|---|---|---|---|---|---|
| tt | 20.8 ps (seed 9, band 5) | 2 | 4 in 8 samples, 5 in 4 | 1.2 ps (band 4) | 51 to 68 s |
| ss | 17.4 ps (seed 9) | 2 | 6 | 1.3 ps | 49 to 61 s |
| ff | 24.2 ps (seed 9) | 3 | 3 | 1.0 ps | 43 to 74 s |

The nominal figures are single runs without mismatch of the same bench before its buffered-to-alone ratios were
set, which landed at 601.1, 605.5 and 596.4 MHz. At tt the presets of bands 4 and 5 lie nearly as far below and above 600 MHz (550 and 658 MHz on the ring alone
without mismatch), so the sample's mismatch decides the band. Over the same runs the stage sigma reads 1.20 ps at
tt (1.07 at ss and 1.33 at ff) and the buffer sigma 3.56 ps at tt (3.66 and 4.01), so the buffers still carry
most of the error. The row stays in `signoff/pending`: it misses on the schematic, and it is judged on the
extracted ring (R32).


## With the reworked phase buffer

The phase buffer of `doc/attempts/mismatch_sigma.md`, attempt 3 (a 3/0.33 um pair with longer mirror and output
devices, 22.2 fF a phase against 19.2 fF), was measured on the same bench in the whole `.ci/run` of commit 1d30882
(schematic ring, bias and buffers, 12 fixed-seed samples a corner, the loaded-over-alone ratios measured again on
the new buffer):

| Corner | Worst of 12 samples | Band | CPU for 12 samples |
|---|---|---|---|
| tt | 12.4 ps | 4 in 8 samples, 5 in 4 | 13.7 min |
| ss | 14.3 ps | 6 | 12.8 min |
| ff | 13.1 ps | 3 | 13.5 min |

The buffer sigma over the same samples is 3.44 ps at tt (3.66 at ss and 3.65 at ff), hardly lower than before. Why the
worst spacing fell from 20.8 to 12.4 ps at tt with the buffer sigma nearly unchanged was not traced. The row is met on the schematic at every corner, and signoff holds that a pending row with nothing
failing under it must go, so the row left `signoff/pending`. The specification judges it on the extracted ring with
schematic buffers, which the phases bench does not simulate yet (`signoff/pending`: layout), and ss is 0.7 ps inside
the limit.
