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

## On the extracted ring and bias, first run (not an attempt)

The ring's delay cells and the replica bias are now simulated as extracted by Magic (capacitance only, parallel
fingers merged by `layout/netlist.py`, built by `make netlist layout`), with schematic phase buffers and loop filter.
These runs used an extraction whose transistors still carried the kit's pre-layout default (pre_layout=1), so the
gates' overlap and fringe capacitance, which the extraction holds, were counted twice, and the ring-level wire
loads of `design/ring.spice` still held the wiring inside each stage. The ring ran about 15% slow. The figures
below are kept as measured on that netlist; the next section has the corrected one.
The loaded-over-alone ratios were measured again on these cells. One run without mismatch at each corner
(`signoff sim signoff/sylvan_tick.toml phases --corner tt,ss,ff --samples 0 -j 2`, commit f755597, which still
held the schematic ratios) gave the ratios below. Each is the measured run's frequency over the ring-alone
frequency that the bench's slope gives at the same vctrl, as the bench logs it.

| Corner | Band | Measured run | Ratio | Was (schematic) | Nominal spacing error | CPU |
|---|---|---|---|---|---|---|
| tt | 5 | 598.2 MHz at 0.5798 V | 0.988 | 0.991 | 1.0 ps | 68 s |
| ss | 6 | 598.0 MHz at 0.5208 V | 0.997 | 1.000 | 1.2 ps | 69 s |
| ff | 3 | 599.9 MHz at 0.6229 V | 0.982 | 0.982 | 0.8 ps | 64 s |

With these ratios in the bench (commit 8090281) we ran 12 fixed-seed samples at each corner
(`signoff sim signoff/sylvan_tick.toml phases --corner C --samples 12 -j 2`):

| Corner | Worst of 12 samples | Samples over 15 ps | Band | Probes | CPU a sample | CPU for 12 samples |
|---|---|---|---|---|---|---|
| tt | 13.1 ps (seed 10, band 5) | 0 | 5 in all 12 | 0 | 61 to 76 s | 14.2 min |
| ss | 14.9 ps (seed 10, band 6) | 0 | 6 in all 12 | 0 | 60 to 78 s | 13.8 min |
| ff | 12.5 ps (seed 6, band 4) | 0 | 3 in 6 samples, 4 in 6 | 0 | 69 to 79 s | 14.8 min |

phase_spacing holds at all three corners on the extracted ring and bias, but ss is only 0.08 ps inside the limit
(14.92 ps). Every measured run landed within 0.7% of 600 MHz, so no sample needed a probe. Without mismatch the
ring alone runs band 5 at 634.5 MHz and band 4 at 535.4 MHz at the tt preset, so every tt sample picks band 5. At
ff bands 3 and 4 lie about as far below and above 600 MHz (541.8 and 667.8 MHz), and the sample's mismatch decides
the band.

Over the same runs stage_sigma reads 2.03 ps at tt (2.00 at ss and 2.01 at ff) against its 1.5 ps limit, so that
row, which read 1.20 ps at tt on the schematic (phases bench of commit 84ce44f), misses on the extracted ring.
buffer_sigma reads 3.59 ps at tt (4.15 at ss and 3.53 at ff) against 2 ps, close to the 3.44 ps measured on the
schematic. Seeds 1, 7 and 12 give the largest stage offsets at every corner (+4.2, -3.4 and +3.6 ps at tt), so
the three corners' sigmas come from one set of draws. The extracted delay cell holds the same devices, lengths
and total widths as its schematic (compared card by card), but lists them in another order, so a seed need not
give a device the same draw. Whether the rise comes from the extracted parasitics or from how the 12 draws fall
on the devices was not traced, and more samples were not run.

signoff's tables call these rows "on the schematic" because the phase buffers and loop filter are still
schematics. The ring and bias in every run are the extractions.

## On the extracted ring and bias (not an attempt)

The same bench on the corrected extraction (transistors marked pre_layout=0, and `design/ring.spice` holding only
the routes between stages), with the ratios measured again on it (0.988, 0.998 and 0.978), 12 fixed-seed samples
a corner: `signoff sim signoff/sylvan_tick.toml phases --corner tt,ss,ff --samples 12 -j 2` on commit 34ae5df
(extracted ring and bias, schematic buffers with the 3/0.33 um pair).

| Corner | Worst of 12 samples | Samples over 15 ps | Band | Probes | CPU a sample | stage_sigma | buffer_sigma |
|---|---|---|---|---|---|---|---|
| tt | 13.97 ps (seed 10) | 0 | 3 in 7 samples, 4 in 5 | 0 | 78 to 87 s | 2.08 ps | 3.61 ps |
| ss | 15.91 ps (seed 10), missed | 1 | 5 | 0 | 69 to 84 s | 2.08 ps | 4.16 ps |
| ff | 13.33 ps | 0 | 2 | 0 | 69 to 81 s | 2.22 ps | 3.53 ps |

The row misses at ss by 0.9 ps, and stage_sigma, met on the schematic at 1.21 ps, reads 2.08 ps at tt. The ring
runs about 25% faster than the schematic with its floorplan loads, so 600 MHz falls on lower bands (3 or 4 at tt
against 4 or 5), which switch fewer slices and run each slice's devices harder; the larger stage sigma was not
traced further. Both sigma rows are judged at tt only; the other corners are printed by `--corner`.

## With the 4/0.4 um buffer pair

The phase buffer's pair grew to 4/0.4 um (`doc/attempts/mismatch_sigma.md`, attempt 4), with the ratios measured
again (0.972, 0.990 and 0.957). Same command, commit 63bacdd: the worst of 12 samples is 11.20 ps at tt (band 4),
12.73 ps at ss (band 5) and 14.31 ps at ff (bands 2 and 3), none over 15 ps, no probe, 57 to 82 CPU-seconds a
sample. phase_spacing holds at every corner on the extracted ring and bias. stage_sigma reads 2.15 ps at tt and
buffer_sigma 3.19 ps, both still over their rows.
