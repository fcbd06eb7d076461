# Delay cell layout

The ring's stage is drawn by `layout/delay_cell.tcl`, a Magic script that places the kit's sg13_lv devices from Magic's sg13g2 device generator and wires them. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/delay_cell.gds`, together with the LVS reference `build/layout/delay_cell.spice`. `make layout-png` draws `doc/delay_cell.png` from the GDS. The cell is 67.75 um by 18.27 um (1237.8 um²).

![delay cell](delay_cell.png)

## Floorplan

The cell has three rows and the input pair at its left end.

- The outp loads sit in the upper pmos row and the outn loads in the lower one, mirrored about the vbp bus between them, so both outputs see the same devices and the same wiring.
- Each group (the base and the seven slices) has its diode and vbp loads on alternate fingers. A diode finger and a vbp finger share each drain, and the diode gate is tied to the drain beside it. The group's pmos switch follows its loads in the same row, and the two switches of a slice share their gate through a metal2 link across the vbp bus.
- The nmos row holds the tail legs, with their gates on the vbn bus above, and each slice's nmos switch beside its leg, with its gate below.
- The input pair is one ten-finger device. XM1 (inp) takes fingers 0, 3, 4, 7 and 8 and XM2 (inn) fingers 1, 2, 5, 6 and 9, so the drains run outn, outp, outn, outp, outn, outp with the tail between them. The two centroids are 0.1 um apart.
- Every row and the pair end in a dummy whose drain, source and gate are tied to vdda, vss or the tail.

The loads are drawn as 3.9/0.3 um fingers (two load units each), the tail legs as 4/0.5 um fingers (two tail units each), the switches as 4/0.13 um fingers and the pair as 10/0.13 um fingers, as in the schematic. LVS compares the summed widths. All group sizes are even, so every unit ratio is kept.

The two rows of loads are not common-centroid with each other. A gradient across the 5.7 um between the rows is not cancelled, and it is expected to be far below the random mismatch of a 3.9/0.3 um finger. A cross-coupled arrangement would put both output trunks over both rows, which roughly doubles their metal.

## Output wiring

Each output is a metal3 trunk over the outer half of its load row. It starts on the pair's drains and runs to the right edge. The drains reach their trunk through short metal2 landings only, and the load contacts cover the middle half of each finger. Both measures keep drain metal away from the source metal beside it. Over the pair, the tail runs on two metal3 tracks, one on each side of the vbp crossing.

## Ports

| Port | Layer | Place |
|---|---|---|
| inp, inn | Metal3 | left edge, at the heights of outp and outn |
| outp, outn | Metal3 | right edge, y = 0.69 and -6.37 um |
| vbp | Metal1 | bus between the load rows, both edges (Metal3 over the pair) |
| vbn | Metal1 | bus above the nmos row, both edges |
| vss | Metal1 | substrate tap rail at the bottom, both edges |
| vdda | Metal1 | well tap rails above and below the load rows, ending 0.3 um short of the right edge |
| t0n to t6n | Metal1 | gate bus of each slice's upper pmos switch, near the top |
| t0 to t6 | Metal1 | gate bus of each slice's nmos switch, near the bottom |

Stages chain by abutment. The outputs at the right edge meet the next stage's inputs at the same height, and vbp, vbn and vss continue across the boundary. The vdda rails stop short of the edge, where the next stage's input buses begin, so vdda is strapped from above at the ring level. Two cells placed side by side gave no violation in the kit's KLayout decks (ihp-sg13g2.drc and sg13g2_maximal.drc, run flat by hand). That check is not part of signoff.

## Checks

`signoff run signoff/sylvan_tick_drawn.toml` gives:

| Check | Result |
|---|---|
| drc (kit's KLayout deck) | no violation |
| lvs (Magic extraction, netgen) | 63 devices and 22 ports match |
| pex | 208.8 fF of wiring |
| spec | error: kind analog needs a [[spec]] row, and the configuration has none |

The replica bias is listed with `layout = ""` and is only noted. The LVS reference is the schematic netlist without its 22 cap_cpara wire loads, because signoff refuses ideal elements. The schematic keeps them for simulation.

## Extracted capacitance

`signoff extract signoff/sylvan_tick_drawn.toml delay_cell` writes `build/extracted/delay_cell.spice`. The table sums every extracted capacitor on the net (to any other net) and sets it beside the schematic's estimate. The estimates are wire length times 0.18 fF/um. The extraction also counts the coupling between neighbouring contacts and gates inside the device arrays, which the estimates leave out.

| Net | Extracted (fF) | Estimate (fF) |
|---|---|---|
| outp | 39.5 | 27 to 30 a phase in `design/ring.spice` (xw_p0 to xw_p7: trunk, link to the next stage and buffer tap) |
| outn | 39.4 | as outp |
| inp, inn | 3.9, 4.1 | part of the previous stage's xw_p |
| tail | 33.5 | 14 (C1) |
| ts0 to ts6 | 2.0, 3.1, 3.1, 4.2, 4.2, 5.3, 5.2 | 0.7, 1.3, 1.3, 1.6, 1.6, 2.2, 2.2 |
| vp0 to vp6, vn0 to vn6 | 2.1, 3.1, 3.1, 4.7, 4.7, 5.6, 5.6 | as ts |
| vbp | 37.1 | 76 for the ring (xw_vbp) |
| vbn | 20.8 | 76 for the ring (xw_vbn) |

On outp, 11.7 fF goes to vdda (mostly the well under the trunk and the base loads' sources), 8.7 fF to the tail (the pair's contacts), 6.6 fF to vbp (the vbp gates beside the drains), 9.7 fF to the slices' vp nodes, 1.5 fF to vss and 0.4 fF to outn. With abutting stages the link to the next stage is gone, so a phase carries 39.5 fF of this stage and 3.9 to 4.1 fF of the next stage's input, 43.5 fF before the buffer tap. The estimate without the tap is 26 fF (146 um for p0), so the drawn phase is about 17 fF heavier, mostly from the coupling inside the device arrays. No simulation of the extracted cell has been run.
