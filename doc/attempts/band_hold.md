# band_hold

The own row `band_hold` holds the design-review case A1: the band that the search would pick at one
temperature extreme must still reach 600 MHz at the other, at the corner's process and supply.

## Attempt 1

Run: `band_hold` of `benches/pll_bench.py` at the tt process and 1.2 V, schematic, ring without the
phase buffers (25 fF of cap_cpara on each phase in their place).

| Picked at | Band | Span at the other extreme | Margin to 600 MHz |
|---|---|---|---|
| -40 °C | 6 | 697 to 1131 MHz at 105 °C | -16.1% |
| 105 °C | 5 | 261 to 1503 MHz at -40 °C | +56.5% |

The ring itself does not slow down when hot, because the replica bias holds its swing. The preset
rises from 0.615 V at -40 °C to 0.670 V at 105 °C, and at 105 °C vbp leaves vctrl by more than 10 mV
above about 0.65 V, because the bias amplifier runs out of gain there. The usable control range is
therefore cut at 0.65 V, and band 6 cannot come down to 600 MHz within it.

The fix lies in the replica bias: the amplifier must track vctrl within 10 mV up to at least 0.75 V
at 105 °C, or the preset must follow the ring's own overdrive more closely over temperature. It is not
made yet, so the row stands in `signoff/pending`.
