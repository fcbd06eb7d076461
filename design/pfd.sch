v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -520 -390 0 0 {name=p1 lab=vddd}
C {iopin.sym} -520 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -500 -290 0 0 {name=p4 lab=fb}
C {ipin.sym} -500 -260 0 0 {name=p5 lab=pfd_en}
C {opin.sym} -460 -220 0 0 {name=p6 lab=up}
C {opin.sym} -460 -190 0 0 {name=p7 lab=upb}
C {opin.sym} -460 -160 0 0 {name=p8 lab=dn}
C {opin.sym} -460 -130 0 0 {name=p9 lab=dnb}

T {UP FLIP-FLOP} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -360 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -380 0 0 {name=p10 lab=ref}
C {lab_pin.sym} -90 -360 0 0 {name=p11 lab=vddd}
C {lab_pin.sym} -90 -340 0 0 {name=p12 lab=reset_n}
C {lab_pin.sym} 90 -380 2 0 {name=p13 lab=up}
C {lab_pin.sym} 90 -360 2 0 {name=p14 lab=upb}
T {kit cell, D tied high} -70 -410 0 0 0.2 0.2 {}

T {DN FLIP-FLOP} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -160 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -180 0 0 {name=p15 lab=fb}
C {lab_pin.sym} -90 -160 0 0 {name=p16 lab=vddd}
C {lab_pin.sym} -90 -140 0 0 {name=p17 lab=reset_n}
C {lab_pin.sym} 90 -180 2 0 {name=p18 lab=dn}
C {lab_pin.sym} 90 -160 2 0 {name=p19 lab=dnb}
T {kit cell, D tied high} -70 -210 0 0 0.2 0.2 {}

T {RESET} 260 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 380 -340 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 300 -380 0 0 {name=p20 lab=up}
C {lab_pin.sym} 300 -340 0 0 {name=p21 lab=dn}
C {lab_pin.sym} 300 -300 0 0 {name=p22 lab=pfd_en_n}
C {lab_pin.sym} 460 -340 2 0 {name=p23 lab=reset_n}
T {a21oi_2, one stage and no added delay. The flip-flop's own
reset-to-Q time already makes the pulse wider than 300 ps,
so the reset path is kept as short as the cells allow.} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 -160 0 0 {name=x4 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 -160 0 0 {name=p24 lab=pfd_en}
C {lab_pin.sym} 420 -160 2 0 {name=p25 lab=pfd_en_n}
T {inv_1, static enable} 340 -130 0 0 0.2 0.2 {}

T {COMPLEMENT TRIM} 620 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 -360 0 0 {name=C4 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -390 0 0 {name=p26 lab=upb}
C {lab_pin.sym} 640 -330 0 0 {name=p27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 -260 0 0 {name=C5 model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -290 0 0 {name=p28 lab=dnb}
C {lab_pin.sym} 640 -230 0 0 {name=p29 lab=vss}
T {8 fF each. Q_N comes one inverter ahead of Q inside
the flip-flop, and this load delays upb and dnb to
cross with up and dn.} 620 -210 0 0 0.2 0.2 {}

T {WIRE LOADS} 940 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 960 -360 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 -390 0 0 {name=p30 lab=reset_n}
C {lab_pin.sym} 960 -330 0 0 {name=p31 lab=vss}
T {3f, reset_n spans both flip-flops} 980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -260 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -290 0 0 {name=p32 lab=up}
C {lab_pin.sym} 960 -230 0 0 {name=p33 lab=vss}
T {1f, branch to reset gate} 980 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -160 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=p34 lab=dn}
C {lab_pin.sym} 960 -130 0 0 {name=p35 lab=vss}
T {1f, branch to reset gate} 980 -170 0 0 0.2 0.2 {}
