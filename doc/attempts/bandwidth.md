# bandwidth and peaking

The rows `bandwidth_n8`, `bandwidth_n12` (1.875 to 3.125 MHz) and `peaking_n8`, `peaking_n12` (at most
1.5 dB) are read from the reference-rate sampled model (`model/loop.py`), whose constants the blocks
bench measures at each corner on the band that the search keeps at each N and at its locked vctrl.

## Attempt 1: refit of x and y with the vbp kick alone

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (schematic), before the vbn kick. The
second pump's kick on vbp reached about 36 mV (I2 r_vbp), and the ring moves on vbp with vctrl held
by only 0.04 to 0.8 GHz/V at tt, least on the low bands, because the bias amplifier pulls the swing
back. zeta came out at 0.34 to 0.39, the bandwidth at 1.54 MHz and the peaking at 4.6 dB. Raising y
by 3.3 times would have pushed the held kick past about 40 mV, where the ring turns back on vbp.

## Attempt 2: a second kick into vbn, base legs of 6 units

The same UP and DN now also steer a current into or out of vbn through the vbn filter resistor R1
(1.14 kohm), against a dummy node (R3, C3), so the amplifier's own node vbni carries the same current
in every state and sees no kick (`design/replica_bias.sch`). The kick's legs carry the band slices,
so it follows the band. The ring moves 2.1 to 2.6 GHz/V on vbn at tt. The model takes both kicks,
each with its gain, drop and pole (vbp about 200 MHz, vbn about 57 MHz).

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (schematic):

| N | band | K_VCO (GHz/V) | K_vbp (GHz/V) | K_vbn (GHz/V) | f_n (MHz) | zeta | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|
| 8 | 2 | 2.02 | 0.11 | 2.09 | 0.81 | 0.91 | 2.14 | 1.51, missed |
| 10 | 4 | 2.76 | 0.57 | 2.41 | 0.82 | 1.14 | 2.57 | 1.06 |
| 12 | 4 | 2.90 | 0.49 | 2.64 | 0.79 | 1.28 | 2.73 | 0.89 |

N = 8 runs on a low band, where the vbp kick adds almost nothing, so its zeta is the lowest.

## Attempt 3: base legs of 7 units

The kick's base legs (MN1 and the UP mirror's feed MN2) went from 6 to 7 units, which lifts the
kick by 11% on band 2 and 7% on band 4. Evaluated first on the model with the constants of attempt 2
scaled by the units: N = 8 zeta 1.00, 2.30 MHz, 1.30 dB; N = 12 zeta 1.36, 2.89 MHz, 0.81 dB. The measured figures follow.

Runs: `signoff sim signoff/sylvan_tick.toml blocks --corner C` at tt, ss and ff (schematic, model). N = 10
has no row; its figures are printed for the lock-time run.

| Corner | N | band | K_VCO (GHz/V) | K_vbp (GHz/V) | K_vbn (GHz/V) | vbn kick (uA) | f_n (MHz) | zeta | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 2 | 2.02 | 0.11 | 2.00 | 32.1 | 0.81 | 0.96 | 2.21 | 1.40 |
| tt | 10 | 4 | 2.76 | 0.58 | 2.36 | 36.0 | 0.82 | 1.18 | 2.65 | 1.01 |
| tt | 12 | 4 | 2.90 | 0.69 | 2.50 | 45.7 | 0.79 | 1.37 | 2.90 | 0.80 |
| ss | 8 | 4 | 2.13 | 0.45 | 1.69 | 23.7 | 0.79 | 0.89 | 2.05 | 1.55, missed |
| ss | 10 | 5 | 2.56 | 0.66 | 1.85 | 29.4 | 0.78 | 1.01 | 2.21 | 1.27 |
| ss | 12 | 6 | 3.05 | 1.81 | 1.99 | 34.1 | 0.77 | 1.44 | 2.98 | 0.74 |
| ff | 8 | 1 | 2.17 | -0.11 | 2.65 | 38.5 | 0.85 | 1.17 | 2.74 | 1.03 |
| ff | 10 | 2 | 2.64 | 0.08 | 2.93 | 47.0 | 0.83 | 1.38 | 3.13, missed | 0.79 |
| ff | 12 | 3 | 3.10 | 0.40 | 3.61 | 55.3 | 0.82 | 1.79 | 4.06, missed | 0.52 |

