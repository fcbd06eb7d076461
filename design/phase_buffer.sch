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
C {ipin.sym} -400 -360 0 0 {name=p7 lab=pd}
C {opin.sym} -400 -320 0 0 {name=p8 lab=out}
T {INPUT STAGE} -60 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair area sets the delay sigma and loads the ring, 4/0.4u for 1.6 um2 within the drawn top band} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=amp}
C {lab_pin.sym} 20 -270 0 0 {name=l6 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -20 -300 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {same as M1} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.36u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vddd}
T {mirror diode, 0.36u halves its length mismatch against 0.18u} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M4 l=0.36u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 330 0 0 {name=l14 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 300 0 0 {name=l15 sig_type=std_logic lab=mir}
C {lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vddd}
T {1.8 x M3, a full 2 x holds amp high too long and the duty falls} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 20 630 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {footer in triode, tail within 50 mV of ground} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M27 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l21 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 930 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 900 0 0 {name=l24 sig_type=std_logic lab=vss}
T {same as M5} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M28 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l25 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 20 1230 0 0 {name=l26 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} -20 1200 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {joins the tails only while enabled, so no path runs mir, M1, M2, amp in bypass} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l29 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 1530 0 0 {name=l30 sig_type=std_logic lab=mir}
C {lab_pin.sym} -20 1500 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1500 0 0 {name=l32 sig_type=std_logic lab=vddd}
T {holds mir at vddd, and so M4 off, while the footers are off} -60 1550 0 0 0.2 0.2 {}
T {FOOTER ENABLE} 340 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 0 {name=l33 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 -570 0 0 {name=l34 sig_type=std_logic lab=en_mid}
C {lab_pin.sym} 380 -600 0 0 {name=l35 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -600 0 0 {name=l36 sig_type=std_logic lab=vddd}
T {NOR(pd, sel), series pmos twice the nmos} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l37 sig_type=std_logic lab=en_mid}
C {lab_pin.sym} 420 -270 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 380 -300 0 0 {name=l39 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 -300 0 0 {name=l40 sig_type=std_logic lab=vddd}
T {NOR(pd, sel)} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l43 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {NOR(pd, sel), minimum} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l45 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 330 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l47 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {NOR(pd, sel), minimum} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 420 630 0 0 {name=l50 sig_type=std_logic lab=selb}
C {lab_pin.sym} 380 600 0 0 {name=l51 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 600 0 0 {name=l52 sig_type=std_logic lab=vddd}
T {static select, minimum} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l53 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 930 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l55 sig_type=std_logic lab=sel}
C {lab_pin.sym} 420 900 0 0 {name=l56 sig_type=std_logic lab=vss}
T {static select, minimum} 340 950 0 0 0.2 0.2 {}
T {BYPASS ENABLE} 740 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 -570 0 0 {name=l58 sig_type=std_logic lab=bsel_mid}
C {lab_pin.sym} 780 -600 0 0 {name=l59 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 -600 0 0 {name=l60 sig_type=std_logic lab=vddd}
T {NOR(pd, selb), bypass only while powered up} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l61 sig_type=std_logic lab=bsel_mid}
C {lab_pin.sym} 820 -270 0 0 {name=l62 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 780 -300 0 0 {name=l63 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 -300 0 0 {name=l64 sig_type=std_logic lab=vddd}
T {NOR(pd, selb)} 740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l65 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 820 30 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l67 sig_type=std_logic lab=pd}
C {lab_pin.sym} 820 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {NOR(pd, selb), minimum} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l69 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 820 330 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l71 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {NOR(pd, selb), minimum} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l73 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 820 630 0 0 {name=l74 sig_type=std_logic lab=bselb}
C {lab_pin.sym} 780 600 0 0 {name=l75 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 820 600 0 0 {name=l76 sig_type=std_logic lab=vddd}
T {complement for the pmos leg, minimum} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l77 sig_type=std_logic lab=bselb}
C {lab_pin.sym} 820 930 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 900 0 0 {name=l79 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 820 900 0 0 {name=l80 sig_type=std_logic lab=vss}
T {complement for the pmos leg, minimum} 740 950 0 0 0.2 0.2 {}
T {SELECT AND HOLD} 1140 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l81 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -570 0 0 {name=l82 sig_type=std_logic lab=byp_hi}
C {lab_pin.sym} 1180 -600 0 0 {name=l83 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1220 -600 0 0 {name=l84 sig_type=std_logic lab=vddd}
T {bypass runs at 50 MHz, small to keep amp light} 1140 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l85 sig_type=std_logic lab=byp_hi}
C {lab_pin.sym} 1220 -270 0 0 {name=l86 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1180 -300 0 0 {name=l87 sig_type=std_logic lab=bselb}
C {lab_pin.sym} 1220 -300 0 0 {name=l88 sig_type=std_logic lab=vddd}
T {enable next to amp isolates it from byp} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l89 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1220 30 0 0 {name=l90 sig_type=std_logic lab=byp_lo}
C {lab_pin.sym} 1180 0 0 0 {name=l91 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 1220 0 0 0 {name=l92 sig_type=std_logic lab=vss}
T {enable next to amp isolates it from byp} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l93 sig_type=std_logic lab=byp_lo}
C {lab_pin.sym} 1220 330 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l95 sig_type=std_logic lab=byp}
C {lab_pin.sym} 1220 300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bypass runs at 50 MHz} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 630 0 0 {name=l98 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 1180 600 0 0 {name=l99 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 600 0 0 {name=l100 sig_type=std_logic lab=vddd}
T {holds amp high, and out low, only while en and bsel are both low (pd)} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l101 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 1220 930 0 0 {name=l102 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1180 900 0 0 {name=l103 sig_type=std_logic lab=bsel}
C {lab_pin.sym} 1220 900 0 0 {name=l104 sig_type=std_logic lab=vddd}
T {minimum, it only has to beat leakage} 1140 950 0 0 0.2 0.2 {}
T {OUTPUT DRIVER} 1540 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M25 l=0.18u w=11u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -630 0 0 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1620 -570 0 0 {name=l106 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 -600 0 0 {name=l107 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1620 -600 0 0 {name=l108 sig_type=std_logic lab=vddd}
T {drives four CLK pins, 20 fF of wire and one inverter, 0.18u for matching} 1540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M26 l=0.18u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 -270 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -300 0 0 {name=l111 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1620 -300 0 0 {name=l112 sig_type=std_logic lab=vss}
T {half of M25 for equal edges} 1540 -250 0 0 0.2 0.2 {}
T {WIRE LOADS} 1940 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 -630 0 0 {name=l113 sig_type=std_logic lab=amp}
C {lab_pin.sym} 2000 -570 0 0 {name=l114 sig_type=std_logic lab=vss}
T {amp spans the cell, 2f} 1940 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 -300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l115 sig_type=std_logic lab=mir}
C {lab_pin.sym} 2000 -270 0 0 {name=l116 sig_type=std_logic lab=vss}
T {short local net, 1f} 1940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l117 sig_type=std_logic lab=tail_m}
C {lab_pin.sym} 2000 30 0 0 {name=l118 sig_type=std_logic lab=vss}
T {short local net, 1f} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l119 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 2000 330 0 0 {name=l120 sig_type=std_logic lab=vss}
T {short local net, 1f} 1940 350 0 0 0.2 0.2 {}
