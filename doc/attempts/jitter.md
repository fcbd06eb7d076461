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
