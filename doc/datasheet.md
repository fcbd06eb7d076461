# sylvan-tick datasheet

Every figure below is from the schematic (xschem leaf cells and SPICE levels, with the kit's junction areas and estimated cap_cpara wire loads). Nothing is from an extracted layout yet, and no figure is from the phase-domain model, which is not built yet. Each table names the run that made it.

## Design notes

- Each delay cell has a base slice of 12 tail units and seven unit slices of 4 units, grouped 1, 2 and 4 under the band bits b0, b1 and b2. Code k enables exactly k unit slices, so the bands are monotonic as with a thermometer decoder, while the ring carries three switched groups instead of seven. Each group is opened at both ends: a pmos switch on each side of the load and an nmos switch under the tail.
- The replica bias, both pumps and the vbp buffer carry the same grouping, so every current follows the band.
- In the loop run each serializer input is its equivalent of 31.2 fF of cap_cpara (four CLK pins at the kit's Liberty capacitance and 20 fF of wire), not four flip-flops, which would add over 1,000 transistors. The phase-buffer bench compares both loads (below).

## Oscillator and bias

Run: `signoff sim signoff/sylvan_tick.toml blocks --corner tt` (blocks bench, tt, 1.2 V, 27 °C). The ring sweeps carry 25 fF on each phase for the phase-buffer inputs.

| Figure | Value |
|---|---|
| Preset vctrl (replica-load preset) | 0.634 V |
| Band centres at the preset, bands 0 to 7 | 233, 298, 364, 429, 493, 558, 622, 686 MHz |
| Lowest and highest frequency within the usable control range | 162 MHz, 1350 MHz |
| Least overlap of adjacent bands | 91% of the narrower span |
| Least reach of a band about its preset | 23% |
| Band for 600 MHz (nearest preset) | 6 |
| Usable control range of band 6 | 0.474 to 0.674 V |
| K_VCO of band 6 at the preset | 3.98 GHz/V |
| Tail current I_D of band 6 | 645 uA |
| g_m and C_B fitted from K_VCO, f and I_D | 8.25 mS, 1.66 pF |
| Main pump at N = 12 (x = I_pump / I_D) | 6.08 uA (1/106) |
| Second pump (y = I_2 / I_D) | 149 uA (0.232) |
| vbp node resistance, band 6 | 337 ohm |
| Loop f_n and zeta refitted from these | 1.13 MHz, 1.17 |
| Bias start-up, vbn within 1% from all nodes at zero | 62 ns |

The usable control range is where the main pump's UP and DN currents stay within 10% of x·I_D at N = 8 and 12 and vbp follows vctrl within 10 mV. The vbp condition stands in for the second pump and the ring's swing, which the bench does not sweep on their own.

Note that the refitted f_n is 1.5 times the planned 0.75 MHz, because K_VCO is steeper than planned. The closed-loop bandwidth rows wait for the sampled phase-domain model.

## Pumps by band

Same run. The pumps follow the band within 3.6% of their ratio to I_D.

| Band | I_D (uA) | Main pump UP (uA) | Second pump (uA) | vbp resistance (ohm) |
|---|---|---|---|---|
| 0 | 238 | 2.32 | 56.0 | 828 |
| 3 | 442 | 4.22 | 103 | 478 |
| 6 | 645 | 6.09 | 149 | 337 |
| 7 | 713 | 6.71 | 165 | 307 |

## Reference path and divider

| Figure | Value | Run |
|---|---|---|
| UP and DN peak with pfd_en low, both clocks running | 0.4 mV | blocks bench, tt |
| UP width for a 1 ns late feedback edge | 1.37 ns | blocks bench, tt |
| PFD reset pulse at zero phase error | 388 ps (budget 200 to 300 ps, open) | `benches/pfd_tb.sp`, tt |
| Divider miscounts from 8 seeded power-up states at each N | 0 of 24 | blocks bench, tt |
| Divider clock to output | 262 ps | `benches/tspc_divider_tb.sp`, tt |
| ref_buffer delay | 105 ps | `benches/ref_buffer_tb.sp`, tt |

## Phase buffer

Run: `benches/phase_buffer_tb.sp` at each corner, 600 MHz, 100 ps input edges, a serializer load of four sg13g2_dfrbp_1 CLK pins, 20 fF and one kit inverter.

| Corner | Delay rise / fall | Duty cycle | Power |
|---|---|---|---|
| tt | 88 / 84 ps | 49.8% | 0.66 mW |
| ss | 125 / 123 ps | 49.9% | 0.60 mW |
| ff | 69 / 76 ps | 50.4% | 1.56 mW |

Driven by the ring itself (mismatch bench, tt, no mismatch), the buffer's delay from the ring's crossing to its output is 156 ps, because the ring's edges are slower than the bench's. In the loop run each serializer load is its equivalent of 31.2 fF of cap_cpara (four CLK pins at the kit's Liberty capacitance plus 20 fF). Against the real flip-flop load this moves the buffer's delay by less than 2 ps and its power by less than 1% at tt, ss and ff.
