v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=rst}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=r1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=r0}
C {opin.sym} -400 -360 0 0 {name=p7 lab=out}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 -600 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -240 -600 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -160 -600 0 0 {name=l2 sig_type=std_logic lab=clkb}
T {kit cell, the same as the dummy on the other phases} -260 -560 0 0 0.2 0.2 {}
T {DIVIDE BY 2} -40 -90 0 0 0.3 0.3 {}
T {RESET} -40 470 0 0 0.3 0.3 {}
T {COUNTER INPUT LATCHES} -40 830 0 0 0.3 0.3 {}
T {COUNTER PRECHARGE STAGES} -40 1390 0 0 0.3 0.3 {}
T {COUNTER OUTPUT STAGES} -40 1950 0 0 0.3 0.3 {}
T {OUTPUT} -40 2510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=toggle_q}
C {lab_pin.sym} 20 30 0 0 {name=l5 sig_type=std_logic lab=toggle_p}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=vddd}
T {wide, count_clk carries about 15 fF} -20 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=toggle_p}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=vddd}
T {as M1, clock device next to count_clk} 280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=toggle_q}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {count_clk fall is not timing critical} 580 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=reset_rail}
C {lab_pin.sym} 880 0 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=toggle_y}
C {lab_pin.sym} 920 0 0 0 {name=l18 sig_type=std_logic lab=vddd}
T {precharge within half a 1.6 GHz period} 880 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 sig_type=std_logic lab=toggle_y}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 30 0 0 {name=l21 sig_type=std_logic lab=toggle_f}
C {lab_pin.sym} 1220 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {evaluate in about 30 ps} 1180 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l23 sig_type=std_logic lab=toggle_f}
C {lab_pin.sym} 1480 0 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {foot, as M5} 1480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=toggle_y}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=toggle_q}
C {lab_pin.sym} 20 200 0 0 {name=l30 sig_type=std_logic lab=vddd}
T {drives M1 and M3} -20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l31 sig_type=std_logic lab=toggle_q}
C {lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 230 0 0 {name=l33 sig_type=std_logic lab=toggle_n}
C {lab_pin.sym} 320 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {clock device next to toggle_q} 280 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l35 sig_type=std_logic lab=toggle_n}
C {lab_pin.sym} 580 200 0 0 {name=l36 sig_type=std_logic lab=toggle_y}
C {lab_pin.sym} 620 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {as M8} 580 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 560 0 0 {name=l40 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 590 0 0 {name=l41 sig_type=std_logic lab=reset_rail}
C {lab_pin.sym} 20 560 0 0 {name=l42 sig_type=std_logic lab=vddd}
T {header for M4, wide to keep it fast} -20 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 560 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l43 sig_type=std_logic lab=toggle_y}
C {lab_pin.sym} 280 560 0 0 {name=l44 sig_type=std_logic lab=rst}
C {lab_pin.sym} 320 590 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 560 0 0 {name=l46 sig_type=std_logic lab=vss}
T {only holds toggle_y, M10 is off} 280 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l47 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 560 0 0 {name=l48 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 620 590 0 0 {name=l49 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 560 0 0 {name=l50 sig_type=std_logic lab=vddd}
T {only holds q1 high, M38 and M39 are off} 580 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 560 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l51 sig_type=std_logic lab=q2}
C {lab_pin.sym} 880 560 0 0 {name=l52 sig_type=std_logic lab=rst}
C {lab_pin.sym} 920 590 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 560 0 0 {name=l54 sig_type=std_logic lab=vss}
T {only holds q2, stage 3 is off} 880 605 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l55 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1180 560 0 0 {name=l56 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 590 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 560 0 0 {name=l58 sig_type=std_logic lab=vss}
T {only holds q3 low, M44 and M45 are off} 1180 605 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 560 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 560 0 0 {name=l205 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1540 560 2 0 {name=l206 sig_type=std_logic lab=rst_n}
T {kit cell, gate of M12 only} 1460 590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 920 0 0 {name=l60 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 950 0 0 {name=l61 sig_type=std_logic lab=latch1}
C {lab_pin.sym} 20 920 0 0 {name=l62 sig_type=std_logic lab=vddd}
T {counter runs at 800 MHz at most} -20 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 920 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 890 0 0 {name=l63 sig_type=std_logic lab=latch1}
C {lab_pin.sym} 280 920 0 0 {name=l64 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 320 950 0 0 {name=l65 sig_type=std_logic lab=not_q1}
C {lab_pin.sym} 320 920 0 0 {name=l66 sig_type=std_logic lab=vddd}
T {as M15} 280 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 920 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l67 sig_type=std_logic lab=not_q1}
C {lab_pin.sym} 580 920 0 0 {name=l68 sig_type=std_logic lab=q1}
C {lab_pin.sym} 620 950 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 920 0 0 {name=l70 sig_type=std_logic lab=vss}
T {small load on q1} 580 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 890 0 0 {name=l71 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 920 0 0 {name=l72 sig_type=std_logic lab=q2}
C {lab_pin.sym} 920 950 0 0 {name=l73 sig_type=std_logic lab=latch2}
C {lab_pin.sym} 920 920 0 0 {name=l74 sig_type=std_logic lab=vddd}
T {as M15} 880 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 920 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l75 sig_type=std_logic lab=latch2}
C {lab_pin.sym} 1180 920 0 0 {name=l76 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 950 0 0 {name=l77 sig_type=std_logic lab=not_q2}
C {lab_pin.sym} 1220 920 0 0 {name=l78 sig_type=std_logic lab=vddd}
T {as M15} 1180 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 920 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 890 0 0 {name=l79 sig_type=std_logic lab=not_q2}
C {lab_pin.sym} 1480 920 0 0 {name=l80 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1520 950 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 920 0 0 {name=l82 sig_type=std_logic lab=vss}
T {small load on q2} 1480 965 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1120 0 0 {name=l84 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 1150 0 0 {name=l85 sig_type=std_logic lab=latch3}
C {lab_pin.sym} 20 1120 0 0 {name=l86 sig_type=std_logic lab=vddd}
T {as M15} -20 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1120 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1090 0 0 {name=l87 sig_type=std_logic lab=latch3}
C {lab_pin.sym} 280 1120 0 0 {name=l88 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 320 1150 0 0 {name=l89 sig_type=std_logic lab=not_q3}
C {lab_pin.sym} 320 1120 0 0 {name=l90 sig_type=std_logic lab=vddd}
T {as M15} 280 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l91 sig_type=std_logic lab=not_q3}
C {lab_pin.sym} 580 1120 0 0 {name=l92 sig_type=std_logic lab=q3}
C {lab_pin.sym} 620 1150 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1120 0 0 {name=l94 sig_type=std_logic lab=vss}
T {small load on q3} 580 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1090 0 0 {name=l95 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 1120 0 0 {name=l96 sig_type=std_logic lab=out}
C {lab_pin.sym} 920 1150 0 0 {name=l97 sig_type=std_logic lab=latch4}
C {lab_pin.sym} 920 1120 0 0 {name=l98 sig_type=std_logic lab=vddd}
T {as M15} 880 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1120 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 0 {name=l99 sig_type=std_logic lab=latch4}
C {lab_pin.sym} 1180 1120 0 0 {name=l100 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 1150 0 0 {name=l101 sig_type=std_logic lab=copy_q2}
C {lab_pin.sym} 1220 1120 0 0 {name=l102 sig_type=std_logic lab=vddd}
T {as M15} 1180 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 0 {name=l103 sig_type=std_logic lab=copy_q2}
C {lab_pin.sym} 1480 1120 0 0 {name=l104 sig_type=std_logic lab=out}
C {lab_pin.sym} 1520 1150 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1120 0 0 {name=l106 sig_type=std_logic lab=vss}
T {small load on out} 1480 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l107 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1480 0 0 {name=l108 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 20 1510 0 0 {name=l109 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 20 1480 0 0 {name=l110 sig_type=std_logic lab=vddd}
T {1.5 clkb periods to precharge} -20 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1480 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1450 0 0 {name=l111 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 280 1480 0 0 {name=l112 sig_type=std_logic lab=not_q3}
C {lab_pin.sym} 320 1510 0 0 {name=l113 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 320 1480 0 0 {name=l114 sig_type=std_logic lab=vss}
T {stack of two, a little wider} 280 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1480 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1450 0 0 {name=l115 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 580 1480 0 0 {name=l116 sig_type=std_logic lab=copy_q2}
C {lab_pin.sym} 620 1510 0 0 {name=l117 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 620 1480 0 0 {name=l118 sig_type=std_logic lab=vss}
T {as M28} 580 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1480 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1450 0 0 {name=l119 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 880 1480 0 0 {name=l120 sig_type=std_logic lab=r1}
C {lab_pin.sym} 920 1510 0 0 {name=l121 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 920 1480 0 0 {name=l122 sig_type=std_logic lab=vss}
T {as M28} 880 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1480 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 0 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 1480 0 0 {name=l124 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 1510 0 0 {name=l125 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 1220 1480 0 0 {name=l126 sig_type=std_logic lab=vddd}
T {as M27} 1180 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1480 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1450 0 0 {name=l127 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 1480 1480 0 0 {name=l128 sig_type=std_logic lab=not_q1}
C {lab_pin.sym} 1520 1510 0 0 {name=l129 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 1520 1480 0 0 {name=l130 sig_type=std_logic lab=vss}
T {single device above the foot} 1480 1525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l131 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 1680 0 0 {name=l132 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 20 1710 0 0 {name=l133 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 20 1680 0 0 {name=l134 sig_type=std_logic lab=vddd}
T {as M27} -20 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1680 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 0 {name=l135 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 280 1680 0 0 {name=l136 sig_type=std_logic lab=not_q2}
C {lab_pin.sym} 320 1710 0 0 {name=l137 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 320 1680 0 0 {name=l138 sig_type=std_logic lab=vss}
T {as M28} 280 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1680 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l139 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 580 1680 0 0 {name=l140 sig_type=std_logic lab=r1}
C {lab_pin.sym} 620 1710 0 0 {name=l141 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 620 1680 0 0 {name=l142 sig_type=std_logic lab=vss}
T {as M28} 580 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1680 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l143 sig_type=std_logic lab=mid3}
C {lab_pin.sym} 880 1680 0 0 {name=l144 sig_type=std_logic lab=r0}
C {lab_pin.sym} 920 1710 0 0 {name=l145 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 920 1680 0 0 {name=l146 sig_type=std_logic lab=vss}
T {as M28} 880 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l147 sig_type=std_logic lab=count_foot}
C {lab_pin.sym} 1180 1680 0 0 {name=l148 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 1710 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1680 0 0 {name=l150 sig_type=std_logic lab=vss}
T {shared foot, up to three stacks at once} 1180 1725 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 0 {name=l151 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 2040 0 0 {name=l152 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 20 2070 0 0 {name=l153 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 2040 0 0 {name=l154 sig_type=std_logic lab=vddd}
T {q1 drives two gates} -20 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2040 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2010 0 0 {name=l155 sig_type=std_logic lab=q1}
C {lab_pin.sym} 280 2040 0 0 {name=l156 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 320 2070 0 0 {name=l157 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 2040 0 0 {name=l158 sig_type=std_logic lab=vss}
T {as M38, clock device next to q1} 280 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2040 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 0 {name=l159 sig_type=std_logic lab=n1}
C {lab_pin.sym} 580 2040 0 0 {name=l160 sig_type=std_logic lab=eval1}
C {lab_pin.sym} 620 2070 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2040 0 0 {name=l162 sig_type=std_logic lab=vss}
T {as M38} 580 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2040 0 0 {name=M41 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2010 0 0 {name=l163 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 2040 0 0 {name=l164 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 920 2070 0 0 {name=l165 sig_type=std_logic lab=q2}
C {lab_pin.sym} 920 2040 0 0 {name=l166 sig_type=std_logic lab=vddd}
T {q2 drives the output inverter} 880 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2040 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 0 {name=l167 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1180 2040 0 0 {name=l168 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 1220 2070 0 0 {name=l169 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 2040 0 0 {name=l170 sig_type=std_logic lab=vss}
T {as M41, clock device next to q2} 1180 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2040 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2010 0 0 {name=l171 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 2040 0 0 {name=l172 sig_type=std_logic lab=eval2}
C {lab_pin.sym} 1520 2070 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2040 0 0 {name=l174 sig_type=std_logic lab=vss}
T {as M41} 1480 2085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=M44 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 0 {name=l175 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 2240 0 0 {name=l176 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 20 2270 0 0 {name=l177 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 2240 0 0 {name=l178 sig_type=std_logic lab=vddd}
T {q3 drives two gates} -20 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2240 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2210 0 0 {name=l179 sig_type=std_logic lab=q3}
C {lab_pin.sym} 280 2240 0 0 {name=l180 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 320 2270 0 0 {name=l181 sig_type=std_logic lab=n3}
C {lab_pin.sym} 320 2240 0 0 {name=l182 sig_type=std_logic lab=vss}
T {as M44, clock device next to q3} 280 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2240 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2210 0 0 {name=l183 sig_type=std_logic lab=n3}
C {lab_pin.sym} 580 2240 0 0 {name=l184 sig_type=std_logic lab=eval3}
C {lab_pin.sym} 620 2270 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2240 0 0 {name=l186 sig_type=std_logic lab=vss}
T {as M44} 580 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M47 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l187 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 2600 0 0 {name=l188 sig_type=std_logic lab=q2}
C {lab_pin.sym} 20 2630 0 0 {name=l189 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 2600 0 0 {name=l190 sig_type=std_logic lab=vddd}
T {about 90 ps edges into two CLK pins and 20 fF} -20 2645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l191 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 2600 0 0 {name=l192 sig_type=std_logic lab=q2}
C {lab_pin.sym} 320 2630 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2600 0 0 {name=l194 sig_type=std_logic lab=vss}
T {as M47} 280 2645 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 2910 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l195 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 0 3030 0 0 {name=l196 sig_type=std_logic lab=vss}
T {short local net to four gates} -20 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 0 {name=l197 sig_type=std_logic lab=count_clk}
C {lab_pin.sym} 300 3030 0 0 {name=l198 sig_type=std_logic lab=vss}
T {spans the counter} 280 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2970 0 0 {name=l199 sig_type=std_logic lab=toggle_q}
C {lab_pin.sym} 600 3030 0 0 {name=l200 sig_type=std_logic lab=vss}
T {short local net} 580 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l201 sig_type=std_logic lab=q2}
C {lab_pin.sym} 900 3030 0 0 {name=l202 sig_type=std_logic lab=vss}
T {short local net} 880 3045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l203 sig_type=std_logic lab=out}
C {lab_pin.sym} 1200 3030 0 0 {name=l204 sig_type=std_logic lab=vss}
T {to the block edge} 1180 3045 0 0 0.15 0.15 {}
T {The counter is clocked by count_clk, the input latch node of the divide by 2. It stays low
while rst is high, so the counter waits in its precharge phase and one device forces each stage.} 1900 0 0 0 0.2 0.2 {}
T {rst loads q1 q2 q3 = 100, from which the first rising edge of out follows N/2 count_clk cycles at every ratio,
as in the steady cycle. The divide by 6 has a two-state lockup (000 and 111) that only rst clears, so rst must be pulsed
before the divider is used.} 1900 60 0 0 0.2 0.2 {}
T {While rst is high count_clk is low, so every precharge node is high and the shared foot M37 is off. M12, M13 and M14
set the state on the output nodes alone, whose other devices are then off, so no reset current flows through M37.
M10 cuts only the precharge of toggle_y, which M11 holds low to stop count_clk. Held in reset at N = 12, the cell
draws 1 nA at tt and 2 nA at ss with the clock low.} 1900 150 0 0 0.2 0.2 {}
T {r1 r0 = 00 holds q3 at 0 and divides by 4, 01 divides by 5, 10 by 6.
out is the inverse of q2, and the latch M24 to M26 takes q2 back from out.} 1900 240 0 0 0.2 0.2 {}
