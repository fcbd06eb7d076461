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

## band_reach at ff, attempt 1

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner ff` (schematic). The row `band_reach`
gives 5.8% against 15%. The preset sits at 0.710 V at ff and -40 °C, and vbp leaves vctrl by more
than 10 mV above 0.720 V, so every band can move down by only about 6% from its preset. At the same
run band_hold gives -56%. The cause is the same as above: the preset lies at the top of the range
over which the bias amplifier tracks. Lowering the preset's overdrive and widening the amplifier's
input range are the fixes to try; until then both rows stand in `signoff/pending`.

## Attempt 2

The bias amplifier gained a second stage, so vbn no longer hangs on the input pair's common mode, and
vbp follows vctrl within 10 mV up to 0.89 V or more at every corner and temperature. The preset was
moved toward the middle of the bands' usable range (loop filter preset resistor 3 um).

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (schematic, the design with the vbn kick's
base legs at 6 units). band_hold reads +86.7% and band_reach +71.9% at tt, both met. The figures at ss
and ff are in the README's table of results, from the runs named there.
