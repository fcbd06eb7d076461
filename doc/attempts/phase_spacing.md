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

## Attempt 1 on stage_sigma on the extracted ring: more samples, the kit's draws and a longer pair

stage_sigma read 1.21 ps on the schematic ring (CI of commit 1d30882) and 2.15 ps on the extracted ring (CI of
commit 4783bdc, 2.07 at ss and 2.18 at ff from the same seeds). buffer_sigma, whose buffers are schematics in
both, fell from 3.44 to 3.19 ps, so we looked for the rise in the ring. Every run below is on the design of
commit ef15055, and nothing in the design, the benches or the extraction was changed.

### What the kit draws on merged fingers

The extracted delay cell holds the schematic's 63 transistors one for one and three dummies. layout/netlist.py
writes each as one finger's width with m, where the schematic gives the total width with ng (the pair half as
10/0.13 um m=5 against 50/0.13 um ng=5) or a finger of two units (loads 3.9/0.3 um m=6 against 1.95/0.3 um m=12,
tail 4/0.5 um m=6 against 2/0.5 um m=12). The kit's sg13_lv_nmos and sg13_lv_pmos draw once an instance:

- delvto with a sigma of 3.9 mV (nmos) or 2.2 mV (pmos) over sqrt(m w l) in um², and factuo with 0.5% or 0.33%
  over the same root, so both forms draw the same (6.5 um² for a pair half either way)
- dl of 2 nm on the instance's length, whatever its width, ng or m, which is 1.5% of the pair's length in both forms
- dw of 4 nm on the instance's width, which is 0.04% of a 10 um finger against 0.008% of 50 um, far below dl

One operating-point run with 200 copies of each form (seed 1, nmos at 0.65 V gate and 0.6 V drain, pmos at 0.75 V
and 0.7 V) confirms it. A sigma from 200 copies carries about 5%.

| Device | Schematic form | Merged form | Separate m=1 fingers |
|---|---|---|---|
| Pair half, 50/0.13 um | 2.03% | 1.95% | 1.37% |
| Base diode load, 23.4/0.3 um | 0.72% | 0.70% | 0.47% |
| Base tail, 24/0.5 um | 0.64% | 0.63% | 0.53% |

The figures are the sigma of the drain current over its mean. The merged netlist draws what the schematic draws.
Only separate instances would average dl and dw over the fingers, and the pair is drawn as one ten-finger device
(`doc/delay_cell_layout.md`) that the kit draws once a side, so layout/netlist.py stays as it is.

### More samples

We ran the phases bench outside signoff (`python3 benches/pll_bench.py phases`) with the environment that signoff gives it:
signoff's tt header with the mismatch libraries and `.option seed=N`, and the cells' netlists in one file. Seed 1
on the extracted cells gave stage_delay_ps = 4.43316, as in the CI. The schematic ring used
build/netlist/delay_cell.spice and replica_bias.spice with their wire estimates, as the schematic CI did, with
the routes of design/ring.spice. Each sample picks its own band and vctrl as the bench does. The extracted ring ran
band 4 in 48 of 49 samples (band 3 once) at 0.540 to 0.585 V, and the schematic ring, which its wire estimates
make slower, ran band 4 in 56 of 60 (band 5 in 4) at 0.550 to 0.585 V.

