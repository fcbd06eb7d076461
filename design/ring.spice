* Four-stage differential ring
.subckt ring vdda vss vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7

* crossed feedback from stage 4 closes the ring with an odd inversion
xstage1 vdda vss p7 p3 p0 p4 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage2 vdda vss p0 p4 p1 p5 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage3 vdda vss p1 p5 p2 p6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage4 vdda vss p2 p6 p3 p7 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell

* WIRE LOADS
* Estimated from a floorplan until the ring is drawn. A stage is 84 um wide and 28 um tall, with the
* input pair in the middle and four slices in a row on each side (1.2 um a tail unit plus 2 um a slice),
* each slice's switches beside its legs. The stages sit in a 2x2 block, 1 and 2 on top, 4 and 3 below,
* and the phase buffers line the block's outer edge. Wire is Metal1 or Metal2 at 0.18 fF/um: area
* 35.0 and 18.2 aF/um2, fringe 39.6 and 34.8 aF/um an edge (0.3 um wide, 0.09 and 0.08 fF/um) and one
* neighbour at 0.4 um (0.08 and 0.11 fF/um), from the kit's Magic extraction rules
* (libs.tech/magic/ihp-sg13g2-extract.tech).

* outputs: 80 um trunk over the load rows, 8 drops of 2 um, 8 um to the pair, buffer tap 15 um
xw_p0 p0 vss cparasitic C=29f  $ 104 + 42 across to stage 2 + 15 = 161 um x 0.18 fF/um
xw_p4 p4 vss cparasitic C=29f  $ as p0
xw_p1 p1 vss cparasitic C=27f  $ 104 + 30 down to stage 3 + 15 = 149 um x 0.18 fF/um
xw_p5 p5 vss cparasitic C=27f  $ as p1
xw_p2 p2 vss cparasitic C=29f  $ 104 + 42 across to stage 4 + 15 = 161 um x 0.18 fF/um
xw_p6 p6 vss cparasitic C=29f  $ as p2
xw_p3 p3 vss cparasitic C=30f  $ 104 + 30 up to stage 1 + 15 crossover + 15 = 164 um x 0.18 fF/um
xw_p7 p7 vss cparasitic C=30f  $ as p3

* bias: one trunk a stage between its rows (4 x 80 um), links between stages (60 um), to the bias (40 um)
xw_vbn vbn vss cparasitic C=76f  $ 420 um x 0.18 fF/um
xw_vbp vbp vss cparasitic C=76f  $ 420 um x 0.18 fF/um

* band lines: along the switch rows of two stages and down to the other two (200 um), to the core's inverters (50 um)
xw_t0 t0 vss cparasitic C=45f  $ 250 um x 0.18 fF/um
xw_t1 t1 vss cparasitic C=45f  $ as t0
xw_t2 t2 vss cparasitic C=45f  $ as t0
xw_t3 t3 vss cparasitic C=45f  $ as t0
xw_t4 t4 vss cparasitic C=45f  $ as t0
xw_t5 t5 vss cparasitic C=45f  $ as t0
xw_t6 t6 vss cparasitic C=45f  $ as t0
xw_t0n t0n vss cparasitic C=45f  $ as t0
xw_t1n t1n vss cparasitic C=45f  $ as t0
xw_t2n t2n vss cparasitic C=45f  $ as t0
xw_t3n t3n vss cparasitic C=45f  $ as t0
xw_t4n t4n vss cparasitic C=45f  $ as t0
xw_t5n t5n vss cparasitic C=45f  $ as t0
xw_t6n t6n vss cparasitic C=45f  $ as t0

.ends ring
