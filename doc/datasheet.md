# sylvan-tick datasheet

The loop constants, loop bench and noise sections are from the whole `.ci/run` of commit 5c5b8ab, and the oscillator and bias, pumps, logic, mismatch and power-down sections from that of commit ca379df, each on a clean clone on 8 cores. The blocks bench's ring decks took a coarser step in 5c5b8ab, which moved range_high by -28 MHz at tt and the other oscillator figures by less (`doc/attempts/ci_cpu.md`). Every analog bench in it simulates the extracted delay cell and replica bias (Magic, capacitance only, with the parallel fingers merged by `layout/netlist.py` and the transistors marked pre_layout=0) and takes the other cells it uses (charge_pump, loop_filter, pfd, tspc_divider, phase_buffer, ref_buffer) from their schematics. We call this the extracted view. In it `design/ring.spice` carries only the estimated wire loads of the routes between stages, since the wiring inside each stage is in its extraction. Model figures are computed by the phase-domain model (`model/`) from constants measured in the same run. In that run the main configuration (`signoff/sylvan_tick.toml`) stays open on the rows listed in `signoff/pending`, and CI exits 0. Corners: tt (1.2 V, 27 °C, typ passives), ss (1.14 V, 105 °C, wcs), ff (1.26 V, -40 °C, bcs).

