v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbn}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b0n}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b1n}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b2n}
C {ipin.sym} -400 440 0 0 {name=p12 lab=pd}
C {ipin.sym} -400 480 0 0 {name=p13 lab=startup_en}
C {ipin.sym} -400 520 0 0 {name=p14 lab=up}
C {ipin.sym} -400 560 0 0 {name=p15 lab=upb}
C {ipin.sym} -400 600 0 0 {name=p16 lab=dn}
C {ipin.sym} -400 640 0 0 {name=p17 lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sg0}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {carries the replica, buffer and both pump legs of the group, 2 um a unit as in the ring} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=b1}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {carries the replica, buffer and both pump legs of the group, 2 um a unit as in the ring} 510 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {carries the replica, buffer and both pump legs of the group, 2 um a unit as in the ring} 930 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {quarter of the ring input device} 1350 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M5 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {base tail, quarter of 12 units} 1770 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6 l=0.3u w=1.95u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 2190 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7 l=0.3u w=1.95u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l25 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2500 0 0 0 {name=l26 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 2610 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=sg0}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {group b0 tail, quarter scale} 90 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l33 sig_type=std_logic lab=rv0}
C {lab_pin.sym} 400 200 0 0 {name=l34 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 440 170 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 200 0 0 {name=l36 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 510 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M10 l=0.3u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l37 sig_type=std_logic lab=rep}
C {lab_pin.sym} 820 200 0 0 {name=l38 sig_type=std_logic lab=rep}
C {lab_pin.sym} 860 170 0 0 {name=l39 sig_type=std_logic lab=rv0}
C {lab_pin.sym} 860 200 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 930 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M11 l=0.3u w=1.95u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l41 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 200 0 0 {name=l42 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 170 0 0 {name=l43 sig_type=std_logic lab=rv0}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 1350 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=M12 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l45 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 1660 200 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 230 0 0 {name=l47 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 1700 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {group b1 tail, quarter scale} 1770 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l49 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 2080 200 0 0 {name=l50 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2120 170 0 0 {name=l51 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 200 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 2190 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=M14 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l53 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2500 200 0 0 {name=l54 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2540 170 0 0 {name=l55 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 2540 200 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 2610 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M15 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l57 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 370 0 0 {name=l59 sig_type=std_logic lab=rv1}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M16 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l61 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 400 400 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 430 0 0 {name=l63 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 440 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {group b2 tail, quarter scale} 510 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M17 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 430 0 0 {name=l65 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 820 400 0 0 {name=l66 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 860 370 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 400 0 0 {name=l68 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 930 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=M18 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l69 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1240 400 0 0 {name=l70 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1280 370 0 0 {name=l71 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 1280 400 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 1350 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=M19 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l73 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1660 400 0 0 {name=l74 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1700 370 0 0 {name=l75 sig_type=std_logic lab=rv2}
C {lab_pin.sym} 1700 400 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {ring load unit, quarter scale} 1770 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=M20 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l77 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2080 400 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 430 0 0 {name=l79 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2120 400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {half of the ring input device} 2190 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 400 0 0 {name=M21 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 0 {name=l81 sig_type=std_logic lab=btail}
C {lab_pin.sym} 2500 400 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2540 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 400 0 0 {name=l84 sig_type=std_logic lab=vss}
T {a quarter, the idle DN leg adds the other quarter} 2610 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M22 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l85 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 600 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {both half-scale loads in one, gate and drain both at vbp} 90 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l89 sig_type=std_logic lab=btail}
C {lab_pin.sym} 400 600 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 630 0 0 {name=l91 sig_type=std_logic lab=sg0}
C {lab_pin.sym} 440 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {group b0, a quarter} 510 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 630 0 0 {name=l93 sig_type=std_logic lab=bv0}
C {lab_pin.sym} 820 600 0 0 {name=l94 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 860 570 0 0 {name=l95 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 600 0 0 {name=l96 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 930 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=M25 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 600 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 570 0 0 {name=l99 sig_type=std_logic lab=bv0}
C {lab_pin.sym} 1280 600 0 0 {name=l100 sig_type=std_logic lab=vdda}
T {both half-scale loads in one} 1350 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=M26 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l101 sig_type=std_logic lab=btail}
C {lab_pin.sym} 1660 600 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 630 0 0 {name=l103 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 1700 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {group b1, a quarter} 1770 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l105 sig_type=std_logic lab=bv1}
C {lab_pin.sym} 2080 600 0 0 {name=l106 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 2120 570 0 0 {name=l107 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 600 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 2190 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=M28 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 600 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 570 0 0 {name=l111 sig_type=std_logic lab=bv1}
C {lab_pin.sym} 2540 600 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {both half-scale loads in one} 2610 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M29 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l113 sig_type=std_logic lab=btail}
C {lab_pin.sym} -20 800 0 0 {name=l114 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l115 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 20 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {group b2, a quarter} 90 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=M30 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l117 sig_type=std_logic lab=bv2}
C {lab_pin.sym} 400 800 0 0 {name=l118 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 440 770 0 0 {name=l119 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 440 800 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {same drop as the ring side switch} 510 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M31 l=0.3u w=1.95u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 800 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 770 0 0 {name=l123 sig_type=std_logic lab=bv2}
C {lab_pin.sym} 860 800 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {both half-scale loads in one} 930 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 800 0 0 {name=M32 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l125 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} 1240 800 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {DN leg base, y = 1/4 of the tail} 1350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 800 0 0 {name=M33 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l129 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 1660 800 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {UP leg base, y = 1/4 of the tail} 1770 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 800 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l133 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} 2080 800 0 0 {name=l134 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 830 0 0 {name=l135 sig_type=std_logic lab=sg0}
C {lab_pin.sym} 2120 800 0 0 {name=l136 sig_type=std_logic lab=vss}
T {DN leg group b0} 2190 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 800 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 0 {name=l137 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 2500 800 0 0 {name=l138 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2540 830 0 0 {name=l139 sig_type=std_logic lab=sg0}
C {lab_pin.sym} 2540 800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {UP leg group b0} 2610 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M36 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l141 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} -20 1000 0 0 {name=l142 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1030 0 0 {name=l143 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 20 1000 0 0 {name=l144 sig_type=std_logic lab=vss}
T {DN leg group b1} 90 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M37 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l145 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 400 1000 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1030 0 0 {name=l147 sig_type=std_logic lab=sg1}
C {lab_pin.sym} 440 1000 0 0 {name=l148 sig_type=std_logic lab=vss}
T {UP leg group b1} 510 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=M38 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l149 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} 820 1000 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 1030 0 0 {name=l151 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 860 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
T {DN leg group b2} 930 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1000 0 0 {name=M39 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l153 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 1240 1000 0 0 {name=l154 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1030 0 0 {name=l155 sig_type=std_logic lab=sg2}
C {lab_pin.sym} 1280 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {UP leg group b2} 1350 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1000 0 0 {name=M40 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l157 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 1000 0 0 {name=l158 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 1030 0 0 {name=l159 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} 1700 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {DN leg sinks from vbp while idle, so DN lifts vbp} 1770 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=M41 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l161 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 1000 0 0 {name=l162 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 1030 0 0 {name=l163 sig_type=std_logic lab=dnleg}
C {lab_pin.sym} 2120 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {steers the DN leg to vdda} 2190 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1000 0 0 {name=M42 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l165 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2500 1000 0 0 {name=l166 sig_type=std_logic lab=up}
C {lab_pin.sym} 2540 1030 0 0 {name=l167 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 2540 1000 0 0 {name=l168 sig_type=std_logic lab=vss}
T {UP adds its leg to the vbp sink} 2610 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M43 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l170 sig_type=std_logic lab=upb}
C {lab_pin.sym} 20 1230 0 0 {name=l171 sig_type=std_logic lab=upleg}
C {lab_pin.sym} 20 1200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {keeps the UP leg running while idle} 90 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M44 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l173 sig_type=std_logic lab=amir}
C {lab_pin.sym} 400 1200 0 0 {name=l174 sig_type=std_logic lab=rep}
C {lab_pin.sym} 440 1230 0 0 {name=l175 sig_type=std_logic lab=atail}
C {lab_pin.sym} 440 1200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {long for offset and gain} 510 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=M45 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l177 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 1200 0 0 {name=l178 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 1230 0 0 {name=l179 sig_type=std_logic lab=atail}
C {lab_pin.sym} 860 1200 0 0 {name=l180 sig_type=std_logic lab=vss}
T {long for offset and gain} 930 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=M46 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l181 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1240 1200 0 0 {name=l182 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1280 1170 0 0 {name=l183 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 1200 0 0 {name=l184 sig_type=std_logic lab=vdda}
T {mirror, long for gain} 1350 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=M47 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 0 {name=l185 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1660 1200 0 0 {name=l186 sig_type=std_logic lab=amir}
C {lab_pin.sym} 1700 1170 0 0 {name=l187 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 1200 0 0 {name=l188 sig_type=std_logic lab=vdda}
T {mirror, long for gain} 1770 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l189 sig_type=std_logic lab=atail}
C {lab_pin.sym} 2080 1200 0 0 {name=l190 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2120 1230 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {one tail unit, self-biased} 2190 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1200 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l193 sig_type=std_logic lab=amir}
C {lab_pin.sym} 2500 1200 0 0 {name=l194 sig_type=std_logic lab=startup_en}
C {lab_pin.sym} 2540 1230 0 0 {name=l195 sig_type=std_logic lab=kick}
C {lab_pin.sym} 2540 1200 0 0 {name=l196 sig_type=std_logic lab=vss}
T {start-up enable} 2610 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M50 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l197 sig_type=std_logic lab=kick}
C {lab_pin.sym} -20 1400 0 0 {name=l198 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1370 0 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l200 sig_type=std_logic lab=vdda}
T {pulls the mirror on only while vbn is near zero} 90 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=M51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l201 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 1400 0 0 {name=l202 sig_type=std_logic lab=pd}
C {lab_pin.sym} 440 1430 0 0 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1400 0 0 {name=l204 sig_type=std_logic lab=vss}
T {holds vbn at vss against the start-up kick} 510 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 0 {name=l205 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 1400 0 0 {name=l206 sig_type=std_logic lab=pd}
C {lab_pin.sym} 860 1370 0 0 {name=l207 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 1400 0 0 {name=l208 sig_type=std_logic lab=vdda}
T {pd inverter} 930 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1400 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l209 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1240 1400 0 0 {name=l210 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1280 1430 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=l212 sig_type=std_logic lab=vss}
T {pd inverter} 1350 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=M54 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 0 {name=l213 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 1400 0 0 {name=l214 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1700 1370 0 0 {name=l215 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 1400 0 0 {name=l216 sig_type=std_logic lab=vdda}
T {pulls vbp to vdda} 1770 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l217 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2100 1430 0 0 {name=l218 sig_type=std_logic lab=vss}
T {vbp route to four stages} 2160 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l219 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 1430 0 0 {name=l220 sig_type=std_logic lab=vss}
T {vbn route to four stages} 2580 1360 0 0 0.25 0.25 {}
