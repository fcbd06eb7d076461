# jitter

The specification's row `jitter` holds the integrated jitter at 600 MHz, 10 kHz to 25 MHz, at the slow
corner to 12 ps rms. The figure is an estimate from simulated sensitivities and device noise, made by
`benches/pll/noise.py` and shaped by the loop in `model/noise.py`. ngspice's devices are silent in
transient, so no figure here is the jitter of a noiseless run.

## Attempt 1

Run: the noise step of the blocks bench at ss (1.14 V, 105 °C, wcs), schematic, band 7 at its locked
vctrl of 0.559 V, with loop constants typed in from the first block runs (K_VCO 3.3 GHz/V, K_vbp
1.6 GHz/V, I_pump 3.5 uA, reset pulse 400 ps, a 2.75 MHz loop).

| Source | Jitter |
|---|---|
| Replica bias (vbn and vbp noise) | 16.7 ps |
| Ring (ISF 0.389 rms, q_max 214 fC, flicker corner 2.3 MHz, -101.5 dBc/Hz at 1 MHz) | 2.9 ps |
| Main pump | 2.9 ps |
| PFD and divider | 0.4 ps |
| Buffers | 0.1 ps |
| Total | 17.2 ps |

The ring meets its 8 ps share with room. The bias does not: a per-device `.noise` breakdown puts
most of it in the bias amplifier's input pair and its load, then the vbn filter resistor. Referred
to vctrl it is about 22 nV/rtHz at 1 MHz, and it reaches the ring as frequency noise, which the loop
only high-passes. The bias amplifier was sized for tracking range, offset and leakage on vctrl, not
for noise. The fixes to try are a larger and longer input pair with a lower-gm load, and a lower
corner on the vbn filter, weighed against the vctrl leakage at 105 °C (1.8 nA of 2 nA) and the bias
loop's settling.

