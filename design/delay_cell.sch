v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=t1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=t2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=t3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=t4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=t5}
C {ipin.sym} -400 560 0 0 {name=p15 lab=t6}
C {ipin.sym} -400 600 0 0 {name=p16 lab=t0n}
C {ipin.sym} -400 640 0 0 {name=p17 lab=t1n}
C {ipin.sym} -400 680 0 0 {name=p18 lab=t2n}
C {ipin.sym} -400 720 0 0 {name=p19 lab=t3n}
C {ipin.sym} -400 760 0 0 {name=p20 lab=t4n}
C {ipin.sym} -400 800 0 0 {name=p21 lab=t5n}
C {ipin.sym} -400 840 0 0 {name=p22 lab=t6n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {shared pair, 1 um a tail unit steers the band 7 tail fully on the ring swing} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches the inp device} 510 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {base tail, 12 tail units, always on so band 0 runs} 930 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {diode load, one load unit a tail unit, base 12} 1350 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {vbp load matches the diode so vbp sets the swing} 1770 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {as the outp diode load} 2190 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2500 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 30 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {as the outp vbp load} 2610 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {slice t0, 2 units of the tail unit} 90 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l33 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 400 200 0 0 {name=l34 sig_type=std_logic lab=t0}
C {lab_pin.sym} 440 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 200 0 0 {name=l38 sig_type=std_logic lab=t0n}
C {lab_pin.sym} 860 230 0 0 {name=l39 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 860 200 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 200 0 0 {name=l42 sig_type=std_logic lab=t0n}
C {lab_pin.sym} 1280 230 0 0 {name=l43 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=M12 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l45 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1660 200 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 230 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 200 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {slice t0, 2 units of the diode load} 1770 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M13 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l49 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 2080 200 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 230 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 200 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {slice t0, 2 units of the vbp load} 2190 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=M14 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 170 0 0 {name=l53 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 2500 200 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 230 0 0 {name=l55 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 200 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {slice t0, 2 units of the diode load} 2610 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 200 0 0 {name=M15 l=0.3u w=1.95u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 170 0 0 {name=l57 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 2920 200 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 230 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 200 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {slice t0, 2 units of the vbp load} 3030 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M16 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l63 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 20 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {slice t1, 4 units of the tail unit} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l65 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 400 400 0 0 {name=l66 sig_type=std_logic lab=t1}
C {lab_pin.sym} 440 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 400 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l69 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 400 0 0 {name=l70 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 860 430 0 0 {name=l71 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 860 400 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=M19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 400 0 0 {name=l74 sig_type=std_logic lab=t1n}
C {lab_pin.sym} 1280 430 0 0 {name=l75 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 1280 400 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=M20 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l77 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 1660 400 0 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 430 0 0 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 400 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {slice t1, 4 units of the diode load} 1770 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M21 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l81 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2080 400 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 430 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 400 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {slice t1, 4 units of the vbp load} 2190 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 400 0 0 {name=M22 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 370 0 0 {name=l85 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 2500 400 0 0 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 430 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 400 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {slice t1, 4 units of the diode load} 2610 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 400 0 0 {name=M23 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 370 0 0 {name=l89 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 2920 400 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 430 0 0 {name=l91 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 400 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {slice t1, 4 units of the vbp load} 3030 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M24 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 630 0 0 {name=l95 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 20 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {slice t2, 4 units of the tail unit} 90 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=M25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l97 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 400 600 0 0 {name=l98 sig_type=std_logic lab=t2}
C {lab_pin.sym} 440 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 600 0 0 {name=M26 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l101 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 600 0 0 {name=l102 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 860 630 0 0 {name=l103 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 860 600 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 600 0 0 {name=M27 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 600 0 0 {name=l106 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 1280 630 0 0 {name=l107 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 1280 600 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=M28 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l109 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 1660 600 0 0 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 630 0 0 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 600 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {slice t2, 4 units of the diode load} 1770 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M29 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l113 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 2080 600 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 630 0 0 {name=l115 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 600 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {slice t2, 4 units of the vbp load} 2190 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=M30 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 570 0 0 {name=l117 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 2500 600 0 0 {name=l118 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 630 0 0 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 600 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {slice t2, 4 units of the diode load} 2610 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 600 0 0 {name=M31 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 570 0 0 {name=l121 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 2920 600 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 630 0 0 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 600 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {slice t2, 4 units of the vbp load} 3030 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M32 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l125 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 830 0 0 {name=l127 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 20 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {slice t3, 6 units of the tail unit} 90 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 800 0 0 {name=M33 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 0 {name=l129 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 400 800 0 0 {name=l130 sig_type=std_logic lab=t3}
C {lab_pin.sym} 440 830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M34 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 800 0 0 {name=l134 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 860 830 0 0 {name=l135 sig_type=std_logic lab=vp3}
C {lab_pin.sym} 860 800 0 0 {name=l136 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 800 0 0 {name=M35 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 770 0 0 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 800 0 0 {name=l138 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 1280 830 0 0 {name=l139 sig_type=std_logic lab=vn3}
C {lab_pin.sym} 1280 800 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 800 0 0 {name=M36 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l141 sig_type=std_logic lab=vp3}
C {lab_pin.sym} 1660 800 0 0 {name=l142 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 830 0 0 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 800 0 0 {name=l144 sig_type=std_logic lab=vdda}
T {slice t3, 6 units of the diode load} 1770 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=M37 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l145 sig_type=std_logic lab=vp3}
C {lab_pin.sym} 2080 800 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 830 0 0 {name=l147 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 800 0 0 {name=l148 sig_type=std_logic lab=vdda}
T {slice t3, 6 units of the vbp load} 2190 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 800 0 0 {name=M38 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 770 0 0 {name=l149 sig_type=std_logic lab=vn3}
C {lab_pin.sym} 2500 800 0 0 {name=l150 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 830 0 0 {name=l151 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 800 0 0 {name=l152 sig_type=std_logic lab=vdda}
T {slice t3, 6 units of the diode load} 2610 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 800 0 0 {name=M39 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 770 0 0 {name=l153 sig_type=std_logic lab=vn3}
C {lab_pin.sym} 2920 800 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 830 0 0 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 800 0 0 {name=l156 sig_type=std_logic lab=vdda}
T {slice t3, 6 units of the vbp load} 3030 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M40 l=0.5u w=2u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l158 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1030 0 0 {name=l159 sig_type=std_logic lab=ts4}
C {lab_pin.sym} 20 1000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {slice t4, 6 units of the tail unit} 90 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1000 0 0 {name=M41 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l161 sig_type=std_logic lab=ts4}
C {lab_pin.sym} 400 1000 0 0 {name=l162 sig_type=std_logic lab=t4}
C {lab_pin.sym} 440 1030 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1000 0 0 {name=M42 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 970 0 0 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1000 0 0 {name=l166 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 860 1030 0 0 {name=l167 sig_type=std_logic lab=vp4}
C {lab_pin.sym} 860 1000 0 0 {name=l168 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1000 0 0 {name=M43 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l169 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1000 0 0 {name=l170 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 1280 1030 0 0 {name=l171 sig_type=std_logic lab=vn4}
C {lab_pin.sym} 1280 1000 0 0 {name=l172 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=M44 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 0 {name=l173 sig_type=std_logic lab=vp4}
C {lab_pin.sym} 1660 1000 0 0 {name=l174 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1030 0 0 {name=l175 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1000 0 0 {name=l176 sig_type=std_logic lab=vdda}
T {slice t4, 6 units of the diode load} 1770 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=M45 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l177 sig_type=std_logic lab=vp4}
C {lab_pin.sym} 2080 1000 0 0 {name=l178 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1030 0 0 {name=l179 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1000 0 0 {name=l180 sig_type=std_logic lab=vdda}
T {slice t4, 6 units of the vbp load} 2190 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1000 0 0 {name=M46 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 970 0 0 {name=l181 sig_type=std_logic lab=vn4}
C {lab_pin.sym} 2500 1000 0 0 {name=l182 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1030 0 0 {name=l183 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1000 0 0 {name=l184 sig_type=std_logic lab=vdda}
T {slice t4, 6 units of the diode load} 2610 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1000 0 0 {name=M47 l=0.3u w=1.95u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 970 0 0 {name=l185 sig_type=std_logic lab=vn4}
C {lab_pin.sym} 2920 1000 0 0 {name=l186 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 1030 0 0 {name=l187 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 1000 0 0 {name=l188 sig_type=std_logic lab=vdda}
T {slice t4, 6 units of the vbp load} 3030 960 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M48 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l189 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1200 0 0 {name=l190 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1230 0 0 {name=l191 sig_type=std_logic lab=ts5}
C {lab_pin.sym} 20 1200 0 0 {name=l192 sig_type=std_logic lab=vss}
T {slice t5, 8 units of the tail unit} 90 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1200 0 0 {name=M49 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1170 0 0 {name=l193 sig_type=std_logic lab=ts5}
C {lab_pin.sym} 400 1200 0 0 {name=l194 sig_type=std_logic lab=t5}
C {lab_pin.sym} 440 1230 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l196 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1200 0 0 {name=M50 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1170 0 0 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1200 0 0 {name=l198 sig_type=std_logic lab=t5n}
C {lab_pin.sym} 860 1230 0 0 {name=l199 sig_type=std_logic lab=vp5}
C {lab_pin.sym} 860 1200 0 0 {name=l200 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1200 0 0 {name=M51 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 0 {name=l201 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1200 0 0 {name=l202 sig_type=std_logic lab=t5n}
C {lab_pin.sym} 1280 1230 0 0 {name=l203 sig_type=std_logic lab=vn5}
C {lab_pin.sym} 1280 1200 0 0 {name=l204 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=M52 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 0 {name=l205 sig_type=std_logic lab=vp5}
C {lab_pin.sym} 1660 1200 0 0 {name=l206 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1230 0 0 {name=l207 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1200 0 0 {name=l208 sig_type=std_logic lab=vdda}
T {slice t5, 8 units of the diode load} 1770 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=M53 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l209 sig_type=std_logic lab=vp5}
C {lab_pin.sym} 2080 1200 0 0 {name=l210 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1230 0 0 {name=l211 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1200 0 0 {name=l212 sig_type=std_logic lab=vdda}
T {slice t5, 8 units of the vbp load} 2190 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1200 0 0 {name=M54 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1170 0 0 {name=l213 sig_type=std_logic lab=vn5}
C {lab_pin.sym} 2500 1200 0 0 {name=l214 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1230 0 0 {name=l215 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1200 0 0 {name=l216 sig_type=std_logic lab=vdda}
T {slice t5, 8 units of the diode load} 2610 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1200 0 0 {name=M55 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1170 0 0 {name=l217 sig_type=std_logic lab=vn5}
C {lab_pin.sym} 2920 1200 0 0 {name=l218 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 1230 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 1200 0 0 {name=l220 sig_type=std_logic lab=vdda}
T {slice t5, 8 units of the vbp load} 3030 1160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M56 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l221 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1400 0 0 {name=l222 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1430 0 0 {name=l223 sig_type=std_logic lab=ts6}
C {lab_pin.sym} 20 1400 0 0 {name=l224 sig_type=std_logic lab=vss}
T {slice t6, 8 units of the tail unit} 90 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1400 0 0 {name=M57 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1370 0 0 {name=l225 sig_type=std_logic lab=ts6}
C {lab_pin.sym} 400 1400 0 0 {name=l226 sig_type=std_logic lab=t6}
C {lab_pin.sym} 440 1430 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1400 0 0 {name=l228 sig_type=std_logic lab=vss}
T {source switch, 2 um a tail unit keeps its drop near 5 mV at the preset} 510 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1400 0 0 {name=M58 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=l229 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 1400 0 0 {name=l230 sig_type=std_logic lab=t6n}
C {lab_pin.sym} 860 1430 0 0 {name=l231 sig_type=std_logic lab=vp6}
C {lab_pin.sym} 860 1400 0 0 {name=l232 sig_type=std_logic lab=vdda}
T {outp side switch, 2 um a tail unit, one a side so an open slice can not join outp to outn} 930 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1400 0 0 {name=M59 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 0 {name=l233 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1240 1400 0 0 {name=l234 sig_type=std_logic lab=t6n}
C {lab_pin.sym} 1280 1430 0 0 {name=l235 sig_type=std_logic lab=vn6}
C {lab_pin.sym} 1280 1400 0 0 {name=l236 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1400 0 0 {name=M60 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1370 0 0 {name=l237 sig_type=std_logic lab=vp6}
C {lab_pin.sym} 1660 1400 0 0 {name=l238 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1430 0 0 {name=l239 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 1400 0 0 {name=l240 sig_type=std_logic lab=vdda}
T {slice t6, 8 units of the diode load} 1770 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1400 0 0 {name=M61 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 0 {name=l241 sig_type=std_logic lab=vp6}
C {lab_pin.sym} 2080 1400 0 0 {name=l242 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 1430 0 0 {name=l243 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 1400 0 0 {name=l244 sig_type=std_logic lab=vdda}
T {slice t6, 8 units of the vbp load} 2190 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1400 0 0 {name=M62 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 1370 0 0 {name=l245 sig_type=std_logic lab=vn6}
C {lab_pin.sym} 2500 1400 0 0 {name=l246 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1430 0 0 {name=l247 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 1400 0 0 {name=l248 sig_type=std_logic lab=vdda}
T {slice t6, 8 units of the diode load} 2610 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1400 0 0 {name=M63 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 1370 0 0 {name=l249 sig_type=std_logic lab=vn6}
C {lab_pin.sym} 2920 1400 0 0 {name=l250 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2960 1430 0 0 {name=l251 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2960 1400 0 0 {name=l252 sig_type=std_logic lab=vdda}
T {slice t6, 8 units of the vbp load} 3030 1360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=C1 model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l253 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 1630 0 0 {name=l254 sig_type=std_logic lab=vss}
T {tail, 80 um along the tail row to the pair, 80 um x 0.18 fF/um} 60 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 1600 0 0 {name=C2 model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l255 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 420 1630 0 0 {name=l256 sig_type=std_logic lab=vss}
T {4 um between tail leg and switch, x 0.18 fF/um} 480 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 840 1600 0 0 {name=C3 model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} 840 1570 0 0 {name=l257 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 840 1630 0 0 {name=l258 sig_type=std_logic lab=vss}
T {4 um along the slice's outp loads, x 0.18 fF/um} 900 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1600 0 0 {name=C4 model=cparasitic C=0.7f spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l259 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 1260 1630 0 0 {name=l260 sig_type=std_logic lab=vss}
T {4 um along the slice's outn loads, x 0.18 fF/um} 1320 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=C5 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 1680 1570 0 0 {name=l261 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 1680 1630 0 0 {name=l262 sig_type=std_logic lab=vss}
T {7 um between tail leg and switch, x 0.18 fF/um} 1740 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1600 0 0 {name=C6 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 0 {name=l263 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2100 1630 0 0 {name=l264 sig_type=std_logic lab=vss}
T {7 um along the slice's outp loads, x 0.18 fF/um} 2160 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1600 0 0 {name=C7 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 0 {name=l265 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 2520 1630 0 0 {name=l266 sig_type=std_logic lab=vss}
T {7 um along the slice's outn loads, x 0.18 fF/um} 2580 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2940 1600 0 0 {name=C8 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 2940 1570 0 0 {name=l267 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 2940 1630 0 0 {name=l268 sig_type=std_logic lab=vss}
T {7 um between tail leg and switch, x 0.18 fF/um} 3000 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C9 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l269 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 0 1830 0 0 {name=l270 sig_type=std_logic lab=vss}
T {7 um along the slice's outp loads, x 0.18 fF/um} 60 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 1800 0 0 {name=C10 model=cparasitic C=1.3f spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l271 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 420 1830 0 0 {name=l272 sig_type=std_logic lab=vss}
T {7 um along the slice's outn loads, x 0.18 fF/um} 480 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 840 1800 0 0 {name=C11 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 840 1770 0 0 {name=l273 sig_type=std_logic lab=ts3}
C {lab_pin.sym} 840 1830 0 0 {name=l274 sig_type=std_logic lab=vss}
T {9 um between tail leg and switch, x 0.18 fF/um} 900 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1800 0 0 {name=C12 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l275 sig_type=std_logic lab=vp3}
C {lab_pin.sym} 1260 1830 0 0 {name=l276 sig_type=std_logic lab=vss}
T {9 um along the slice's outp loads, x 0.18 fF/um} 1320 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1800 0 0 {name=C13 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 1680 1770 0 0 {name=l277 sig_type=std_logic lab=vn3}
C {lab_pin.sym} 1680 1830 0 0 {name=l278 sig_type=std_logic lab=vss}
T {9 um along the slice's outn loads, x 0.18 fF/um} 1740 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=C14 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l279 sig_type=std_logic lab=ts4}
C {lab_pin.sym} 2100 1830 0 0 {name=l280 sig_type=std_logic lab=vss}
T {9 um between tail leg and switch, x 0.18 fF/um} 2160 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1800 0 0 {name=C15 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l281 sig_type=std_logic lab=vp4}
C {lab_pin.sym} 2520 1830 0 0 {name=l282 sig_type=std_logic lab=vss}
T {9 um along the slice's outp loads, x 0.18 fF/um} 2580 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2940 1800 0 0 {name=C16 model=cparasitic C=1.6f spiceprefix=X}
C {lab_pin.sym} 2940 1770 0 0 {name=l283 sig_type=std_logic lab=vn4}
C {lab_pin.sym} 2940 1830 0 0 {name=l284 sig_type=std_logic lab=vss}
T {9 um along the slice's outn loads, x 0.18 fF/um} 3000 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C17 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l285 sig_type=std_logic lab=ts5}
C {lab_pin.sym} 0 2030 0 0 {name=l286 sig_type=std_logic lab=vss}
T {12 um between tail leg and switch, x 0.18 fF/um} 60 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 420 2000 0 0 {name=C18 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l287 sig_type=std_logic lab=vp5}
C {lab_pin.sym} 420 2030 0 0 {name=l288 sig_type=std_logic lab=vss}
T {12 um along the slice's outp loads, x 0.18 fF/um} 480 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 840 2000 0 0 {name=C19 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 840 1970 0 0 {name=l289 sig_type=std_logic lab=vn5}
C {lab_pin.sym} 840 2030 0 0 {name=l290 sig_type=std_logic lab=vss}
T {12 um along the slice's outn loads, x 0.18 fF/um} 900 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2000 0 0 {name=C20 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 1260 1970 0 0 {name=l291 sig_type=std_logic lab=ts6}
C {lab_pin.sym} 1260 2030 0 0 {name=l292 sig_type=std_logic lab=vss}
T {12 um between tail leg and switch, x 0.18 fF/um} 1320 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2000 0 0 {name=C21 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 1680 1970 0 0 {name=l293 sig_type=std_logic lab=vp6}
C {lab_pin.sym} 1680 2030 0 0 {name=l294 sig_type=std_logic lab=vss}
T {12 um along the slice's outp loads, x 0.18 fF/um} 1740 1960 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2000 0 0 {name=C22 model=cparasitic C=2.2f spiceprefix=X}
C {lab_pin.sym} 2100 1970 0 0 {name=l295 sig_type=std_logic lab=vn6}
C {lab_pin.sym} 2100 2030 0 0 {name=l296 sig_type=std_logic lab=vss}
T {12 um along the slice's outn loads, x 0.18 fF/um} 2160 1960 0 0 0.25 0.25 {}
