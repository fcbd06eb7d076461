# phase_spacing

The phases bench (`benches/pll/phases.py`, `signoff sim signoff/sylvan_tick.toml phases --corner C`) runs the ring and
bias with the eight phase buffers and their serializer loads on band 4, in one fixed-seed mismatch sample a run.
Short probe runs of the same sample set vctrl for 600 MHz (within 2%), and the last run reads the eight adjacent
rising-edge spacings at the buffer outputs, each less a period's eighth and averaged over ten cycles. The figure is
the worst magnitude over the eight pairs. Band 4 switches fewer slices than the band that the loop picks at ss
(band 6), so its devices are smaller and its mismatch is the larger.

## Measured first (not an attempt)

Runs on the design of commit afad317 with the phases bench of this file's commit, schematic ring, bias and buffers,
12 samples a corner, made outside CI with `-j 2` or `-j 3`:

| Corner | Worst of 12 samples | Samples over 15 ps | Nominal (no mismatch) | CPU a sample |
|---|---|---|---|---|
| tt | 18.7 ps | 2 | 1.1 ps | 56 to 68 s |
| ss | 15.9 ps | 1 | 1.2 ps | 67 to 105 s |
| ff | 27.1 ps | 4 | 1.0 ps | 71 to 91 s |

The nominal spacing errors are about 1 ps, so the misses come from mismatch. Over 12 samples at tt the
mismatch bench reads buffer_sigma at 3.87 ps and stage_sigma at 1.31 ps (each delay less its sample's mean), so the
phase buffers carry most of it (mismatch bench of commit 2ae80a3, same design). The row stays in `signoff/pending` until the phase buffer's rework (R21).
