# sylvan-tick datasheet

The oscillator and bias, loop constants, pumps and noise sections are from the blocks bench on the extracted delay cell and replica bias (Magic, capacitance only, with the parallel fingers merged by `layout/netlist.py` and the transistors marked pre_layout=0) and the schematics of the other cells (charge_pump, loop_filter, pfd, tspc_divider, phase_buffer, ref_buffer). In this view `design/ring.spice` carries only the estimated wire loads of the routes between stages, since the wiring inside each stage is in its extraction. These runs are of commit 4497c3b at tt and 34ae5df at ss and ff. The two commits carry the same design and differ only in the phases bench's constants. Model figures are computed by the phase-domain model (`model/`) from constants measured in the same run. Corners: tt (1.2 V, 27 °C, typ passives), ss (1.14 V, 105 °C, wcs), ff (1.26 V, -40 °C, bcs).

The other sections keep their earlier runs on the schematic (xschem leaf cells and SPICE levels with the kit's junction areas and wire loads estimated from a floorplan of the stage, cap_cpara):

- loop bench, mismatch and phase spacing, power-down: the whole `.ci/run` of commit 1d30882
- whole transistor loop: `make loop-full` on the design before jitter attempt 3, recorded with commits 41ecb86 (ss) and d23a4ea (ff)
- corner crossings: `make crossings` on the design of commit 3782ffd
- phase buffer: `benches/phase_buffer_tb.sp`, recorded with commit c492fa1
- logic: RTL with the model in place of the analog blocks, recorded with commit 41ecb86

The drawn cells are the delay cell, 67.75 x 18.27 um (1237.8 um², four in the ring), and the replica bias, 183.51 x 184.78 um (33914 um²), from `make layout`. The replica bias grew from 29730 um² when the second pump's four lines (up, upb, dn, dnb) were routed alike, at 49.0, 49.0, 50.5 and 51.4 fF. The pin list, the start-up timing diagram, the mode table and the whole area come with the top level (`signoff/pending`: datasheet).

## Design notes

- Each delay cell has a base tail of 12 units and seven thermometer slices of 2, 4, 4, 6, 6, 8 and 8 units, switched by therm[6:0]; the replica, the vbp buffer, both pumps and the vbn kick carry the same slices, so every current follows the band.
- The second pump kicks vbp (through the vbp buffer's output resistance) and vbn (through the vbn filter resistor R1, 1.1 kohm, steered against a dummy so that the bias amplifier's node sees no kick). The vbn kick carries most of the damping. On the schematic (blocks bench, attempt 3 of `doc/attempts/bandwidth.md`) the ring with vctrl held moves only 0.1 to 1.8 GHz/V on vbp but 1.7 to 3.6 GHz/V on vbn.
- The bias amplifier has two stages and tracks vctrl within 10 mV to 0.89 V or more; a start-up injector runs until vbn is sensed high.
- The divider resets to state 100 and the reference path carries a delay matched to the divider's clock-to-output (R22, R23).
- The PFD drives each pump's switch pair from Q alone through matched true and complement paths, and the second pump has output drivers of its own, so that the pumps leave almost no charge on vctrl at zero phase error (R24, R25).
- In the loop runs each serializer input is its equivalent of 31.2 fF of cap_cpara (four CLK pins at the kit's Liberty capacitance and 20 fF of wire).

## Oscillator and bias

Runs: `signoff sim signoff/sylvan_tick.toml blocks --corner C` (blocks bench) on commit 4497c3b at tt and 34ae5df at ss and ff, on the extracted delay cell and replica bias with the other cells from their schematics. The ring sweeps carry 25 fF on each phase for the phase-buffer inputs.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset vctrl (V) | 0.571 | 0.525 | 0.647 |
| Band 0 at the preset (MHz) | 330 | 252 | 410 |
| Band 1 at the preset (MHz) | 372 | 284 | 463 |
| Band 2 at the preset (MHz) | 457 | 349 | 569 |
| Band 3 at the preset (MHz) | 541 | 414 | 676 |
| Band 4 at the preset (MHz) | 666 | 510 | 834 |
| Band 5 at the preset (MHz) | 790 | 605 | 989 |
| Band 6 at the preset (MHz) | 951 | 730 | 1191 |
| Band 7 at the preset (MHz) | 1108 | 851 | 1386 |
| Lowest frequency in the usable range (MHz) | 92 | 88 | 73 |
| Highest frequency in the usable range (MHz) | 2015 | 1395 | 2843 |
| Least overlap of adjacent bands (%) | 96.5 | 96.2 | 97.9 |
| Least reach of a band about its preset (%) | 68.6 | 63.9 | 69.4 |
| Band hold margin, 600 MHz across -40 to 105 °C (%) | 76.7 | 80.0 | 83.1 |
| K_VCO at the preset, band for 600 MHz (GHz/V) | 2.62 | 2.65 | 2.94 |
| Tail current I_D there (uA) | 743 | 811 | 776 |
| Bias start-up, worst of -40 and 105 °C (us) | 0.149 | 0.166 | 0.118 |
| vbp pole, least of eight bands (MHz) | 137 | 106 | 168 |
| vbp less vctrl, band 0 (mV) | 0.7 | 1.3 | -0.2 |
| vbp less vctrl, band 7 (mV) | 1.4 | 1.9 | 0.5 |

The usable control range is where the main pump's UP and DN currents stay within 10% of x·I_D at N = 8 and 12, vbp follows vctrl within 10 mV, and the ring still oscillates (each end bisected to 20 mV). The tuning curves in `doc/tuning.png` (`make tuning`) are from the schematic and were not drawn again on the extracted cells.

## Loop constants and model

Same runs and view. The constants are measured on the extracted ring and bias and the rest of the core's schematics, and f_n, zeta, bandwidth, peaking and lock time are model figures computed from them. Each N runs on the band that the search keeps (nearest preset) at its locked vctrl.

| Figure | tt | ss | ff |
|---|---|---|---|
| N = 8: band | 1 | 3 | 0 |
| N = 8: K_VCO / K_vbp / K_vbn (GHz/V) | 2.02 / -0.42 / 2.53 | 2.03 / 0.10 / 1.98 | 2.29 / -0.67 / 3.26 |
| N = 8: main pump / vbp kick / vbn kick (uA) | 3.34 / 123 / 26.7 | 3.09 / 114 / 20.2 | 3.26 / 119 / 30.9 |
| N = 8: vbp and vbn poles (MHz) | 159 / 65 | 157 / 55 | 165 / 73 |
| N = 8: f_n (MHz), zeta | 0.73, 0.80 | 0.70, 0.78 | 0.77, 0.98 |
| N = 8: bandwidth (MHz), peaking (dB) | 1.74, 1.82 | 1.66, 1.87 | 2.12, 1.35 |
| N = 10: band | 3 | 4 | 1 |
| N = 10: K_VCO / K_vbp / K_vbn (GHz/V) | 2.71 / 0.02 / 2.90 | 2.47 / 0.40 / 2.16 | 2.61 / -0.62 / 3.59 |
| N = 10: main pump / vbp kick / vbn kick (uA) | 3.17 / 146 / 30.6 | 3.11 / 144 / 24.9 | 3.39 / 156 / 39.2 |
| N = 10: vbp and vbn poles (MHz) | 197 / 60 | 189 / 52 | 196 / 71 |
| N = 10: f_n (MHz), zeta | 0.74, 1.11 | 0.70, 0.99 | 0.75, 1.24 |
| N = 10: bandwidth (MHz), peaking (dB) | 2.22, 1.11 | 1.91, 1.32 | 2.49, 0.93 |
| N = 12: band | 3 | 5 | 2 |
| N = 12: K_VCO / K_vbp / K_vbn (GHz/V) | 2.80 / 0.04 / 3.01 | 2.90 / 0.74 / 2.28 | 3.11 / -0.36 / 3.92 |
| N = 12: main pump / vbp kick / vbn kick (uA) | 3.39 / 189 / 39.2 | 3.13 / 174 / 29.5 | 3.37 / 186 / 46.1 |
| N = 12: vbp and vbn poles (MHz) | 222 / 59 | 221 / 49 | 230 / 68 |
| N = 12: f_n (MHz), zeta | 0.71, 1.28 | 0.69, 1.14 | 0.74, 1.50 |
| N = 12: bandwidth (MHz), peaking (dB) | 2.40, 0.89 | 2.13, 1.05 | 2.97, 0.68 |
| Lock time from reset release, worst N (us), RTL against the model | 6.52 | 5.74 | 6.24 |

Rows met at every corner except bandwidth_n8 at tt (1.74 MHz) and ss (1.66 MHz) against at least 1.875 MHz, and peaking_n8 at tt (1.82 dB) and ss (1.87 dB) against at most 1.5 dB. bandwidth_n12 now holds at every corner. See `doc/attempts/bandwidth.md`. N = 10 has no row.

## Pumps, PFD, divider and reference path

Same runs and view. The PFD rows and the static offset come from the PFD bench and the offset deck (`benches/pll/pfd.py`, `benches/pll/offset.py`), which are part of the blocks bench, so they are from these runs too. The static offset is the charge that the PFD, the main pump and the replica bias leave on a held vctrl each cycle with ref and fb edges aligned, over the UP current, at each ratio's locked point. A positive offset means that fb settles behind the reference.

| Figure | tt | ss | ff |
|---|---|---|---|
| UP/DN mismatch at the locked point, worst N (%) | 0.42 | 0.24 | 0.53 |
| UP/DN mismatch over the usable range, worst N (%) | 1.25 | 0.99 | 1.05 |
| Main pump ratio to I_D, spread over the bands (%) | 2.0 | 2.1 | 1.5 |
| 1/x = I_D / I_pump at N = 8, 10, 12 | 157, 197, 236 | 160, 200, 240 | 154, 193, 231 |
| Main pump supply power (uW) | 291 | 241 | 319 |
| PFD reset pulse (ps) | 375 | 523 | 269 |
| PFD UP/DN path mismatch (ps) | -3.3 | 2.7 | -2.5 |
| Lock sampler threshold, early (ns) | 0.45 | 0.63 | 0.31 |
| Lock sampler threshold, late (ns) | 0.45 | 0.61 | 0.31 |
| UP and DN peak with pfd_en low (mV) | 0.001 | 0.001 | 0.001 |
| Static offset, N = 8, 10, 12 (ps) | -1.7, -0.7, -3.0 | +4.0, +1.7, +0.8 | +2.7, -3.0, -1.8 |
| Divider miscounts from seeded power-up states at 1.25 times range_high | 0 | 0 | 0 |

## Loop bench (two-run form)

Runs: `signoff sim signoff/sylvan_tick.toml loop --corner C` on the schematic in the whole `.ci/run` of commit 1d30882, at N = 12 on the band that the bench's own sweep picks. After the fit, two chains run side by side. The settling run has the ring and divider replaced by a stand-in fitted by the bench's own sweep and every other block on transistors; it gives settle_us, the offset in phase_error_ps, the spur and the first model comparison. Three ten-cycle transistor runs start from the fit's lock point with the core's controls at their LOCKED values (whole loop on transistors: plain, with a 500 ps reference step after the fifth edge, and with a 24 mV sine at 10 MHz on vdda and vddd); they give the path skew added to phase_error_ps, power_mw, count_errors, correction_sign, ripple_jitter_pp_ps and the second model comparison.

Figures from the whole `.ci/run` of commit 1d30882 (schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band for 600 MHz | 4 | 6 | 3 |
| Fit's lock point, vctrl (V) | 0.552 | 0.530 | 0.628 |
| Transistor ring at that point (MHz) | 599.3 | 599.7 | 599.4 |
| Settling time from CLOSE (us) | 2.28 | 2.24 | 2.16 |
| Settled offset at the PFD inputs (ps) | -17.1 | -7.7 | -13.8 |
| Path skew, ref_clk pin to ph0 against the PFD inputs (ps) | -7.1 | -16.3 | -1.1 |
| Static phase error at the pins (ps) | 24.2 | 24.0 | 14.9 |
| Power at 600 MHz, buffers loaded, vdda + vddd (mW) | 7.31 + 4.85 = 12.16 | 6.16 + 3.16 = 9.33 | 7.94 + 8.22 = 16.16 |
| Model error, worst of the two comparisons (%) | 4.1 | 3.1 | 4.4 |
| Count errors | 0 | 0 | 0 |
| Correction sign | 1 | 1 | 1 |
| Reference spur (dBc, stretch row -40) | -45.2 | -43.3 | -49.1 |
| Supply-ripple jitter, ph0 peak to peak (ps, stretch row 20) | 374 | 639 | 255 |
| CPU in that CI: fit / settling run / transistor runs (min) | 7.0 / 20.9 / 29.1 | 7.0 / 20.9 / 29.0 | 7.2 / 21.2 / 33.7 |

The power row is specified at tt only (14 mW); ss and ff are shown for reference. The PFD drives the pumps' switches through matched true and complement paths, so no delay in the reference path is tuned to cancel their charge.

## Whole transistor loop from reset release (make loop-full)

Runs: `make loop-full CORNER=ss` and `CORNER=ff` (`benches/pll_bench.py loop-full`) on the schematic, recorded with commits 41ecb86 (ss) and d23a4ea (ff), out of CI, every block on transistors, the sequencer's lines driven by the bench (RESET 2 cycles, BIAS 32, then CLOSE with the band override), N = 12, 4.2 us from reset release.

| Figure | ss | ff |
|---|---|---|
| Band | 6 | 3 |
| Settling time from CLOSE | 2.28 us | 2.38 us |
| Static phase error at the pins | 83.8 ps | 13.9 ps |
| Power | 9.98 mW | 18.2 mW |
| Reference spur | -33.2 dBc | -40.4 dBc |
| Output frequency, locked | 600.003 MHz | 600.013 MHz |
| CPU time | 82.9 min | 112.4 min |

These runs were made on the design before jitter attempt 3 and before the reference path's offset delay, and were
not run again. Both runs lock and settle within the 3 us of lock_corners, and their static phase errors lie within
100 ps. The loop bench's two-run figures on that design were settling 2.32 us at both and phase error 97.7 and
34.2 ps: the settling times agree within 0.06 us, and the two-run form read the phase error 14 ps (ss) and 20 ps
(ff) larger than the whole loop. Power is specified at tt only. Neither run failed.

## Noise (model) at ss

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner ss` on commit 34ae5df, on the extracted delay cell and replica bias with the other cells from their schematics. An estimate from simulated sensitivities (the ring's impulse sensitivity function from charge kicks in one transient) and device noise (.noise at the cycle's bias points), each source shaped by the loop of the same run at N = 12; 10 kHz to 25 MHz at 600 MHz.

| Source | Jitter (ps rms) |
|---|---|
| Replica bias (vbn, vbp) | 11.27 |
| Ring | 3.48 |
| Main pump | 3.07 |
| Second pump | 0.70 |
| PFD and divider | 0.21 |
| Buffers | 0.10 |
| Total (row: at most 12 ps, missed) | 12.21 |

The total misses its 12 ps row by 0.21 ps. The loop at N = 12 is narrower on the extracted ring (2.13 MHz at ss, against 2.49 MHz on the schematic in the blocks bench of CI on commit e22a7f1), so more of the bias noise reaches the phase. The ring's own noise in the same run is -100.9 dBc/Hz at 1 MHz, with an ISF of 0.499 rms and 0.0122 dc. The row stands in `signoff/pending`, and `doc/attempts/jitter.md` records the attempts. The plot `doc/phase_noise.png` is from the schematic (blocks bench of CI at ss on commit e22a7f1) and was not drawn again.

## Logic

Run: `signoff sim signoff/sylvan_tick.toml logic`, recorded with commit 41ecb86 (RTL in Icarus 13 under cocotb, the phase-domain model of the core in place of the analog blocks, typical constants from `tests/cases/logic/typical.json`): 32 cases, 0 failures, 3 cases in which calibration must fail, 0 unknown output bits after reset. Lock time from reset release in that run: 5.39, 5.20 and 5.46 us at N = 8, 10 and 12.

## Mismatch and phase spacing

Run: the phases bench in the whole `.ci/run` of commit 1d30882, 12 fixed-seed samples a corner of the schematic ring, bias and loaded buffers at 600 MHz on the band that the loop picks in each sample (4 or 5 at tt, 6 at ss, 3 at ff). Each stage's and buffer's delay is taken less the mean of its sample.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst adjacent spacing error (ps) | 12.4 | 14.3 | 13.1 | 15 (judged on the extracted ring) |
| Stage sigma (ps) | 1.21 | 1.08 | 1.33 | 1.5 at tt |
| Buffer sigma (ps) | 3.44 | 3.66 | 3.65 | 2 at tt, missed (`doc/attempts/mismatch_sigma.md`) |

## Corner crossings

See `doc/crossings.md` (`make crossings` on the schematic of commit 3782ffd): every figure met at slow and cold, fast and hot at low supply, and with passives against transistors.

## Phase buffer

The buffer is a 4/0.4 um nmos pair on a 5/0.36 um and 9/0.36 um pmos mirror, with a footer for each side bridged while enabled, and an 11/5.5 um output stage at 0.18 um. Its footers follow NOR(pd, sel), its output is held low while pd is high, and the bypass select is gated by pd. The pair grew from 3/0.33 um in `doc/attempts/mismatch_sigma.md`, attempt 4.

Run: `benches/phase_buffer_tb.sp` (schematic), 600 MHz, 100 ps input edges from vdd down to the low vctrl (0.55, 0.5 and 0.6 V at tt, ss and ff), a serializer load of four sg13g2_dfrbp_1 CLK pins, 20 fF and one kit inverter. The 4/0.4 um pair was run at tt only; the ss and ff rows are the 3/0.33 um pair's, recorded with commit c492fa1, and were not run again.

| Corner | Pair | Delay rise / fall | Duty cycle | Power | Duty, high vctrl |
|---|---|---|---|---|---|
| tt | 4/0.4 um | 127 / 166 ps | 52.3% | 0.53 mW | 57.4% |
| tt | 3/0.33 um | 141 / 162 ps | 51.2% | 0.47 mW | 53.8% |
| ss | 3/0.33 um | 203 / 226 ps | 51.4% | 0.31 mW | 52.9% |
| ff | 3/0.33 um | 104 / 120 ps | 51.0% | 0.76 mW | 54.2% |

With the 4/0.4 um pair the duty at the high end of the control range (vctrl 0.75 V at tt, the slowest part of the usable range) reads 57.4%, outside the 45 to 55% that the buffer is budgeted for; at the low vctrl where the loop locks for 600 MHz it reads 52.3%. The same run at tt puts the static current at 8 nA with byp high and 110 nA with byp low in bypass, and under 7 nA in power-down with the output within 13 mV of ground. In the loop run each serializer load is its equivalent of 31.2 fF of cap_cpara (four CLK pins at the kit's Liberty capacitance plus 20 fF).

The two buffer inputs on a phase load the extracted ring as 34.4 fF of cap_cpara would (ring and bias at ss, band 7, vctrl 0.52 V: 840.6 MHz with the buffers, 866.1 MHz with 25 fF and 852.5 MHz with 30 fF), and the ring benches carry 36 fF a phase in their place. With the 3/0.33 um pair the load was 22.2 fF on the schematic ring.

## Power-down

The power-down deck of the blocks bench, in the whole `.ci/run` of commit 1d30882 on the schematic, runs the analog core with pd high, bypass low and ref_clk at 50 MHz through 50 ohm, and averages vdda plus vddd over two whole reference cycles after one: 10.1, 9.5 and 11.0 uA at tt, ss and ff (row power_down_current, at most 50 uA), almost all of it the reference path toggling. Run alone at each corner outside signoff, the same deck read 11.27, 10.70 and 12.02 uA, in 19 to 31 s of CPU.
