* Four-stage differential ring
.subckt ring vdda vss vbn vbp b0 b1 b2 b0n b1n b2n p0 p1 p2 p3 p4 p5 p6 p7

* crossed feedback from stage 4 closes the ring with an odd inversion
xstage1 vdda vss p7 p3 p0 p4 vbn vbp b0 b1 b2 b0n b1n b2n delay_cell
xstage2 vdda vss p0 p4 p1 p5 vbn vbp b0 b1 b2 b0n b1n b2n delay_cell
xstage3 vdda vss p1 p5 p2 p6 vbn vbp b0 b1 b2 b0n b1n b2n delay_cell
xstage4 vdda vss p2 p6 p3 p7 vbn vbp b0 b1 b2 b0n b1n b2n delay_cell

.ends ring
