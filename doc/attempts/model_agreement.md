# model_agreement

The row compares the phase-domain model (`model/loop.py`) with the loop bench's response to a 0.5 ns reference
step, cycle by cycle, and takes the largest difference as a share of the step. The loop bench makes two
comparisons and the row takes the larger: the settling run (ring and divider behavioural, fitted by the bench's
own sweep, every other block on transistors) and the ten-cycle transistor runs (step run less plain run). The
model's constants come from the loop bench's own block deck at the settled vctrl, and the comparison must hold
within 20% at every corner.

On the schematic (CI of commit 5f14e14) the row read 4.1, 3.1 and 4.4% at tt, ss and ff. On the extracted delay
cell and replica bias (CI of commit 4783bdc) it read:

| Corner | Settling run | Transistor runs |
|---|---|---|
| tt | 14.1% | 16.9% |
| ss | 18.4% | 21.5%, missed |
| ff | 9.4% | 11.6% |

## Attempt 1: the PFD's pulse excess in the model

### Where the model and the loop part

We rebuilt the model's step response from the constants of that CI run (`loop.json` and the echoed operating
points of `blocks.log` in each loop folder) and got the same figures within 0.01 point. The simulated loop corrects
faster from the first cycle on and overshoots less. Phase error at ss after the step (ps):

| Cycle after the step | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Model | -500 | -395 | -308 | -237 | -178 | -130 |
| Settling run | -500 | -362 | -248 | -156 | -86 | -40 |
| Transistor runs | -502 | -339 | -218 | -129 | -74 | -42 |

Scaling one constant at a time, with the rest as measured, the best fits were:

| Constant scaled | tt | ss | ff |
|---|---|---|---|
| vbn kick (I2n r_vbn K_vbn) | 1.41 times, 4.0% | 1.80 times, 4.6% | 1.23 times, 4.6% |
| vbp kick (I2 r_vbp K_vbp) | 4 times (the end of the scan), 5.0% | 2.73 times, 4.4% | 0.25 times (the end of the scan), 9.5% |
| K_VCO, I_pump or 1/C1 | 2.55 times, 12.8% | 2.73 times, 16.2% | 1.52 times, 8.9% |
| vbn or vbp pole | under 0.1 point | under 0.1 point | 0.26 times the vbn pole, 10.9% |

The proportional path is short by 20 to 80%, and the integral path and the poles do not account for the
difference.

### The kick constants are right

An isolated deck at ss (replica bias, main pump, loop filter and the fitted ring's gate load, vctrl held at the
lock, ideal up2 and dn2 pulses with the lock's 523 ps overlap and one pulse lengthened by 100 or 500 ps) gave the
time integral of vbn within 1% of I2n r_vbn e (DN: -21.2 against -21.1 ps V, UP: 18.1 against 18.3 ps V) and
that of vbp within 8% of I2 r_vbp e (23.4 against 25.3 ps V and -22.0 against -21.0 ps V). The bench's DC
measurement of the kicks holds. The vbn pole (40.7 MHz in the loop bench against 48.5 MHz in the blocks bench)
moves the figure by less than 0.1 point.

### The PFD's net pulse exceeds the phase error

We ran the settling deck of that CI run again at ss and tt with the PFD's outputs saved. In lock, UP, DN, up2 and
dn2 rise together and both flip-flops are reset about 520 ps after the reference edge. When the divided clock
leads, the reset follows the later edge sooner: the UP pulse falls from 522 to 488 ps and up2 from 581 to 534 ps.
The leading pulse therefore outlasts the lagging one by more than the phase error. The excess of dn2 over up2,
against lock, in the cycles after the step at ss:

| Phase error (ps) | -500 | -362 | -247 | -156 | -85 | -40 | -12 |
|---|---|---|---|---|---|---|---|
| dn2 less up2, beyond the error (ps) | 84 | 83 | 77 | 65 | 45 | 22 | 8 |

This follows e + 84 ps (1 - exp(-|e| / 110 ps)). The main pump's pair shows the same shape with about 35 ps. The
vbp integrals of those cycles, predicted from the measured up2 and dn2 widths and the DC kick currents, match the
simulation within 0.4 to 16%, where the model's e alone fell 13 to 43% short. At small errors the second pump's
pulse grows 1.7 times as fast as the error, which the model took as 1.

### Change

- `model/loop.py`: `LoopParameters` takes the PFD's excess and spread for each pump (`pfd_excess`, `pfd_spread`
  for the main pump, `pfd_excess2`, `pfd_spread2` for the second). `SampledLoop` keeps the leading pump on for
  excess (1 - exp(-gap / spread)) after the reset, and the sampled linear model scales each pump's charge by its
  gain at small errors, 1 + excess / spread. All four default to zero, so the blocks bench, which does not set
  them, gives the same bandwidth, peaking, lock time and jitter as before.
