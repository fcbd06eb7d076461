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
T {The reference takes the same four stages as the divider from its clock pin to out (inverter, two pmos in series,
two nmos in series, output inverter), with the same devices and loads, so that refb follows ph0 to fb over the corners.
Only the output inverter is wider, because refb carries more load than fb.} -360 -320 0 0 0.2 0.2 {}

T {INPUT INVERTER} -40 -90 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 0 2 0 {name=l2 sig_type=std_logic lab=in_n}
T {kit cell, as the divider's clock inverter, light load on the pin} -60 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l10 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 0 0 0 {name=l11 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 320 0 0 0 {name=l13 sig_type=std_logic lab=vddd}
T {gate load of the divider's M4} 280 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {gate load of the divider's M6 and M8, less MN3} 580 45 0 0 0.15 0.15 {}
T {PMOS STACK} -40 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l20 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 200 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l22 sig_type=std_logic lab=rise_p}
C {lab_pin.sym} 20 200 0 0 {name=l23 sig_type=std_logic lab=vddd}
T {as the divider's M1, whose gate is low when count_clk rises} -20 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l24 sig_type=std_logic lab=rise_p}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 230 0 0 {name=l26 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 320 200 0 0 {name=l27 sig_type=std_logic lab=vddd}
T {as M2} 280 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l28 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 620 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l31 sig_type=std_logic lab=vss}
T {as M3} 580 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l33 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 920 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l35 sig_type=std_logic lab=vss}
T {part of the gate load of the divider's count_clk nmos, trimmed with MD4 so that the wider output inverter's extra load on q_copy is made up} 880 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l36 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1180 200 0 0 {name=l37 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 1220 230 0 0 {name=l38 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 200 0 0 {name=l39 sig_type=std_logic lab=vddd}
T {part of the gate load of the count_clk pmos, see MD3} 1180 245 0 0 0.15 0.15 {}
T {NMOS STACK} -40 310 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 400 0 0 {name=l41 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 20 430 0 0 {name=l42 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 20 400 0 0 {name=l43 sig_type=std_logic lab=vddd}
T {as M41} -20 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MN4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l44 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 280 400 0 0 {name=l45 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 320 430 0 0 {name=l46 sig_type=std_logic lab=stack}
C {lab_pin.sym} 320 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {as M42} 280 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MN5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l48 sig_type=std_logic lab=stack}
C {lab_pin.sym} 580 400 0 0 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 430 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {as M43, whose gate is high when q2 falls} 580 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MD5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l52 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 400 0 0 {name=l53 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 920 430 0 0 {name=l54 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 920 400 0 0 {name=l55 sig_type=std_logic lab=vddd}
T {gate load of M18} 880 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MD6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l57 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 1220 430 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l59 sig_type=std_logic lab=vss}
T {gate load of M20} 1180 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MD7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l60 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 1480 400 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 430 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l63 sig_type=std_logic lab=vss}
T {drain load of the reset device M13} 1480 445 0 0 0.15 0.15 {}
T {OUTPUT INVERTER} -40 510 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP7 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l64 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 600 0 0 {name=l65 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 20 630 0 0 {name=l66 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 600 0 0 {name=l67 sig_type=std_logic lab=vddd}
T {M47 times 1.5, for the larger load on refb} -20 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 600 0 0 {name=l69 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 320 630 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {M48 times 1.5} 280 645 0 0 0.15 0.15 {}
T {WIRE LOADS} -40 710 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l72 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 0 830 0 0 {name=l73 sig_type=std_logic lab=vss}
T {as the divider's clkb} -20 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 800 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l74 sig_type=std_logic lab=count_copy}
C {lab_pin.sym} 300 830 0 0 {name=l75 sig_type=std_logic lab=vss}
T {as count_clk} 280 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l76 sig_type=std_logic lab=q_copy}
C {lab_pin.sym} 600 830 0 0 {name=l77 sig_type=std_logic lab=vss}
T {as q2} 580 845 0 0 0.15 0.15 {}
