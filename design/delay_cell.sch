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
C {ipin.sym} -400 320 0 0 {name=p9 lab=b0}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b0n}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b1n}
C {ipin.sym} -400 520 0 0 {name=p14 lab=b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {shared pair, steers the band 7 tail fully on a 0.5 V swing} 90 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {shared pair, steers the band 7 tail fully on a 0.5 V swing} 510 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {base tail, 12 units of the pump-copied unit} 930 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=M4 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 -30 0 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {symmetric load, one unit device a tail unit, long for flicker} 1350 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M5 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {matches M4 so vbp sets the swing} 1770 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M6 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vdda}
T {as M4} 2190 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=M7 l=0.3u w=1.95u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 30 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 0 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 -30 0 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=vdda}
T {as M5} 2610 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M8 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 230 0 0 {name=l31 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {group b0 tail, 4 units} 90 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l33 sig_type=std_logic lab=ts0}
C {lab_pin.sym} 400 200 0 0 {name=l34 sig_type=std_logic lab=b0}
C {lab_pin.sym} 440 230 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l36 sig_type=std_logic lab=vss}
T {source switch, 2 um a unit keeps its drop under 10 mV} 510 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l37 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 820 200 0 0 {name=l38 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 860 170 0 0 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 200 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {one switch a side so an open group can not short outp to outn} 930 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 200 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l41 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 1240 200 0 0 {name=l42 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 1280 170 0 0 {name=l43 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 200 0 0 {name=l44 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1350 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=M12 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 200 0 0 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 170 0 0 {name=l47 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 1700 200 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 1770 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=M13 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 200 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 170 0 0 {name=l51 sig_type=std_logic lab=vp0}
C {lab_pin.sym} 2120 200 0 0 {name=l52 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 2190 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=M14 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 0 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2500 200 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2540 170 0 0 {name=l55 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 2540 200 0 0 {name=l56 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 2610 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M15 l=0.3u w=1.95u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 370 0 0 {name=l59 sig_type=std_logic lab=vn0}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 90 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=M16 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 400 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 430 0 0 {name=l63 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 440 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {group b1 tail, 8 units} 510 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 370 0 0 {name=l65 sig_type=std_logic lab=ts1}
C {lab_pin.sym} 820 400 0 0 {name=l66 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {source switch, 2 um a unit keeps its drop under 10 mV} 930 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 400 0 0 {name=M18 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 430 0 0 {name=l69 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 1240 400 0 0 {name=l70 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1280 370 0 0 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1280 400 0 0 {name=l72 sig_type=std_logic lab=vdda}
T {one switch a side so an open group can not short outp to outn} 1350 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=M19 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 430 0 0 {name=l73 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 1660 400 0 0 {name=l74 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 1700 370 0 0 {name=l75 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 400 0 0 {name=l76 sig_type=std_logic lab=vdda}
T {as the outp side switch} 1770 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M20 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2080 400 0 0 {name=l78 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2120 370 0 0 {name=l79 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2120 400 0 0 {name=l80 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 2190 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 400 0 0 {name=M21 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 430 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2500 400 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2540 370 0 0 {name=l83 sig_type=std_logic lab=vp1}
C {lab_pin.sym} 2540 400 0 0 {name=l84 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 2610 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M22 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 570 0 0 {name=l87 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 90 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 600 0 0 {name=M23 l=0.3u w=1.95u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 630 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 600 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 570 0 0 {name=l91 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 440 600 0 0 {name=l92 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 510 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=M24 l=0.5u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 600 0 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 630 0 0 {name=l95 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 860 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {group b2 tail, 16 units} 930 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 600 0 0 {name=M25 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l97 sig_type=std_logic lab=ts2}
C {lab_pin.sym} 1240 600 0 0 {name=l98 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1280 630 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l100 sig_type=std_logic lab=vss}
T {source switch, 2 um a unit keeps its drop under 10 mV} 1350 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 600 0 0 {name=M26 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l101 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 1660 600 0 0 {name=l102 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 1700 570 0 0 {name=l103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1700 600 0 0 {name=l104 sig_type=std_logic lab=vdda}
T {one switch a side so an open group can not short outp to outn} 1770 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=M27 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l105 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 2080 600 0 0 {name=l106 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 2120 570 0 0 {name=l107 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 600 0 0 {name=l108 sig_type=std_logic lab=vdda}
T {as the outp side switch} 2190 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 600 0 0 {name=M28 l=0.3u w=1.95u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 630 0 0 {name=l109 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2500 600 0 0 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2540 570 0 0 {name=l111 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 2540 600 0 0 {name=l112 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 2610 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M29 l=0.3u w=1.95u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l113 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 800 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 770 0 0 {name=l115 sig_type=std_logic lab=vp2}
C {lab_pin.sym} 20 800 0 0 {name=l116 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 90 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=M30 l=0.3u w=1.95u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l117 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 800 0 0 {name=l118 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 770 0 0 {name=l119 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 440 800 0 0 {name=l120 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 510 760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 800 0 0 {name=M31 l=0.3u w=1.95u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 800 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 770 0 0 {name=l123 sig_type=std_logic lab=vn2}
C {lab_pin.sym} 860 800 0 0 {name=l124 sig_type=std_logic lab=vdda}
T {load unit as in the base slice} 930 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1260 800 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 770 0 0 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1260 830 0 0 {name=l126 sig_type=std_logic lab=vss}
T {output wire inside the cell} 1320 760 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1680 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 770 0 0 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1680 830 0 0 {name=l128 sig_type=std_logic lab=vss}
T {output wire inside the cell} 1740 760 0 0 0.25 0.25 {}