| Ring | Seeds | stage_sigma | 95% interval |
|---|---|---|---|
| Extracted | 1 to 12 (the CI's) | 2.15 ps | 1.52 to 3.65 ps |
| Extracted | 13 to 60 | 1.71 ps | 1.42 to 2.14 ps |
| Extracted | 1 to 60 | 1.82 ps | 1.54 to 2.22 ps |
| Schematic | 1 to 12 | 1.12 ps | 0.79 to 1.90 ps |
| Schematic | 13 to 60 | 1.58 ps | 1.31 to 1.97 ps |
| Schematic | 1 to 60 | 1.51 ps | 1.28 to 1.84 ps |

The intervals are those of a normal sigma (chi-square). Over 60 samples the two rings differ by 20%, which an F test
does not tell from chance (p = 0.16). Seeds 13 to 60 are the fairer comparison, since the question came from how
seeds 1 to 12 read, and there the rings differ by 8%. Most of the rise is the draw. The judged seeds drew high on
the extracted ring (samples 1, 12 and 7 at +4.4, +3.9 and -3.4 ps) and low on the schematic, and both rings sit at
1.5 to 1.8 ps over 60 samples, so the row was never met with margin. Over the same runs buffer_sigma reads 2.89 ps
(extracted) and 3.35 ps (schematic).

The same runs put phase_spacing over 15 ps in 3 of the 48 further extracted samples (18.4, 15.7 and 15.5 ps at
seeds 24, 27 and 52) and in 2 of the 60 schematic samples (16.4 and 16.2 ps at seeds 15 and 36). The judged
seeds hold at 11.2 ps.

### Which devices carry it

Without mismatch, in the measured run of the phases bench on band 4 near the samples' vctrl (0.5795 V extracted,
0.5515 V schematic), we moved one device of stage 1 at a time, its threshold by 5 mV (a source in series with its gate) and its length by 10 nm.
The four stage delays of each run give the device's part in a stage's offset about its sample's mean, and by the
ring's symmetry the same device in the other stages. Scaled by the kit's sigmas (delvto, and dl with factuo and
dw folded into it) and summed in quadrature:

| Devices of a stage | Threshold | Length | Both | Share |
|---|---|---|---|---|
| Input pair | 0.78 ps | 1.05 ps | 1.30 ps | 76% (79%) |
| Slice tails 0 to 3 | 0.39 ps | 0.04 ps | 0.39 ps | 7% (4%) |
| Base tail | 0.37 ps | 0.07 ps | 0.38 ps | 6% (5%) |
| vbp loads, base and slices | 0.39 ps | 0.21 ps | 0.45 ps | 9% (11%) |
| Diode loads and switches | 0.14 ps | 0.15 ps | 0.20 ps | 2% (2%) |
| All | 1.03 ps | 1.08 ps | 1.49 ps | |

The figures are the extracted ring's, with the schematic's shares in brackets. The schematic's sum is 1.50 ps. A 5 ps step
moved every stage delay by 0.1 ps against the bench's 20 ps and their differences by no more than 0.02 ps. The
linear sums read up to 20% below the samples, which was not traced. The input pair carries three quarters of the
variance, a third of it from its threshold and two thirds from the kit's 2 nm length draw.

### A longer pair

At a fixed width the pair's threshold part falls as 1/sqrt(L) and its length part as 1/L, since dl does not shrink
with width or fingers. A longer pair is therefore the one change that reaches both. We edited the pair's length in
the extracted netlists (X8 and X18 of the delay cell, and the replica's half pair X36 so that the replica still
matches the ring), kept its 50 um width and left the layout as drawn. The top band is the drawn bench at ss without mismatch, and the ring
power is 1.2 V times the mean current of the ring's own supply over the measured run of the phases bench at tt
without mismatch. The sigmas come from the same seeds as above, so the ratio to the drawn pair is close to a paired
figure.

| Pair | Top band at ss | Ring power at tt | stage_sigma, seeds 1 to 12 | Seeds | stage_sigma | Ratio to 0.13 um |
|---|---|---|---|---|---|---|
| 50/0.13 um (drawn) | 836.7 MHz | 4.12 mW (600.1 MHz) | 2.15 ps | 1 to 60 | 1.82 ps | 1 |
| 50/0.16 um | 809.0 MHz | 4.28 mW (601.3 MHz) | 2.02 ps | 1 to 60 | 1.66 ps | 0.914 (0.90 to 0.94) |
| 50/0.2 um | 770.6 MHz, under 800 | 4.54 mW (602.7 MHz) | 1.60 ps | 1 to 24 | 1.34 ps | 0.684 (0.63 to 0.77) |

The ratio's interval is a bootstrap over the seeds. A 0.16 um pair is about the longest that the drawn row's
800 MHz allows, and it takes 9% off the sigma, which leaves the judged seeds at 2.02 ps. A 0.2 um pair takes 32% off
but still reads 1.60 ps on the judged seeds, and it loses the top band. Neither was kept. Meeting the row on the
judged seeds would need a pair longer than 0.2 um, with the top band given back by more tail current in the upper
slices, and a redrawn cell and replica through DRC and LVS. That was not tried.
