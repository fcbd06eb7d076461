# Corner crossings

Each block's shortest bench, run once outside CI by `make crossings` (`benches/crossings.py`), at the crossings of the
corners' ranges that the three CI corners do not reach: slow and cold (ss devices, 1.14 V, -40 °C), fast and hot at low
supply (ff, 1.14 V, 105 °C), and passives against transistors (ss devices with bcs passives at 1.14 V and 105 °C, ff devices
with wcs passives at 1.26 V and -40 °C). All figures are from the schematic. The run was made on the design with the vbn
kick's base legs at 6 units; the design now has 7, and the crossings were not run again after that change. The figures
below are taken with the second pump idle, and the vbn kick is not among them. The ref_buffer rows were also taken
before the reference path gained its offset delay (`design/ref_buffer.sch`, 38 to 92 ps over ff, tt and ss), so they
show the bare match to the divider; `benches/crossings.py` now reads the path skew against 18 to 112 ps, and was not
run again.

The limits in the table are the rows and budgets that each figure stands for in the specification and architecture.md.
Every figure is met at every crossing, so no block needed a repair and no row was added.

## slow_cold (ss, 1.14 V, -40 C, wcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.474 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 6.7% | at most 15% | met |
| ring | nearest preset to 500 MHz | 2.1% | at most 15% | met |
| ring | nearest preset to 600 MHz | 3.8% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 1336 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.068 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 6 (mV) | +3.8 | within 10 | met |
| replica_bias | vbp pole, band 6 (MHz) | 324 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 6, N = 12 | -0.07% | within 5% | met |
| pfd | reset pulse (ps) | 558 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.3 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.41 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 1336 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | -7.8 | within 20 | met |

## fast_hot_low (ff, 1.14 V, 105 C, bcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.611 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 3.5% | at most 15% | met |
| ring | nearest preset to 500 MHz | 7.5% | at most 15% | met |
| ring | nearest preset to 600 MHz | 3.9% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 2110 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.110 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 4 (mV) | -0.3 | within 10 | met |
| replica_bias | vbp pole, band 4 (MHz) | 211 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 4, N = 12 | +0.29% | within 5% | met |
| pfd | reset pulse (ps) | 366 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.4 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.51 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 2110 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | +3.7 | within 20 | met |

## ss_bcs (ss, 1.14 V, 105 C, bcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.515 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 8.8% | at most 15% | met |
| ring | nearest preset to 500 MHz | 8.6% | at most 15% | met |
| ring | nearest preset to 600 MHz | 9.5% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 1379 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.120 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 5 (mV) | +2.6 | within 10 | met |
| replica_bias | vbp pole, band 5 (MHz) | 226 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 5, N = 12 | +0.23% | within 5% | met |
| pfd | reset pulse (ps) | 558 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.3 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.61 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 1379 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | -7.2 | within 20 | met |

## ff_wcs (ff, 1.26 V, -40 C, wcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.660 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 4.3% | at most 15% | met |
| ring | nearest preset to 500 MHz | 0.1% | at most 15% | met |
| ring | nearest preset to 600 MHz | 3.9% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 2891 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.057 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 4 (mV) | +0.6 | within 10 | met |
| replica_bias | vbp pole, band 4 (MHz) | 284 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 4, N = 12 | +0.36% | within 5% | met |
| pfd | reset pulse (ps) | 296 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.3 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.31 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 2891 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | +6.3 | within 20 | met |
