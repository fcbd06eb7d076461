# stage_sigma and buffer_sigma

The own rows `stage_sigma` and `buffer_sigma` hold the review's phase-spacing budget (R10): a ring
stage's delay sigma at most 1.5 ps and a phase buffer's at most 2 ps.

## Attempt 1

Run: `signoff sim signoff/sylvan_tick.toml mismatch --corner tt --samples 12` (schematic, 12
fixed-seed samples of the kit's mismatch models, band 6 at the preset, about 635 MHz). The buffer is
driven by the ring itself and carries its serializer load.

| Row | Sigma | Limit |
|---|---|---|
| stage_sigma | 3.20 ps | 1.5 ps |
| buffer_sigma | 4.48 ps | 2 ps |

The phase buffer alone, driven by 100 ps edges in `benches/phase_buffer_tb.sp`, gave 0.8 to 1.9 ps
over three seeds. Driven by the ring, whose differential edges are several times slower, the input
pair's offset turns into more delay, so the sigma more than doubles. The ring stage's sigma comes
mostly from its input pair (40/0.13 um) and the loads' threshold spread at a small overdrive.

Both rows stand in `signoff/pending`. The fixes to try are a larger, longer input pair in the buffer
with a faster first stage, and larger load and input devices in the delay cell, both weighed against
the ring's power and the vbp pole.

## Measured again on band 4 (not a new attempt)

Since the preset moved to the middle of the bands, band 4 (549 MHz at the preset at tt) is the band
nearest 600 MHz, so the mismatch bench now runs band 4 in place of band 6. Run:
`signoff sim signoff/sylvan_tick.toml mismatch --corner tt` (schematic, 12 fixed-seed samples, 530 to
567 MHz): stage sigma 4.72 ps against 1.5 ps, buffer sigma 4.82 ps against 2 ps. Band 4 switches fewer
tail slices than band 6, so each stage runs on smaller devices and its delay is longer (219 to 234 ps).
No design change was made for these rows here; the matching work comes with the phase buffer's rework
before the layout (R21), and both rows stay in `signoff/pending`.

## Measured again about each sample's mean (not a new attempt)

The bench now measures all four stages and all eight buffers in each sample, and prints stage 1's delay and buffer
0's, each less the mean over its sample (R21), so that a sample's shift of the whole ring's frequency cancels. Run:
`signoff sim signoff/sylvan_tick.toml mismatch --corner tt` (schematic, 12 fixed-seed samples, band 4), the same
design as above: stage_sigma 1.31 ps (met), buffer_sigma 3.87 ps against 2 ps. The absolute delays over the same
run still read 2.83 and 4.80 ps.

A second attempt at the phase buffer (a 5/0.3 um pair on a triode footer, with power-down) is on branch pb: buffer
sigma 4.08 ps, stage sigma 1.43 ps. It is not merged; see `signoff/pending` (power_down).

## Measured on the phases bench (not a new attempt)

The mismatch bench is gone, and both rows now read the phases bench's own run at 600 MHz on the band that the loop
picks in each sample (band 4 in 8 of the 12 samples at tt and band 5 in the other 4), over two cycles after 8 ns of
settling at a 20 ps step. Run: `signoff sim signoff/sylvan_tick.toml phases --corner tt --samples 12` (schematic,
phases bench of commit 84ce44f, same design as above): stage_sigma 1.20 ps (met), buffer_sigma
3.56 ps against 2 ps. On three of these samples a run of 10 cycles after 12 ns at a 2 ps step read the stage sigma
0.02 ps and the buffer sigma 0.08 ps lower (`doc/attempts/ci_cpu.md`, phases bench, attempt 1).
