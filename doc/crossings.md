# Corner crossings

Each block's shortest bench, run once outside CI by `make crossings` (`benches/crossings.py`), at the crossings of the
corners' ranges that the three CI corners do not reach: slow and cold (ss devices, 1.14 V, -40 °C), fast and hot at low
supply (ff, 1.14 V, 105 °C), and passives against transistors (ss devices with bcs passives at 1.14 V and 105 °C, ff devices
with wcs passives at 1.26 V and -40 °C). All figures are from the schematic, on the design of commit 3782ffd: the PFD
drives the pumps' switches through matched true and complement paths, and the reference path has no offset delay.
fast_hot_low was run again on its own after the PFD bench's coarse sweep had stopped there with "Timestep too small"
(`doc/failures.md`), with the fix of commit e761647.

The figures are taken with the second pump idle, except the static offset. That row runs the PFD with its lock
sampler, the main pump and the replica bias with its second pump at N = 12 on the band nearest 600 MHz, with vctrl held
at the preset in place of a locked point and ref and fb edges aligned, and divides the charge left on vctrl each cycle
by the main pump's UP current. A positive offset means that fb settles behind the reference.

The limits in the table are the rows and budgets that each figure stands for in the specification and architecture.md.
Every figure is met at every crossing, so no block needed a repair and no row was added.

## slow_cold (ss, 1.14 V, -40 C, wcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.474 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 6.9% | at most 15% | met |
| ring | nearest preset to 500 MHz | 2.4% | at most 15% | met |
| ring | nearest preset to 600 MHz | 4.1% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 1339 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.076 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 6 (mV) | +3.2 | within 10 | met |
| replica_bias | vbp pole, band 6 (MHz) | 325 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 6, N = 12 | -0.08% | within 5% | met |
| pfd and pumps | static offset, band 6, N = 12, at the preset (ps) | +13.9 | within 25 | met |
| pfd | reset pulse (ps) | 509 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.0 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.41 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 1339 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | -7.8 | within 20 | met |

## fast_hot_low (ff, 1.14 V, 105 C, bcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.611 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 3.0% | at most 15% | met |
| ring | nearest preset to 500 MHz | 7.0% | at most 15% | met |
| ring | nearest preset to 600 MHz | 3.4% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 1871 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.111 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 4 (mV) | -1.6 | within 10 | met |
| replica_bias | vbp pole, band 4 (MHz) | 212 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 4, N = 12 | +0.29% | within 5% | met |
| pfd and pumps | static offset, band 4, N = 12, at the preset (ps) | -12.4 | within 25 | met |
| pfd | reset pulse (ps) | 337 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.0 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.51 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 1871 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | +3.7 | within 20 | met |

## ss_bcs (ss, 1.14 V, 105 C, bcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.515 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 8.8% | at most 15% | met |
| ring | nearest preset to 500 MHz | 8.8% | at most 15% | met |
| ring | nearest preset to 600 MHz | 9.3% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 1330 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.101 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 5 (mV) | +1.6 | within 10 | met |
| replica_bias | vbp pole, band 5 (MHz) | 227 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 5, N = 12 | +0.23% | within 5% | met |
| pfd and pumps | static offset, band 5, N = 12, at the preset (ps) | +3.2 | within 25 | met |
| pfd | reset pulse (ps) | 517 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.0 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.61 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 1330 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | -7.2 | within 20 | met |

## ff_wcs (ff, 1.26 V, -40 C, wcs passives)

| Block | Figure | Value | Limit | Verdict |
|---|---|---|---|---|
| loop_filter | preset vctrl (V) | 0.660 | inside the usable range | met |
| ring | nearest preset to 400 MHz | 4.7% | at most 15% | met |
| ring | nearest preset to 500 MHz | 0.3% | at most 15% | met |
| ring | nearest preset to 600 MHz | 4.4% | at most 15% | met |
| ring | band 7 at 0.35 V (MHz) | 2694 | at least 600 | met |
| replica_bias | start-up, bands 0 and 7 (us) | 0.062 | at most 0.5 | met |
| replica_bias | vbp - vctrl, band 4 (mV) | -0.1 | within 10 | met |
| replica_bias | vbp pole, band 4 (MHz) | 285 | at least 40 | met |
| charge_pump | UP/DN mismatch, band 4, N = 12 | +0.36% | within 5% | met |
| pfd and pumps | static offset, band 4, N = 12, at the preset (ps) | +2.3 | within 25 | met |
| pfd | reset pulse (ps) | 272 | 250 to 600 | met |
| pfd | UP and DN with pfd_en low (mV) | 0.0 | at most 60 | met |
| pfd | lock sampler threshold (ns) | 0.29 | above the 0.1 ns locked error | met |
| tspc_divider | miscounts at 1.25 x 2694 MHz | 0 | 0 | met |
| ref_buffer | path skew (ps) | +6.3 | within 20 | met |
