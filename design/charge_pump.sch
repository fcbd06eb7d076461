v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 90 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 180 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 210 0 0 {name=p8 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p9 lab=b0}
C {ipin.sym} -400 270 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 330 0 0 {name=p12 lab=b0n}
C {ipin.sym} -400 360 0 0 {name=p13 lab=b1n}
C {ipin.sym} -400 390 0 0 {name=p14 lab=b2n}
C {ipin.sym} -400 420 0 0 {name=p15 lab=r1}
C {ipin.sym} -400 450 0 0 {name=p16 lab=r0}
C {ipin.sym} -400 480 0 0 {name=p17 lab=pd}
T {MC0 to MC3 copy the ring tail in half-width units, m = MB/4, MS/4, MS/2 and MS for MB = 12, MS = 4.} -400 -140 0 0 0.3 0.3 {}
T {Change these four m values with the tail counts of delay_cell.} -400 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC0 w=1u l=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MC0_D lab=copy}
C {lab_pin.sym} -20 0 0 0 {name=l_MC0_G lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l_MC0_S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l_MC0_B lab=vss}
T {base copy, m = MB/4 half-width units} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MC1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_MC1_D lab=copy1}
C {lab_pin.sym} 500 0 0 0 {name=l_MC1_G lab=vbn}
C {lab_pin.sym} 540 30 0 1 {name=l_MC1_S lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_MC1_B lab=vss}
T {b0 group, m = MS/4} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MC2 w=1u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MC2_D lab=copy2}
C {lab_pin.sym} 1020 0 0 0 {name=l_MC2_G lab=vbn}
C {lab_pin.sym} 1060 30 0 1 {name=l_MC2_S lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l_MC2_B lab=vss}
T {b1 group, m = MS/2} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MC3 w=1u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_MC3_D lab=copy3}
C {lab_pin.sym} 1540 0 0 0 {name=l_MC3_G lab=vbn}
C {lab_pin.sym} 1580 30 0 1 {name=l_MC3_S lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l_MC3_B lab=vss}
T {b2 group, m = MS} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MS1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l_MS1_D lab=copy}
C {lab_pin.sym} 2060 0 0 0 {name=l_MS1_G lab=b0}
C {lab_pin.sym} 2100 30 0 1 {name=l_MS1_S lab=copy1}
C {lab_pin.sym} 2100 0 0 1 {name=l_MS1_B lab=vss}
T {one 8 um switch per half unit of copy} 2020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MS2 w=8u l=0.13u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l_MS2_D lab=copy}
C {lab_pin.sym} 2580 0 0 0 {name=l_MS2_G lab=b1}
C {lab_pin.sym} 2620 30 0 1 {name=l_MS2_S lab=copy2}
C {lab_pin.sym} 2620 0 0 1 {name=l_MS2_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS3 w=8u l=0.13u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MS3_D lab=copy}
C {lab_pin.sym} -20 300 0 0 {name=l_MS3_G lab=b2}
C {lab_pin.sym} 20 330 0 1 {name=l_MS3_S lab=copy3}
C {lab_pin.sym} 20 300 0 1 {name=l_MS3_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=MPD w=10u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l_MPD_S lab=vdda}
C {lab_pin.sym} 500 300 0 0 {name=l_MPD_G lab=pd}
C {lab_pin.sym} 540 330 0 1 {name=l_MPD_D lab=psrc}
C {lab_pin.sym} 540 300 0 1 {name=l_MPD_B lab=vdda}
T {drops under 20 mV at the top band} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 300 0 0 {name=MP0 w=4u l=1u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l_MP0_S lab=psrc}
C {lab_pin.sym} 1020 300 0 0 {name=l_MP0_G lab=copy}
C {lab_pin.sym} 1060 330 0 1 {name=l_MP0_D lab=copy}
C {lab_pin.sym} 1060 300 0 1 {name=l_MP0_B lab=vdda}
T {50:5 with MNU:MN0 sets x(12) near 1/110} 980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MPA w=4u l=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l_MPA_S lab=psrc}
C {lab_pin.sym} 1540 300 0 0 {name=l_MPA_G lab=copy}
C {lab_pin.sym} 1580 330 0 1 {name=l_MPA_D lab=nref}
C {lab_pin.sym} 1580 300 0 1 {name=l_MPA_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MN0 w=1u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l_MN0_D lab=nref}
C {lab_pin.sym} 2060 300 0 0 {name=l_MN0_G lab=nref}
C {lab_pin.sym} 2100 330 0 1 {name=l_MN0_S lab=vss}
C {lab_pin.sym} 2100 300 0 1 {name=l_MN0_B lab=vss}
T {N = 8 diode, 4 long units keep UP flat over vctrl} 2020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MN1 w=1u l=8u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l_MN1_D lab=nsel1}
C {lab_pin.sym} 2580 300 0 0 {name=l_MN1_G lab=nref}
C {lab_pin.sym} 2620 330 0 1 {name=l_MN1_S lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l_MN1_B lab=vss}
T {adds 2 units for N = 12} 2540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN2 w=1u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MN2_D lab=nsel2}
C {lab_pin.sym} -20 600 0 0 {name=l_MN2_G lab=nref}
C {lab_pin.sym} 20 630 0 1 {name=l_MN2_S lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_MN2_B lab=vss}
T {adds 1 unit for N = 10} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MR1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l_MR1_D lab=nref}
C {lab_pin.sym} 500 600 0 0 {name=l_MR1_G lab=r1}
C {lab_pin.sym} 540 630 0 1 {name=l_MR1_S lab=nsel1}
C {lab_pin.sym} 540 600 0 1 {name=l_MR1_B lab=vss}
T {carries a few uA, drop negligible} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MR0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l_MR0_D lab=nref}
C {lab_pin.sym} 1020 600 0 0 {name=l_MR0_G lab=r0}
C {lab_pin.sym} 1060 630 0 1 {name=l_MR0_S lab=nsel2}
C {lab_pin.sym} 1060 600 0 1 {name=l_MR0_B lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MNU w=1u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l_MNU_D lab=sink}
C {lab_pin.sym} 1540 600 0 0 {name=l_MNU_G lab=nref}
C {lab_pin.sym} 1580 630 0 1 {name=l_MNU_S lab=vss}
C {lab_pin.sym} 1580 600 0 1 {name=l_MNU_B lab=vss}
T {UP sink, 4 units} 1500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MNB w=1u l=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l_MNB_D lab=pref}
C {lab_pin.sym} 2060 600 0 0 {name=l_MNB_G lab=nref}
C {lab_pin.sym} 2100 630 0 1 {name=l_MNB_S lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l_MNB_B lab=vss}
T {feeds the DN mirror} 2020 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MP1 w=2u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l_MP1_S lab=vdda}
C {lab_pin.sym} 2580 600 0 0 {name=l_MP1_G lab=pref}
C {lab_pin.sym} 2620 630 0 1 {name=l_MP1_D lab=pref}
C {lab_pin.sym} 2620 600 0 1 {name=l_MP1_B lab=vdda}
T {sets pref near the UP sink voltage} 2540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPS w=2u l=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_MPS_S lab=vdda}
C {lab_pin.sym} -20 900 0 0 {name=l_MPS_G lab=pref}
C {lab_pin.sym} 20 930 0 1 {name=l_MPS_D lab=source}
C {lab_pin.sym} 20 900 0 1 {name=l_MPS_B lab=vdda}
T {DN source, saturated up to 0.8 V at ss} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MUP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l_MUP_D lab=vctrl}
C {lab_pin.sym} 500 900 0 0 {name=l_MUP_G lab=up}
C {lab_pin.sym} 540 930 0 1 {name=l_MUP_S lab=sink}
C {lab_pin.sym} 540 900 0 1 {name=l_MUP_B lab=vss}
T {short, wide enough for 0.1 V at 10 uA} 460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MUI w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l_MUI_D lab=idle}
C {lab_pin.sym} 1020 900 0 0 {name=l_MUI_G lab=upb}
C {lab_pin.sym} 1060 930 0 1 {name=l_MUI_S lab=sink}
C {lab_pin.sym} 1060 900 0 1 {name=l_MUI_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MDP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l_MDP_S lab=source}
C {lab_pin.sym} 1540 900 0 0 {name=l_MDP_G lab=dnb}
C {lab_pin.sym} 1580 930 0 1 {name=l_MDP_D lab=vctrl}
C {lab_pin.sym} 1580 900 0 1 {name=l_MDP_B lab=vdda}
T {same width as MUP, so the switching charge nearly cancels} 1500 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=MDI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l_MDI_S lab=source}
C {lab_pin.sym} 2060 900 0 0 {name=l_MDI_G lab=dn}
C {lab_pin.sym} 2100 930 0 1 {name=l_MDI_D lab=idle}
C {lab_pin.sym} 2100 900 0 1 {name=l_MDI_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MT w=1u l=8u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l_MT_D lab=tail}
C {lab_pin.sym} 2580 900 0 0 {name=l_MT_G lab=nref}
C {lab_pin.sym} 2620 930 0 1 {name=l_MT_S lab=vss}
C {lab_pin.sym} 2620 900 0 1 {name=l_MT_B lab=vss}
T {three times the pump current} 2540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MI1 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_MI1_D lab=mirror}
C {lab_pin.sym} -20 1200 0 0 {name=l_MI1_G lab=vctrl}
C {lab_pin.sym} 20 1230 0 1 {name=l_MI1_S lab=tail}
C {lab_pin.sym} 20 1200 0 1 {name=l_MI1_B lab=vss}
T {wide for a low input threshold} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MI2 w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l_MI2_D lab=idle}
C {lab_pin.sym} 500 1200 0 0 {name=l_MI2_G lab=idle}
C {lab_pin.sym} 540 1230 0 1 {name=l_MI2_S lab=tail}
C {lab_pin.sym} 540 1200 0 1 {name=l_MI2_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=ML1 w=2u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l_ML1_S lab=vdda}
C {lab_pin.sym} 1020 1200 0 0 {name=l_ML1_G lab=mirror}
C {lab_pin.sym} 1060 1230 0 1 {name=l_ML1_D lab=mirror}
C {lab_pin.sym} 1060 1200 0 1 {name=l_ML1_B lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1200 0 0 {name=ML2 w=2u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l_ML2_S lab=vdda}
C {lab_pin.sym} 1540 1200 0 0 {name=l_ML2_G lab=mirror}
C {lab_pin.sym} 1580 1230 0 1 {name=l_ML2_D lab=idle}
C {lab_pin.sym} 1580 1200 0 1 {name=l_ML2_B lab=vdda}
C {sg13g2_pr/cap_cpara.sym} 2080 1200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 1170 0 1 {name=l_CW1_P lab=sink}
C {lab_pin.sym} 2080 1230 0 1 {name=l_CW1_M lab=vss}
T {short local net} 2020 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 1 {name=l_CW2_P lab=source}
C {lab_pin.sym} 2600 1230 0 1 {name=l_CW2_M lab=vss}
T {short local net} 2540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l_CW3_P lab=idle}
C {lab_pin.sym} 0 1530 0 1 {name=l_CW3_M lab=vss}
T {local net to the buffer} -60 1560 0 0 0.2 0.2 {}