## Measured again after the vbn kick (not a new attempt)

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner ss` (schematic, model), with the vbn kick and
the loop constants that the same run measured (band 6, zeta 1.44, 2.98 MHz at N = 12). Total 23.6 ps:
replica bias 23.2 ps, main pump 3.5 ps, ring 2.8 ps, PFD and divider 0.4 ps, buffers 0.1 ps, second pump
under 0.01 ps. The bias share grew from 16.7 ps, with the wider loop at ss (2.98 against 2.75 MHz) and the
vbn kick's legs, which hang on vbni, among the changes; the run does not split the two. No design change
was made for this row here, so attempt 1 stays the only attempt, and the fixes listed above still stand.

## Attempt 2: a low-noise first stage in the bias amplifier

The per-device `.noise` breakdown of the first cut, weighted by the loop's high-pass and the 10 kHz to
25 MHz window, put 93% of the bias share in the amplifier's first stage: the input pair MA1, MA2 (2/1 um,
4.7 uA a side, gm 33 uS) and its mirror MA4, MA5 (2/1 um, gm 51 uS, so the mirror added 1.55 times the
pair's own thermal noise). Channel thermal noise was about half of it, flicker a quarter and the devices'
gate noise the rest. The vbn filter resistor R1 gave only 1.7 ps of the bias share, and the replica's own
devices 5.2 ps, so neither the vbn filter nor the replica was changed.

| Device | First cut | Attempt 2 | Reason |
|---|---|---|---|
| MA1, MA2 (input pair) | 2/1 um | 32/1 um, 4 fingers | gm of 0.45 mS at 61 uA a side at ss, band 6; l = 1 um holds the bias leakage into vctrl near 0.2 nA at 105 °C |
| MA3 (power-down header) | 8/0.13 um | 16/0.13 um | the pair's larger current |
| MA4, MA5 (mirror) | 2/1 um | 2 x 2.45/0.7 um | overdrive above the pair's, so gm4/gm1 falls from 1.55 to 0.87 |
| MA6 (second stage) | 12 x 2/1 um | 2 x 2.45/0.7 um | MA4's unit, at the first cut's second-stage current (52 uA at ss) |
| C1 (dominant pole) | 18 x 18 um, 0.49 pF | 64 x 64 um, 6.1 pF | scaled with the pair's gm to hold the bias loop's phase margin |

The mirror and second stage are 0.7 um long so that the bias loop's DC gain stays at the first cut's: 27
to 30 at ss against 27 to 29, 35 to 36 at ff against 37, and 32 at tt against 32, on the bands and vctrl of
the locked points. A longer mirror gave 20 to 25% more loop gain, which lowers the vbn node's resistance r_vbn (R1 plus the bias loop's own output resistance at vbni) by 1.2%
at ss and brings vbp and vbn 0.7% closer to vctrl, so K_VCO rises. With those constants the model moves
peaking_n8 at ss from 1.554 to 1.58 dB, a row that already misses. With the loop gain held, vbp and vbn
follow vctrl as before (dvbp/dvctrl 0.9850, dvbn/dvctrl -0.9754 at ss, band 6, against 0.9850 and -0.9755).

Runs:

- `signoff sim signoff/sylvan_tick.toml blocks --corner ss --out build/signoff/blocks_ss` (schematic), twice.
  Both runs stopped at pump_mismatch on the same line, `unreadable line from ngspice: PUMP 7 10 0 1 ...
  -0.000288881Note: Starting dynamic gmin stepping`: ngspice's note on stderr landed inside an echoed line of
  the pump deck (``doc/failures.md``), so neither run gave loop constants, the model rows, the jitter or its
  CPU log. Their ring and band figures are quoted below.
- The noise step of the blocks bench's code (`pll.noise.noise_sources`) called directly at ss, band 6, vctrl
  0.528 V, with the loop constants of the first cut's blocks run at ss (the run measured again above,
  noise_sources.json, key "loop"), on the schematic of this attempt, with the corner's model lines that the
  bench code writes when it runs outside signoff. It measures the ring, both pumps, the bias, the PFD, the divider and the
  buffers again. This is the figure below, and it is not a blocks-bench figure.

| Source | First cut (blocks run at ss) | Attempt 2 (noise step called directly) |
|---|---|---|
| Replica bias (vbn and vbp noise) | 23.15 ps | 10.24 ps |
| Main pump | 3.46 ps | 3.40 ps |
| Ring | 2.79 ps | 2.79 ps |
| PFD and divider | 0.45 ps | 0.45 ps |
| Buffers | 0.08 ps | 0.08 ps |
| Second pump | 0.00 ps | 0.00 ps |
| Total | 23.58 ps | 11.15 ps |

The bias share is now 10.2 ps both from the bench's white-plus-flicker fit and from integrating the
simulated spectrum itself. For the first cut the two disagreed (23.15 against 26.8 ps), because the first cut's
bias loop peaked near 8 MHz and the fit below 25 MHz has no term for that.

Other duties of the bias, from short decks of the same schematic against the first cut:

| Check | First cut | Attempt 2 |
|---|---|---|
| vbp within 10 mV of vctrl, band 7: ss 105 °C, tt, ff -40 °C, ff 105 °C (V) | 0.34-0.87, 0.35-0.92, 0.39-0.89, 0.46-0.93 | 0.39-0.92, 0.40-0.94, 0.44-0.89, 0.52-0.95 |
| Start-up, band 7, -40 / 105 °C (us): ss, tt, ff | 0.059/0.084, 0.047/0.064, 0.037/0.068 | 0.063/0.092, 0.049/0.070, 0.039/0.055 |
| vbp pole, band 0 (MHz): ss, tt, ff | 105.1, 146.4, 176.4 | 105.1, 146.4, 176.3 |
| r_vbn, band 6 (ohm): ss, tt, ff | 1284.5, 1135.0, 1016.0 | 1282.5, 1135.5, 1017.5 |
| vbn kick UP/DN, band 6 at ss (mV) | 39.67/-47.05 | 39.66/-47.04 |
| Bias loop phase margin at the N = 12 lock: ss, tt, ff (degrees) | 58, 57, 56 | 62, 60, 58 |
| Bias loop gain margin at the N = 12 lock: ss, tt, ff (dB) | 29, 27, 24 | 25, 22, 19 |
| Leakage into vctrl from the bias, 105 °C, ss, band 7 at 0.3 / 0.5 V (nA) | 0.06/0.03 | 0.21/0.06 |
| Bias supply current, tt, band 4 at 0.553 V (mA) | 1.68 | 1.86 |

The usable range loses about 50 mV at its low end, where the wide pair's current grows and pushes its
drain towards triode. In the stopped blocks run at ss this took range_high from 1377 to 1196 MHz and
band_overlap from 90.9 to 88.7%; band_reach stayed at 49.0%. The start-up stays under a fifth of its
0.5 us row. The bias draws 0.21 mW more at tt, so the loop's 13.2 mW should become about 13.4 mW; the
loop bench was not run. C1 grows by about 3800 um².

Tried and dropped:

- A 2 kohm rppd in series with C1 gave the loop a zero near 20 MHz and took the bias share to 8.4 ps with a
  64/2 um pair and a 1.9 pF C1, but the loop kept a gain of gm1 x Rz above the zero and rang at 200 to
  280 MHz at ff, -40 °C (with a 48/1.5 um pair, a peak of 86 in vctrl's path to the ring at 0.5 V). A
  resistor from C1 to a node with no other DC path also gave singular-matrix warnings in ngspice.
- C1 of 2 to 3.5 pF without the resistor: the bias loop's phase margin fell to 21 to 26 degrees near the top
  of the usable range.
- A 1 um mirror with MA6 at 1.5 times its unit gave 9.8 ps, but with 22% more loop gain (see above).

Not run: the blocks bench at tt and ff, so bandwidth_n12 at ff and the tt rows are not confirmed on this
schematic, and the loop bench (power, settling, phase error). The blocks run's loop constants at ss are
also missing, so the model rows at ss rest on the short decks above.

The estimate of 11.15 ps is under the row's 12 ps with 0.85 ps to spare, but it is not a blocks-bench figure.
Once the bench's ngspice runner kept stderr apart, the whole blocks bench ran through at ss on this schematic
(`signoff sim signoff/sylvan_tick.toml blocks --corner ss`, with the faster blocks bench, whose corrected
window means move K_vbp at ss from 1.81 to 1.16 GHz/V and the loop at N = 12 to 2.49 MHz). It gave 12.005 ps,
missed by 0.005 ps: bias 11.18 ps, main pump 3.12 ps, ring 3.04 ps, PFD and divider 0.44 ps, buffers 0.08 ps.
The narrower loop at ss passes more of the bias's frequency noise than the loop constants of the first cut did. Of the bias's 10.2 ps, the amplifier gives 7.9 ps
(its first stage 7.0 ps, split about evenly between the pair and the mirror, and the second stage's pmos mirror
2.9 ps) and the replica's own devices 5.2 ps, mostly the flicker of its 0.3 um loads, which copy the ring's.
More margin would come from a wider pair with C1 scaled again, and then from the replica at the cost of its
half-scale power.

## Attempt 3: a wider input pair

The pair and the first-stage mirror still gave most of the bias share, so the pair was widened again at the
same current and the dominant pole scaled with it.

| Device | Attempt 2 | Attempt 3 | Reason |
|---|---|---|---|
| MA1, MA2 (input pair) | 32/1 um, 4 fingers | 48/1 um, 6 fingers | 1.5 times the gate area against the pair's flicker, and more gm at the same current |
| C1 (dominant pole) | 64 x 64 um, 6.1 pF | 78 x 78 um, 9.1 pF | scaled with the pair to hold the phase margin |

Runs, all `signoff sim signoff/sylvan_tick.toml blocks --corner C` on the schematic, with the faster blocks bench:

| Figure | ss, attempt 2 | ss, attempt 3 | tt, attempt 3 | ff, attempt 3 |
|---|---|---|---|---|
| jitter_ps | 12.005 | 11.26 | | |
| replica bias share (ps) | 11.18 | 10.37 | | |
| peaking_n8_db | 1.533 | 1.541 | 1.347 | 1.094 |
| bandwidth_n12_mhz | 2.49 | 2.49 | 2.88 | 3.53 |
| range_high_mhz | 1195 | 1233 | 1791 | 2539 |
| band_reach_pct | 56.3 | 56.9 | 66.2 | 63.8 |
| band_hold_margin_pct | 76.6 | 80.0 | 80.4 | 81.5 |
| bias_start_us | 0.088 | 0.091 | 0.096 | 0.079 |
| vbp_pole_mhz | 106.7 | 107.2 | 137.5 | 167.1 |

Attempt 3 meets the row at ss with 0.74 ps to spare: bias 10.37 ps, main pump 3.12 ps, ring 3.05 ps, PFD and
divider 0.44 ps, buffers 0.08 ps. Every other row of the blocks bench holds at tt, ss and ff, except the two
damping rows that already missed (``doc/attempts/bandwidth.md``). peaking_n8 at ss rose by 0.008 dB against
attempt 2, because the bias loop's DC gain rose about 10% with the wider pair.

The bias loop's gain by voltage injection at MA1's gate (short .ac decks kept outside the benches), on the bands and vctrl of attempt 2's table, kept its
phase margin within 2 degrees of attempt 2 (39 to 83 degrees over the corners and vctrl) and lost 1 to 2 dB of
gain margin (13 to 23 dB). The bias's leakage into vctrl at ss, 105 °C, is 0.28 nA at most (0.21 nA in attempt 2).
C1 grows by about 2000 um² more. The loop bench was run on this schematic only as part of CI.

## Measured on the extracted ring and bias (not a new attempt)

The blocks bench at ss on the extracted delay cell and replica bias (commit 34ae5df, model with the ISF and .noise
of the extracted cells) reads 12.21 ps against 12 ps: bias 11.27 ps, ring 3.48 ps, main pump 3.07 ps, second pump
0.70 ps, PFD and divider 0.21 ps, buffers 0.10 ps. The ring's own noise is about the schematic's (-100.9 dBc/Hz at
1 MHz). The bias share rises from 10.37 ps because the loop at N = 12 is narrower on the extracted ring (2.13 MHz
against 2.49 MHz at ss), so less of the bias's noise, which reaches the ring as vbn and vbp noise, is tracked out.
With the preset raised (`doc/attempts/bandwidth.md`, attempt 4) the row read 13.14 ps, since N = 12 moved to band 6.
No change aimed at this row has been made on the extracted cells yet, so it stands in `signoff/pending` with this
figure. The loop's bandwidth at N = 12 at ss and the bias's first stage are where the margin must come from.

## Measured with the 4/0.4 um buffer pair (not an attempt at this row)

With the phase buffer's pair at 4/0.4 um (`doc/attempts/mismatch_sigma.md`, attempt 4) the ring carries 36 fF a
phase in the blocks bench's ring decks, 600 MHz falls on other bands, and the loop at N = 12 at ss widens to 2.16 MHz.
The row then reads 11.75 ps at ss: bias 10.82 ps, ring 3.38 ps, main pump 2.99 ps (blocks bench of the whole
`.ci/run` of commit 4783bdc on a clean clone, model with the ISF and .noise of the extracted cells). It is met, with
0.25 ps to spare, and left `signoff/pending`.
