* Four-stage differential ring
.subckt ring vdda vss vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7

* crossed feedback from stage 4 closes the ring with an odd inversion
xstage1 vdda vss p7 p3 p0 p4 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage2 vdda vss p0 p4 p1 p5 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage3 vdda vss p1 p5 p2 p6 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell
xstage4 vdda vss p2 p6 p3 p7 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n delay_cell

* WIRE LOADS
* Routes between the stages, which are drawn and extracted on their own (delay_cell), estimated from a
* floorplan of the ring: the stages in a 2x2 block, 1 and 2 on top, 4 and 3 below, with the phase buffers
* along the block's outer edge. The trunks, drops and buses inside a stage are in its extraction, so only
* the links, the buffer taps and the feeds to the bias and the band inverters are left here. Wire is Metal2
* or Metal3 at 0.18 fF/um (area, fringe and one neighbour at 0.4 um, from the kit's Magic extraction rules,
* libs.tech/magic/ihp-sg13g2-extract.tech).

* outputs: link to the next stage and a 15 um tap to the phase buffer
xw_p0 p0 vss cparasitic C=10f  $ 42 um across to stage 2 + 15 = 57 um x 0.18 fF/um
xw_p4 p4 vss cparasitic C=10f  $ as p0
xw_p1 p1 vss cparasitic C=8f  $ 30 um down to stage 3 + 15 = 45 um x 0.18 fF/um
xw_p5 p5 vss cparasitic C=8f  $ as p1
xw_p2 p2 vss cparasitic C=10f  $ 42 um across to stage 4 + 15 = 57 um x 0.18 fF/um
xw_p6 p6 vss cparasitic C=10f  $ as p2
xw_p3 p3 vss cparasitic C=11f  $ 30 um up to stage 1 + 15 crossover + 15 = 60 um x 0.18 fF/um
xw_p7 p7 vss cparasitic C=11f  $ as p3

* bias: links between the stages' buses (60 um) and to the bias (40 um)
xw_vbn vbn vss cparasitic C=18f  $ 100 um x 0.18 fF/um
xw_vbp vbp vss cparasitic C=18f  $ 100 um x 0.18 fF/um

* band lines: from one stage's switch rows down to the other two (70 um) and to the core's inverters (50 um)
xw_t0 t0 vss cparasitic C=22f  $ 120 um x 0.18 fF/um
xw_t1 t1 vss cparasitic C=22f  $ as t0
xw_t2 t2 vss cparasitic C=22f  $ as t0
xw_t3 t3 vss cparasitic C=22f  $ as t0
xw_t4 t4 vss cparasitic C=22f  $ as t0
xw_t5 t5 vss cparasitic C=22f  $ as t0
xw_t6 t6 vss cparasitic C=22f  $ as t0
xw_t0n t0n vss cparasitic C=22f  $ as t0
xw_t1n t1n vss cparasitic C=22f  $ as t0
xw_t2n t2n vss cparasitic C=22f  $ as t0
xw_t3n t3n vss cparasitic C=22f  $ as t0
xw_t4n t4n vss cparasitic C=22f  $ as t0
xw_t5n t5n vss cparasitic C=22f  $ as t0
xw_t6n t6n vss cparasitic C=22f  $ as t0

.ends ring
