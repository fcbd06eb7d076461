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