tt now meets all four rows. At ss the peaking at N = 8 is 1.55 dB: N = 8 runs on band 4 there with a vbn
kick of 23.7 uA and K_vbn of 1.69 GHz/V, so zeta is 0.89. At ff the bandwidth at N = 12 is 4.06 MHz: the kick
carries 55.3 uA on band 3 (6.1% of I_D, against 5.0% at tt and 4.0% at ss), R1 reads 1.02 kohm against
1.29 kohm at ss, and K_vbn is 3.61 GHz/V, 1.16 times K_VCO against 0.86 at tt, so zeta is 1.79. At N = 12 the
kick's product I2n R1 K_vbn runs from 87 MHz at ss to 130 MHz at tt and 203 MHz at ff, a spread of 2.3 times,
while the bandwidth rows allow 1.67 times, so no single size of the legs meets both ends.

## Analysis for the next attempt

Two things spread the kick over the corners. Its legs are narrow 0.18 um units, while the tail they copy
uses wide units, so the narrow-width shift of the threshold moves their ratio with process and temperature;
the legs should be drawn from the tail's own unit. And R1 is a fixed rppd resistor, while the ring's
sensitivity to vbn follows the tail's 1/g_m. A kick that holds zeta over the corners should act through a
resistance that tracks 1/g_m of the tail, as the symmetric load does for the vbp kick: a triode or diode
device biased from the replica in place of R1, or a kick current scaled from the replica's overdrive. Both
change the vbn filter's pole and the bias noise, so the jitter row must be run with them.
bandwidth_n12 and peaking_n8 stay in `signoff/pending` with these figures.

## Measured again after the bench's window fix and the bias's noise rework (not a new attempt)

The ring decks' window means read low (``doc/failures.md``), which put K_vbp 9 to 58% high, most at ss (1.81
against 1.16 GHz/V at N = 12). The replica bias then got its low-noise first stage (``doc/attempts/jitter.md``,
attempt 3). Run: the blocks bench of CI at tt, ss and ff (schematic, model), on commit e22a7f1.

| Corner | bandwidth N = 8 / 10 / 12 (MHz) | peaking N = 8 / 10 / 12 (dB) |
|---|---|---|
| tt | 2.27 / 2.72 / 2.88 | 1.35 / 0.98 / 0.82 |
| ss | 2.07 / 2.29 / 2.49 | 1.54, missed / 1.20 / 1.01 |
| ff | 2.65 / 3.10 / 3.53, missed | 1.09 / 0.80 / 0.64 |

With the smaller K_vbp the spread of the damping over the corners shrinks, and the bandwidth at N = 12 at ff
falls from 4.06 to 3.53 MHz, but both rows still miss. No design change was made for these rows here, so the
attempts stay at three and the analysis above still stands.

## Measured on the extracted ring and bias (not an attempt)

The blocks bench on the extracted delay cell and replica bias (`make layout`, Magic capacitance extraction with the
fingers merged and pre_layout=0), with the ring-level wire loads of `design/ring.spice` cut to the routes between
stages, runs the ring about 25% faster than the schematic with its floorplan estimates: the band presets at tt go
from 264 to 941 MHz on the schematic to 330 to 1108 MHz. N = 8 then locks on band 1 at tt (band 2 before) and
band 3 at ss, where the vbp kick does nothing or works against the loop (K_vbp -0.42 GHz/V at tt and +0.10 at
ss), and the vbn kick alone damps it. Runs: `signoff sim signoff/sylvan_tick.toml blocks --corner C` on commit
4497c3b (tt) and 34ae5df (ss and ff), the same design (model, from the constants measured on the extracted cells).