- `benches/pll/loop.py`: a PFD deck (`pfd_pulses`) measures both pairs at the fit's lock vctrl. The transistor PFD
  drives the main pump and the replica bias with the fitted ring's gate load, and the reference and the divided
  clock each pass through a copy of the reference buffer. It runs 13 cycles of 10 ns: three aligned, then offsets
  of 25, 50, 100, 200 and 500 ps either way. The widths of up, dn, up2 and dn2 at mid-swing give each pair's net
  pulse, and the excess and spread come from a least-squares fit against the aligned cycles. The deck follows the
  transistor runs, so no more than four runs go at once, and takes about 1 CPU-minute, which the figure
  transistor_cpu_min now includes.
- Tests: known answers and garbled input for the pulse widths and the excess fit (`tests/test_loop.py`), and for
  the model a first correction by hand with a saturated excess, no change at zero excess, the sampled linear model
  against the cycle model at small errors, and garbled parameters (`tests/test_model.py`).

The excess and spread come from the PFD deck alone, never from the step response. With the PFD deck's figures and the
rest of the constants of the CI of commit 4783bdc, the model's error falls to 6.9 and 11.3% at tt, 9.5 and 13.8%
at ss and 3.7 and 5.9% at ff (settling run and transistor runs).

### Runs

We ran `signoff sim signoff/sylvan_tick.toml loop --corner C` on commit 7ef5644 at ss, then tt, then ff, one
after the other, on the extracted delay cell and replica bias with the other cells as schematics. The model's
figures are the model against those runs. The circuit is that of commit 4783bdc, and every figure of the loop
other than the model's matches its CI run.

| Corner | PFD excess, main pump | PFD excess, second pump | Settling run | Transistor runs | model_error_pct |
|---|---|---|---|---|---|
| tt | 27.6 ps over 97 ps | 55.5 ps over 79 ps | 6.9% (14.1%) | 11.3% (16.9%) | 11.3% |
| ss | 37.7 ps over 144 ps | 80.2 ps over 111 ps | 9.5% (18.4%) | 13.8% (21.5%) | 13.8% |
| ff | 19.8 ps over 69 ps | 39.1 ps over 57 ps | 3.7% (9.4%) | 5.9% (11.6%) | 5.9% |

The figures of the CI of commit 4783bdc are in brackets. The other loop figures of the same runs:

| Corner | settle_us | phase_error_ps | power_mw | reference_spur_dbc | ripple_jitter_pp_ps | count_errors | correction_sign |
|---|---|---|---|---|---|---|---|
| tt | 2.52 | 38.0 | 11.61 | -38.5 | 449 | 0 | 1 |
| ss | 2.08 | 15.7 | (9.05) | -42.8 | 713 | 0 | 1 |
| ff | 2.52 | 13.6 | (15.99) | -44.5 | 256 | 0 | 1 |

CPU-minutes of each run, from its own log (the PFD deck is counted with the transistor runs):

| Corner | Fit | Settling run and model blocks | Transistor runs and PFD deck | PFD deck alone | Whole bench |
|---|---|---|---|---|---|
| tt | 3.0 | 9.4 | 16.7 | 1.09 | 29.1 |
| ss | 2.8 | 8.8 | 14.2 | 1.01 | 25.8 |
| ff | 2.8 | 9.1 | 16.9 | 0.99 | 28.8 |

The settling and transistor runs took from 4% less to 18% more CPU than the same decks in the CI run (tt: the
settling run 9.19 against 8.17 minutes, each transistor run about 4.9 against 4.2), on a machine that another job
shared.

model_agreement now reads 11.3, 13.8 and 5.9% at tt, ss and ff, within 20% at every corner, and the change is
kept.

### Left over

At ss the model still corrects more slowly than both runs in the first four cycles (transistor runs -339, -218,
-129 ps against the model's -379, -279, -198 ps). Two parts are known:

- The second pump's DN kick lies 2 to 9% above the mean of its UP and DN kicks, which the model takes (ss: 33.1
  and 28.7 uA into vbn, 203 and 169 uA into vbp), while the step is corrected by DN pulses alone. With the DN
  currents the error would read 6.2 and 10.5% at ss (settling run and transistor runs). We left this out of the
  change, because a model with both pumps' mismatch belongs to the blocks bench as well.
- The two runs differ from each other by up to 30 ps (6% of the step) at ss and 34 ps at tt, both in cycle 2,
  the transistor ring correcting faster than its fitted stand-in, so one set of constants cannot meet both.

The vbn integrals of the settling run at ss also exceed the prediction from the measured up2 and dn2 widths by
about 4 ps V a cycle, which we did not trace. The schematic view read 3 to 4% without the excess in the model,
and the PFD deck was not run on the schematic replica bias, so we do not know how much of the excess comes from
the extracted wiring on up2, up2b, dn2 and dn2b. The blocks bench does not measure the excess, and its
bandwidth, peaking, lock time and jitter still take the PFD's gain as 1, where the gains at small errors are about
1.3 on the main pump and 1.7 on the second pump at every corner.