The other sections keep their earlier runs on the schematic (xschem leaf cells and SPICE levels with the kit's junction areas and wire loads estimated from a floorplan of the stage, cap_cpara), and these were not run again:

- whole transistor loop: `make loop-full` on the design before jitter attempt 3, recorded with commits 41ecb86 (ss) and d23a4ea (ff)
- corner crossings: `make crossings` on the design of commit 3782ffd
- phase buffer: `benches/phase_buffer_tb.sp`, recorded with commit c492fa1

The drawn cells are the delay cell, 67.75 x 18.27 um (1237.8 um², four in the ring), and the replica bias, 183.51 x 184.78 um (33914 um²), from `make layout`. The replica bias grew from 29730 um² when the second pump's four lines (up, upb, dn, dnb) were routed alike, at 49.0, 49.0, 50.5 and 51.4 fF. In the same CI the drawn configuration (`signoff/sylvan_tick_drawn.toml`) passes drc, lvs, pex, spec and faults (SIGNOFF PASS). Its row, the top band at ss at vctrl 0.52 V on the drawn ring and bias alone with 36 fF a phase, reads 836.7 MHz against at least 800 MHz. The pin list, the start-up timing diagram, the mode table and the whole area come with the top level (`signoff/pending`: datasheet).

## Design notes

- Each delay cell has a base tail of 12 units and seven thermometer slices of 2, 4, 4, 6, 6, 8 and 8 units, switched by therm[6:0]; the replica, the vbp buffer, both pumps and the vbn kick carry the same slices, so every current follows the band.
- The second pump kicks vbp (through the vbp buffer's output resistance) and vbn (through the vbn filter resistor R1, 1.1 kohm, steered against a dummy so that the bias amplifier's node sees no kick). The vbn kick carries most of the damping. On the schematic (blocks bench, attempt 3 of `doc/attempts/bandwidth.md`) the ring with vctrl held moves only 0.1 to 1.8 GHz/V on vbp but 1.7 to 3.6 GHz/V on vbn.
- The bias amplifier has two stages and tracks vctrl within 10 mV to 0.89 V or more; a start-up injector runs until vbn is sensed high.
- The divider resets to state 100 and the reference path carries a delay matched to the divider's clock-to-output (R22, R23).
- The PFD drives each pump's switch pair from Q alone through matched true and complement paths, and the second pump has output drivers of its own, so that the pumps leave almost no charge on vctrl at zero phase error (R24, R25).
- In the loop runs each serializer input is its equivalent of 31.2 fF of cap_cpara (four CLK pins at the kit's Liberty capacitance and 20 fF of wire).

## Oscillator and bias

Runs: `signoff sim signoff/sylvan_tick.toml blocks --corner C` (blocks bench) at tt, ss and ff, as run inside the whole `.ci/run` of commit ca379df on a clean clone, on the extracted view (extracted delay cell and replica bias, other cells schematic). The ring sweeps carry 36 fF on each phase in place of the phase buffers' inputs, which load the ring as 34.4 fF.

| Figure | tt | ss | ff |
|---|---|---|---|
| Preset vctrl (V) | 0.571 | 0.525 | 0.647 |
| Band 0 at the preset (MHz) | 319 | 242 | 397 |
| Band 1 at the preset (MHz) | 360 | 273 | 449 |
| Band 2 at the preset (MHz) | 441 | 336 | 552 |
| Band 3 at the preset (MHz) | 523 | 399 | 655 |
| Band 4 at the preset (MHz) | 644 | 492 | 809 |
| Band 5 at the preset (MHz) | 764 | 584 | 960 |
| Band 6 at the preset (MHz) | 920 | 705 | 1156 |
| Band 7 at the preset (MHz) | 1072 | 822 | 1346 |
| Lowest frequency in the usable range (MHz) | 91 | 88 | 72 |
| Highest frequency in the usable range (MHz) | 1957 | 1351 | 2772 |
| Least overlap of adjacent bands (%) | 96.4 | 96.3 | 98.0 |
| Least reach of a band about its preset (%) | 67.7 | 63.9 | 69.0 |
| Band hold margin, 600 MHz across -40 to 105 °C (%) | 80.2 | 74.8 | 80.2 |
| K_VCO at the preset, band for 600 MHz (GHz/V) | 3.00 | 2.57 | 2.82 |
| Tail current I_D there (uA) | 917 | 811 | 775 |
| Bias start-up, worst of -40 and 105 °C (us) | 0.144 | 0.166 | 0.119 |
| vbp pole, least of eight bands (MHz) | 137 | 106 | 168 |
| vbp less vctrl, band 0 (mV) | 0.7 | 1.3 | -0.2 |
| vbp less vctrl, band 7 (mV) | 1.4 | 1.9 | 0.5 |

The usable control range is where the main pump's UP and DN currents stay within 10% of x·I_D at N = 8 and 12, vbp follows vctrl within 10 mV, and the ring still oscillates (each end bisected to 20 mV). The tuning curves in `doc/tuning.png` (`make tuning`) are from the schematic and were not drawn again on the extracted cells.

## Loop constants and model

From the blocks bench in the whole `.ci/run` of commit 5c5b8ab (the other tables of this sheet are from earlier runs, as each says). The constants are measured on the extracted ring and bias and the rest of the core's schematics, and f_n, zeta, bandwidth, peaking and lock time are model figures computed from them. Each N runs on the band that the search keeps (nearest preset) at its locked vctrl. The gains are each kick path's charge against the phase error at small errors, over its current (or current times its node's resistance), from the charge deck with ref and fb offset by ±10 and ±25 ps; the model takes them.

| Figure | tt | ss | ff |
|---|---|---|---|
| N = 8: band | 1 | 3 | 0 |
| N = 8: K_VCO / K_vbp / K_vbn (GHz/V) | 1.97 / -0.37 / 2.43 | 1.96 / 0.13 / 1.90 | 2.24 / -0.63 / 3.15 |
| N = 8: main pump / vbp kick / vbn kick (uA) | 3.50 / 129 / 28.0 | 3.26 / 120 / 21.4 | 3.40 / 125 / 32.1 |
| N = 8: vbp and vbn poles (MHz) | 163 / 65 | 161 / 55 | 169 / 73 |
| N = 8: gains, main pump / vbp / vbn | 1.72 / 2.75 / 2.63 | 1.40 / 2.70 / 2.96 | 2.41 / 2.77 / 1.98 |
| N = 8: f_n (MHz), zeta | 0.97, 1.62 | 0.84, 1.99 | 1.21, 1.10 |
| N = 8: bandwidth (MHz), peaking (dB) | 4.53, 0.61 | 4.81, 0.43 | 4.01, 1.16 |
| N = 10: band | 3 | 4 | 2 |
| N = 10: K_VCO / K_vbp / K_vbn (GHz/V) | 2.64 / 0.04 / 2.80 | 2.38 / 0.42 / 2.07 | 2.87 / -0.26 / 3.57 |
| N = 10: main pump / vbp kick / vbn kick (uA) | 3.32 / 153 / 32.1 | 3.28 / 152 / 26.4 | 3.30 / 151 / 38.2 |
| N = 10: vbp and vbn poles (MHz) | 202 / 59 | 194 / 51 | 209 / 68 |
| N = 10: gains, main pump / vbp / vbn | 1.74 / 2.73 / 2.60 | 1.36 / 2.56 / 2.87 | 2.51 / 2.59 / 1.89 |
| N = 10: f_n (MHz), zeta | 0.98, 2.20 | 0.82, 2.42 | 1.23, 1.54 |
| N = 10: bandwidth (MHz), peaking (dB) | 6.99, 0.37 | 6.02, 0.31 | 5.99, 0.68 |
| N = 12: band | 4 | 5 | 2 |
| N = 12: K_VCO / K_vbp / K_vbn (GHz/V) | 3.18 / 0.39 / 3.06 | 2.81 / 0.75 / 2.18 | 3.03 / -0.32 / 3.79 |
| N = 12: main pump / vbp kick / vbn kick (uA) | 3.30 / 183 / 37.4 | 3.30 / 184 / 31.2 | 3.52 / 194 / 48.0 |
| N = 12: vbp and vbn poles (MHz) | 237 / 56 | 226 / 48 | 235 / 67 |
| N = 12: gains, main pump / vbp / vbn | 1.72 / 2.56 / 2.46 | 1.37 / 2.42 / 2.66 | 2.40 / 2.23 / 1.84 |
| N = 12: f_n (MHz), zeta | 0.97, 2.48 | 0.82, 2.54 | 1.16, 1.76 |
| N = 12: bandwidth (MHz), peaking (dB) | 8.49, 0.30 | 6.50, 0.28 | 6.63, 0.54 |
| Lock time from reset release, worst N (us), RTL against the model | 6.20 | 5.83 | 6.36 |

bandwidth_n8 and bandwidth_n12 miss at every corner, over their 3.125 MHz, and stand in `signoff/pending`; both peaking rows and the lock time hold. With every gain taken as 1 the same constants read 1.71 to 2.18 MHz and up to 1.78 dB at N = 8 and 2.16 to 3.03 MHz at N = 12 (whole CI of ca379df). The loop bench's model, with the same measurement at its own settled point, meets the transistor loop's step response within 3.2 to 5.3% at the three corners in the same CI run. The second pump's gains come from its lines, which do not settle inside the reset pulse, and the repair is in the PFD and the damping kick (`doc/attempts/bandwidth.md`). N = 10 has no row.

## Pumps, PFD, divider and reference path

Same runs and view. The PFD rows and the static offset come from the PFD bench and the offset deck (`benches/pll/pfd.py`, `benches/pll/offset.py`), which are part of the blocks bench, so they are from these runs too. The static offset is the charge that the PFD, the main pump and the replica bias leave on a held vctrl each cycle with ref and fb edges aligned, over the UP current, at each ratio's locked point. A positive offset means that fb settles behind the reference.

| Figure | tt | ss | ff |
|---|---|---|---|
| UP/DN mismatch at the locked point, worst N (%) | 0.34 | 0.23 | 0.53 |
| UP/DN mismatch over the usable range, worst N (%) | 1.20 | 0.99 | 1.05 |
| Main pump ratio to I_D, spread over the bands (%) | 1.7 | 2.2 | 1.5 |
| 1/x = I_D / I_pump at N = 8, 10, 12 | 158, 198, 237 | 160, 200, 240 | 154, 193, 231 |
| Main pump supply power (uW) | 270 | 254 | 331 |
| PFD reset pulse (ps) | 375 | 523 | 269 |
| PFD UP/DN path mismatch (ps) | -3.3 | 2.7 | -2.5 |
| Lock sampler threshold, early (ns) | 0.45 | 0.63 | 0.31 |
| Lock sampler threshold, late (ns) | 0.45 | 0.61 | 0.31 |
| UP and DN peak with pfd_en low (mV) | 0.0011 | 0.0014 | 0.0013 |
| Static offset, N = 8, 10, 12 (ps) | -0.9, -1.4, -1.0 | +5.2, +2.5, +2.0 | +1.4, -3.0, -2.1 |
| Divider miscounts from seeded power-up states at 1.25 times range_high | 0 | 0 | 0 |

## Loop bench (two-run form)

Runs: `signoff sim signoff/sylvan_tick.toml loop --corner C`, as run inside the whole `.ci/run` of commit 5c5b8ab on a clean clone, on the extracted view (extracted delay cell and replica bias, other cells schematic), at N = 12 on the band that the bench's own sweep picks. The bench runs one ngspice process at a time: the fit, the settling run, the model's block deck and charge run at the settled vctrl, then the start run and the transistor runs. The settling run has the ring and divider replaced by a stand-in fitted by the bench's own sweep and every other block on transistors; it gives settle_us, the offset in phase_error_ps, the spur and the first model comparison. Three ten-cycle transistor runs start from the fit's lock point with the core's controls at their LOCKED values (whole loop on transistors: plain, with a 500 ps reference step after the fifth edge, and with a 24 mV sine at 10 MHz on vdda and vddd); they give the path skew added to phase_error_ps, power_mw, count_errors, correction_sign, ripple_jitter_pp_ps and the second model comparison.

Figures from the whole `.ci/run` of commit 5c5b8ab on a clean clone (extracted view, model comparisons against the phase-domain model with the constants that the bench measures in the same run):

| Figure | tt | ss | ff |
|---|---|---|---|
| Band for 600 MHz | 4 | 5 | 2 |
| Fit's lock point, vctrl (V) | 0.580 | 0.519 | 0.621 |
| Transistor ring at that point (MHz) | 601.9 | 603.0 | 600.4 |
| Settling time from CLOSE (us) | 2.52 | 2.08 | 2.52 |
| Settled offset at the PFD inputs (ps) | -30.9 | -0.4 | -12.3 |
| Path skew, ref_clk pin to ph0 against the PFD inputs (ps) | -6.8 | -15.3 | 1.9 |
| Static phase error at the pins (ps) | 37.7 | 15.7 | 10.5 |
| Power at 600 MHz, buffers loaded, vdda + vddd (mW) | 6.366 + 5.238 = 11.604 | 5.811 + 3.235 = 9.047 | 7.459 + 8.529 = 15.988 |
| Gains at small errors, main pump / vbp / vbn | 1.69 / 2.46 / 2.46 | 1.37 / 2.37 / 2.67 | 2.33 / 2.13 / 1.86 |
| Model error, settling run / transistor runs (%) | 3.2 / 3.7 | 5.3 / 5.1 | 5.3 / 4.7 |
| Count errors | 0 | 0 | 0 |
| Correction sign | 1 | 1 | 1 |
| Reference spur (dBc, stretch row -40) | -38.5 | -42.9 | -44.5 |
| Supply-ripple jitter, ph0 peak to peak (ps, stretch row 20) | 448 | 713 | 264 |
| CPU in that CI: fit / settling run / model's blocks and charge run / start and transistor runs (min) | 1.3 / 10.4 / 0.6 / 13.6 | 1.2 / 10.5 / 0.6 / 11.3 | 1.4 / 10.8 / 0.7 / 17.0 |

The power row is specified at tt only (14 mW); ss and ff are shown for reference. The model takes each kick path's gain from the blocks bench's charge deck run at the settled vctrl (`benches/pll/offset.py`, `benches/pll/gain.py`), in place of the PFD deck's pulse excess, which left it 5.9 to 13.8% off (`doc/attempts/model_agreement.md`). model_agreement (at most 20%, worst of the two comparisons) is met at every corner. The reference spur's stretch row misses at tt (-38.5 dBc against -40 dBc), and the supply-ripple stretch row misses at every corner. The PFD drives the pumps' switches through matched true and complement paths, so no delay in the reference path is tuned to cancel their charge.

Power by block and supply at tt, from the plain transistor run over its last five reference cycles:

| Block | vdda (mW) | vddd (mW) | Total (mW) |
|---|---|---|---|
| Phase buffers | 0.000 | 5.116 | 5.116 |
| Ring | 4.149 | 0.000 | 4.149 |
| Replica bias and second pump | 1.941 | 0.000 | 1.941 |
| Main pump | 0.286 | 0.000 | 0.286 |
| PFD and lock sampler | 0.000 | 0.063 | 0.063 |
| Divider | 0.000 | 0.037 | 0.037 |
| Divider clock dummies | 0.000 | 0.012 | 0.012 |
| Reference buffer | 0.000 | 0.008 | 0.008 |
| Loop filter | 0.000 | 0.000 | 0.000 |
| Band inverters | 0.000 | 0.000 | 0.000 |
| Core | 6.377 | 5.236 | 11.613 |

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

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner ss`, as run inside the whole `.ci/run` of commit 5c5b8ab on a clean clone, on the extracted view (extracted delay cell and replica bias, other cells schematic). An estimate from simulated sensitivities (the ring's impulse sensitivity function from charge kicks in one transient) and device noise (.noise at the cycle's bias points), each source shaped by the loop of the same run at N = 12 with the pumps' measured gains; 10 kHz to 25 MHz at 600 MHz.

| Source | Jitter (ps rms) |
|---|---|
| Replica bias (vbn, vbp) | 6.36 |
| Main pump | 4.92 |
| Ring | 2.19 |
| Second pump | 0.31 |
| PFD and divider | 0.26 |
| Buffers | 0.10 |
| Total (row: at most 12 ps, met) | 8.34 |

The total meets its row. It fell from 11.75 ps (CI of ca379df) because the model's loop with the measured gains is wider (6.50 MHz at N = 12 at ss against 2.16 MHz), which suppresses more of the replica bias's and the ring's noise and passes more of the main pump's. Once the damping kick is redesigned into the bandwidth row the estimate will move back toward the earlier figure. The ring's own noise in the same run is -101.2 dBc/Hz at 1 MHz, with an ISF of 0.491 rms and -0.053 dc. `doc/attempts/jitter.md` records the attempts. The plot `doc/phase_noise.png` is from the schematic (blocks bench of CI at ss on commit e22a7f1) and was not drawn again.

## Logic

Run: `signoff sim signoff/sylvan_tick.toml logic`, as run inside the whole `.ci/run` of commit ca379df on a clean clone (RTL in Icarus 13 under cocotb, the phase-domain model of the core in place of the analog blocks, typical constants from `tests/cases/logic/typical.json`, no process corner): 34 cases, 0 failures, 3 cases in which calibration must fail, 0 unknown output bits after reset. Lock time from reset release with the typical constants: 5.39, 5.20 and 5.46 us at N = 8, 10 and 12.

The blocks bench of the same run drives the same RTL against the model with the constants that it measures on the extracted view at each corner:

| Lock time from reset release (us) | tt | ss | ff |
|---|---|---|---|
| N = 8 | 5.93 | 4.88 | 4.88 |
| N = 10 | 5.89 | 5.63 | 6.25 |
| N = 12 | 6.24 | 5.88 | 6.40 |

## Logic through the OpenROAD flow

Run: `signoff sim signoff/sylvan_tick.toml flow` (`benches/flow_bench.py`), as run inside the whole `.ci/run` of commit 6f1dba4 on a clean clone. `flow/run.sh` takes `rtl/sylvan_tick_logic.sv` through the stock OpenROAD-flow-scripts on the ihp-sg13g2 platform (Yosys with its slang front end, then floorplan, placement, clock tree, routing and OpenRCX extraction), with the settings in `flow/config.mk`, and stops before the flow's make lvs, which fails as installed. `flow/sta.tcl` then times the routed block at each Liberty corner in a session of its own, with the flow's final constraints and its extracted wiring. The view is the routed layout with OpenRCX's single set of rules for the platform, so the parasitics are the same at both corners.

| Figure | Value |
|---|---|
| Cells, fill left out | 952 (92 flip-flops, 52 clock buffers and inverters, 99 buffers from timing repair) |
| Cell area | 13,599 um² |
| Core | 144.96 x 143.64 um (20,822 um², 65% filled by cells) |
| Die, with the power ring | 180.5 x 180.5 um (32,580 um²) |
| Routing DRC violations and antenna-violating nets (flow_violations) | 0 |
| Derate measured on the worst paths (flow_derate) | 5.0% late and early |
| Setup and hold slack, slow corner (1.08 V, 125 °C) | 1.059 ns, 0.394 ns |
| Setup and hold slack, fast corner (1.32 V, -40 °C) | 2.107 ns, 0.135 ns |
| Slew, capacitance and fanout violations, both corners (own row flow_electrical) | 0 |
| check_setup lines: unconstrained endpoints, unclocked registers, ports without delays (own row flow_constraints) | 0 |

The constraints (`flow/constraint.sdc`) put the reference at 50 MHz and the divided clock at 2.886 ns, which is N = 8 on the top band's highest frequency at ff, 2772 MHz (blocks bench range_high, CI of commit ca379df). The Gray count into the reference domain and div_rst into the divided-clock counter's resets are each held to one divided-clock period without clock latency, and hold is not checked across the two clocks. Register inputs and phase_ok arrive 4 ns after the reference edge and the outputs are given 4 ns, rst_n is a false path into its synchroniser, and the derate is 0.95 early and 1.05 late on every cell and net. The worst setup path at the slow corner is the divided-clock counter's carry (fb_binary[0] to fb_binary[7]). The derate figure is measured, not read from the constraints: each corner's worst setup and hold paths are timed again with the derate removed, and the figure is the smaller change in their data delay. The flow took about 4 CPU-minutes and 3 minutes of wall time on two threads (`FLOW_CORES`, default 2), and the timing at both corners a few seconds more.

## Mismatch and phase spacing

Runs: `signoff sim signoff/sylvan_tick.toml phases --corner C`, 12 fixed-seed samples a corner, as run inside the whole `.ci/run` of commit ca379df on a clean clone. Each sample is the extracted ring and bias with the phase buffers from their schematic, each buffer loaded by its serializer input, at 600 MHz on the band that the loop picks in that sample (4 in every sample at tt, 5 in every sample at ss, 2 in eight samples and 3 in four at ff). Each stage's and buffer's delay is taken less the mean of its sample, and a sigma is the standard deviation of that figure over the 12 samples.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst adjacent spacing error (ps) | 11.20 | 12.73 | 14.31 | 15, met at every corner |
| Stage sigma (ps) | 2.15 | 2.07 | 2.18 | 1.5 at tt, missed (`doc/attempts/phase_spacing.md`) |
| Buffer sigma (ps) | 3.19 | 3.29 | 3.37 | 2 at tt, missed (`doc/attempts/mismatch_sigma.md`) |

The sigma rows are held at tt only, where signoff reports them. The ss and ff sigmas are computed in the same way from the same runs' stage_delay_ps and buffer_delay_ps and are shown for reference. Both sigma rows stand in `signoff/pending`. Over 48 more seeds at tt (13 to 60, run outside signoff on commit ef15055), stage_sigma reads 1.71 ps, buffer_sigma 2.89 ps over seeds 1 to 60, and the worst spacing exceeds 15 ps in 3 of the 48 samples (18.4, 15.7 and 15.5 ps), `doc/attempts/phase_spacing.md`.

## Corner crossings

See `doc/crossings.md` (`make crossings` on the schematic of commit 3782ffd): every figure met at slow and cold, fast and hot at low supply, and with passives against transistors.

## Phase buffer

The buffer is a 4/0.4 um nmos pair on a 5/0.36 um and 9/0.36 um pmos mirror, with a footer for each side bridged while enabled, and an 11/5.5 um output stage at 0.18 um. Its footers follow NOR(pd, sel), its output is held low while pd is high, and the bypass select is gated by pd. The control logic raises the core's pd in bypass, so with the shipped logic bypass gives no clock at the phases (R34). The pair grew from 3/0.33 um in `doc/attempts/mismatch_sigma.md`, attempt 4.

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

The power-down deck of the blocks bench, as run inside the whole `.ci/run` of commit ca379df on a clean clone, on the extracted view (extracted delay cell and replica bias, other cells schematic), runs the analog core with pd high, bypass low and ref_clk at 50 MHz through 50 ohm, and averages each supply's current over two whole reference cycles after one.

| Figure | tt | ss | ff |
|---|---|---|---|
| vdda (uA) | 0.05 | 0.32 | 0.01 |
| vddd (uA) | 10.01 | 9.20 | 11.03 |
| Total (uA, row power_down_current: at most 50) | 10.07 | 9.52 | 11.04 |

Almost all of the current is on vddd, where the reference path toggles. The deck takes 8.0 to 8.4 s of CPU a corner.
