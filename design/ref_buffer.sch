v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -360 -240 0 0 0.3 0.3 {}
C {iopin.sym} -320 -190 0 0 {name=p1 lab=vddd}
C {iopin.sym} -320 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=in}
C {opin.sym} -260 -80 0 0 {name=p4 lab=out}

T {BUFFER} -60 -240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -160 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -160 0 0 {name=p5 lab=in}
C {lab_pin.sym} 40 -160 2 0 {name=p6 lab=in_n}
T {inv_1, light load on the pin} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -160 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -160 0 0 {name=p7 lab=in_n}
C {lab_pin.sym} 240 -160 2 0 {name=p8 lab=out}
T {inv_2, drives the PFD, the logic clock
and their wire with a fast edge} 140 -130 0 0 0.2 0.2 {}

T {WIRE LOADS} 380 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 -160 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 -190 0 0 {name=p9 lab=in_n}
C {lab_pin.sym} 400 -130 0 0 {name=p10 lab=vss}
T {1f, abutted inverters} 420 -170 0 0 0.2 0.2 {}
