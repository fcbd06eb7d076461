# bandwidth and peaking

The rows `bandwidth_n8`, `bandwidth_n12` (1.875 to 3.125 MHz) and `peaking_n8`, `peaking_n12` (at most
1.5 dB) are read from the reference-rate sampled model (`model/loop.py`), whose constants the blocks
bench measures at each corner on the band that the search keeps at each N and at its locked vctrl.

## Attempt 1: refit of x and y with the vbp kick alone

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (schematic), before the vbn kick. The
second pump's kick on vbp reached about 36 mV (I2 r_vbp), and the ring moves on vbp with vctrl held
by only 0.04 to 0.8 GHz/V at tt, least on the low bands, because the bias amplifier pulls the swing
back. zeta came out at 0.34 to 0.39, the bandwidth at 1.54 MHz and the peaking at 4.6 dB. Raising y
by 3.3 times would have pushed the held kick past about 40 mV, where the ring turns back on vbp.

## Attempt 2: a second kick into vbn, base legs of 6 units

The same UP and DN now also steer a current into or out of vbn through the vbn filter resistor R1
(1.14 kohm), against a dummy node (R3, C3), so the amplifier's own node vbni carries the same current
in every state and sees no kick (`design/replica_bias.sch`). The kick's legs carry the band slices,
so it follows the band. The ring moves 2.1 to 2.6 GHz/V on vbn at tt. The model takes both kicks,
each with its gain, drop and pole (vbp about 200 MHz, vbn about 57 MHz).

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (schematic):

| N | band | K_VCO (GHz/V) | K_vbp (GHz/V) | K_vbn (GHz/V) | f_n (MHz) | zeta | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|---|---|---|
| 8 | 2 | 2.02 | 0.11 | 2.09 | 0.81 | 0.91 | 2.14 | 1.51, missed |
| 10 | 4 | 2.76 | 0.57 | 2.41 | 0.82 | 1.14 | 2.57 | 1.06 |
| 12 | 4 | 2.90 | 0.49 | 2.64 | 0.79 | 1.28 | 2.73 | 0.89 |

N = 8 runs on a low band, where the vbp kick adds almost nothing, so its zeta is the lowest.

## Attempt 3: base legs of 7 units

The kick's base legs (MN1 and the UP mirror's feed MN2) went from 6 to 7 units, which lifts the
kick by 11% on band 2 and 7% on band 4. Evaluated first on the model with the constants of attempt 2
scaled by the units: N = 8 zeta 1.00, 2.30 MHz, 1.30 dB; N = 12 zeta 1.36, 2.89 MHz, 0.81 dB. The
measured figures at each corner are in the README's table of results, from the runs named there.