| Corner | bandwidth N = 8 / 12 (MHz) | peaking N = 8 / 12 (dB) | zeta N = 8 / 12 |
|---|---|---|---|
| tt | 1.74, missed / 2.40 | 1.82, missed / 0.89 | 0.80 / 1.28 |
| ss | 1.66, missed / 2.13 | 1.87, missed / 1.05 | 0.78 / 1.14 |
| ff | 2.12 / 2.97 | 1.35 / 0.68 | 0.98 / 1.50 |

bandwidth_n12 now holds at every corner, and bandwidth_n8, met on the schematic, misses at tt and ss together
with peaking_n8.

## Attempt 4: the preset raised by 25 mV

The loop filter's preset resistor R1 goes from 3 to 4.3 um, which raises the preset by 25, 22 and 25 mV at tt, ss
and ff (0.595, 0.546 and 0.671 V) and puts the band presets back near the plan's places (band 2 at 399 MHz at
tt), so that N = 8 locks on band 2 at tt, as it did on the schematic. Runs: the blocks bench at tt, ss and ff on
that change (model, extracted cells), outside CI.

| Corner | bandwidth N = 8 / 12 (MHz) | peaking N = 8 / 12 (dB) | zeta N = 8 / 12 |
|---|---|---|---|
| tt | 1.91 / 2.57 | 1.59, missed / 0.85 | 0.88 / 1.31 |
| ss | 1.66, missed / 2.23 | 1.86, missed / 1.05 | 0.78 / 1.15 |
| ff | 2.26 / 3.18, missed | 1.23 / 0.65 | 1.04 / 1.55 |

At tt N = 8 moves to band 2 and gains damping, but at ss it stays on band 3 and nothing changes, while at ff
N = 12 moves down to band 3, where the vbn kick is stronger, and its bandwidth leaves the row. The jitter at ss
also rises from 12.21 to 13.14 ps, because N = 12 moves up to band 6 there. The change was not kept, and the
preset stays at R1 = 3 um.

The damping at N = 8 comes from the vbn kick alone on the low bands, and its product I2n r_vbn K_vbn falls with
the band's tail current while the main pump's x N stays fixed. The kick needs a share at N = 8 of its own: the
second pump's legs selected by the ratio code as the main pump's are (more legs at N = 8), which changes the
drawn replica bias and its ports, or the kick through a resistance that tracks 1/g_m of the tail (analysis above).
bandwidth_n8 and peaking_n8 stay in `signoff/pending` with the figures of the extracted cells.

## Measured with the 4/0.4 um buffer pair (not an attempt)

With the phase buffer's 4/0.4 um pair (`doc/attempts/mismatch_sigma.md`, attempt 4) the blocks bench's ring decks
carry 36 fF a phase, and the bands at the preset run 319 to 1072 MHz at tt. Blocks bench of the whole `.ci/run` of
commit 4783bdc on a clean clone (model, extracted ring and bias):

| Corner | bandwidth N = 8 / 10 / 12 (MHz) | peaking N = 8 / 10 / 12 (dB) |
|---|---|---|
| tt | 1.80, missed / 2.27 / 2.62 | 1.74, missed / 1.09 / 0.84 |
| ss | 1.71, missed / 1.95 / 2.16 | 1.78, missed / 1.29 / 1.05 |
| ff | 2.18 / 2.54 / 3.03 | 1.32 / 0.92 / 0.67 |

bandwidth_n8 and peaking_n8 stay in `signoff/pending` with these figures.

## The PFD's gain at small errors (analysis, not an attempt)

The loop bench's PFD deck (`doc/attempts/model_agreement.md`, attempt 1) showed that the PFD's net pulse outlasts
the phase error: at 25 ps of error the main pump's pair gains 4 to 4.5 ps beyond it and the second pump's 12 to
14 ps, nearly in proportion up to 50 ps. The gains at small errors are therefore about 1.16 to 1.18 on the main pump
and 1.48 to 1.56 on the second pump, where the blocks bench's model takes both as 1. The PFD bench of the blocks
bench reads the main pair's gain over ±25 ps as 1.13, 1.10 and 1.19 at tt, ss and ff (pfd_gain_near_zero), which
its model does not use either.

