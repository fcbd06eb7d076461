v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=byp}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=sel}
C {opin.sym} -400 -360 0 0 {name=p7 lab=out}
T {INPUT STAGE} -60 -450 0 0 0.4 0.4 {}
T {SELECT} 740 -600 0 0 0.4 0.4 {}
T {OUTPUT DRIVER} 1540 -450 0 0 0.4 0.4 {}
T {WIRE LOADS} 1940 -450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3 l=0.18u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {mirror diode, 0.18u trades its pole for matching} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M4 l=0.18u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -270 0 0 {name=l6 sig_type=std_logic lab=amp}
C {lab_pin.sym} 380 -300 0 0 {name=l7 sig_type=std_logic lab=mir}
C {lab_pin.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=vddd}
T {2 x M3 so the mirrored edge keeps pace with the direct one} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pair area sets the delay sigma, short to keep the input light} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=amp}
C {lab_pin.sym} 420 30 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {same as M1} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l19 sig_type=std_logic lab=selb}
C {lab_pin.sym} 220 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {wide footer keeps the tail within 50 mV of ground} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -270 0 0 {name=l22 sig_type=std_logic lab=selb}
C {lab_pin.sym} 780 -300 0 0 {name=l23 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 -300 0 0 {name=l24 sig_type=std_logic lab=vddd}
T {static select, minimum} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {static select, minimum} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 0 {name=l29 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -420 0 0 {name=l30 sig_type=std_logic lab=byp_hi}
C {lab_pin.sym} 1180 -450 0 0 {name=l31 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1220 -450 0 0 {name=l32 sig_type=std_logic lab=vddd}
T {bypass runs at 50 MHz, small to keep amp light} 1140 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l33 sig_type=std_logic lab=byp_hi}
C {lab_pin.sym} 1220 -170 0 0 {name=l34 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1180 -200 0 0 {name=l35 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1220 -200 0 0 {name=l36 sig_type=std_logic lab=vddd}
T {enable next to amp isolates it from byp} 1140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 0 {name=l37 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1220 80 0 0 {name=l38 sig_type=std_logic lab=byp_lo}
C {lab_pin.sym} 1180 50 0 0 {name=l39 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 50 0 0 {name=l40 sig_type=std_logic lab=vss}
T {enable next to amp isolates it from byp} 1140 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=byp_lo}
C {lab_pin.sym} 1220 330 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l43 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bypass runs at 50 MHz} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=M12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 -270 0 0 {name=l46 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -300 0 0 {name=l47 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1620 -300 0 0 {name=l48 sig_type=std_logic lab=vddd}
T {drives four CLK pins, 20 fF of wire and one inverter} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M13 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l49 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l51 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1620 0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {half of M12 for equal edges} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l53 sig_type=std_logic lab=amp}
C {lab_pin.sym} 2000 -270 0 0 {name=l54 sig_type=std_logic lab=vss}
T {amp spans the cell, 2f} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l55 sig_type=std_logic lab=mir}
C {lab_pin.sym} 2000 30 0 0 {name=l56 sig_type=std_logic lab=vss}
T {short local net, 1f} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2000 330 0 0 {name=l58 sig_type=std_logic lab=vss}
T {short local net, 1f} 1940 350 0 0 0.2 0.2 {}