We put those gains into the model with the rest of the constants that the blocks bench measured in the whole
`.ci/run` of commit 4783bdc, outside any bench (the sampled linear model of `model/loop.py` scales each pump's
charge by its gain). The gains are the ±25 ps slopes of the loop bench's PFD deck at N = 12 (commit 7ef5644),
applied at every N:

| Corner | Gains, main / second pump | bandwidth N = 8 (MHz) | peaking N = 8 (dB) | bandwidth N = 12 (MHz) | peaking N = 12 (dB) |
|---|---|---|---|---|---|
| tt | 1.18 / 1.52 | 2.53 (1.80) | 1.05 (1.74) | 4.14 (2.62) | 0.49 (0.84) |
| ss | 1.16 / 1.56 | 2.44 (1.71) | 1.02 (1.78) | 3.35 (2.16) | 0.58 (1.05) |
| ff | 1.16 / 1.48 | 3.13 (2.18) | 0.80 (1.32) | 4.79 (3.03) | 0.40 (0.67) |

The blocks bench's figures are in brackets. With the main pump's gain alone the figures move little (N = 8 at tt:
1.87 MHz and 1.97 dB). The second pump's excess is what widens the loop: with it, N = 8 meets both rows at tt and
ss, and N = 12 misses its bandwidth at every corner, by 7% at ss and 53% at ff. The rows still take the blocks
bench's figures, whose model leaves the PFD's gain out. Not done: the PFD's gain measured in the blocks bench at each
N's locked point and used by its model, and a design answer to the second pump's excess (the second pump's share
cut by about a third, or its drivers made to follow the phase error without the excess). Which part of the excess
comes from the extracted wiring on up2, up2b, dn2 and dn2b was not measured.

## The pumps' gains measured as charge in the blocks bench

The blocks bench now measures each kick path's gain at each ratio's locked point as charge (`benches/pll/offset.py`,
`benches/pll/gain.py`): the main pump's into a held vctrl, the second pump's into vbp and into vbn, each node free,
as the slope through phase errors of ±10 and ±25 ps over the path's current (or current times its node's
resistance). Its model takes the three gains and their spreads. Runs: `signoff sim signoff/sylvan_tick.toml blocks`
at each corner, extracted ring and bias.

| Corner | Gains at N = 8, main / vbp / vbn | Gains at N = 12 | bandwidth N = 8 (MHz) | peaking N = 8 (dB) | bandwidth N = 12 (MHz) | peaking N = 12 (dB) |
|---|---|---|---|---|---|---|
| tt | 1.74 / 2.76 / 2.63 | 1.72 / 2.56 / 2.47 | 4.56 | 0.62 | 8.62 | 0.30 |
| ss | 1.39 / 2.69 / 2.97 | 1.36 / 2.41 / 2.65 | 4.84 | 0.42 | 6.45 | 0.28 |
| ff | 2.44 / 2.76 / 1.97 | 2.41 / 2.24 / 1.85 | 4.03 | 1.17 | 6.69 | 0.54 |

Measured as charge, the gains are larger than the PFD's net pulse widths suggested (1.16 to 1.18 and 1.48 to 1.56),
and both bandwidth rows now miss high at every corner while both peaking rows hold. The loop bench's model, with the
same measurement at its own settled point at tt (1.69, 2.46 and 2.46), meets the transistor loop's step response
within 3.2% (settling run) and 4.6% (transistor runs), against 11.3% with the PFD deck's pulse excess, so the wider
loop is the circuit's and not the measurement's. UP and DN differ: at N = 8 at ss, fb late reads 2.26 on vbp and
2.08 on vbn, fb early 3.06 and 3.73. The fix is in the circuit: the PFD's lines settled inside the pulse and a
damping kick redesigned on the measured gains.
