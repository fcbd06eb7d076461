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
C {ipin.sym} -400 240 0 0 {name=p9 lab=t0}
C {ipin.sym} -400 270 0 0 {name=p10 lab=t1}
C {ipin.sym} -400 300 0 0 {name=p11 lab=t2}
C {ipin.sym} -400 330 0 0 {name=p12 lab=t3}
C {ipin.sym} -400 360 0 0 {name=p13 lab=t4}
C {ipin.sym} -400 390 0 0 {name=p14 lab=t5}
C {ipin.sym} -400 420 0 0 {name=p15 lab=t6}
C {ipin.sym} -400 450 0 0 {name=p16 lab=t0n}
C {ipin.sym} -400 480 0 0 {name=p17 lab=t1n}
C {ipin.sym} -400 510 0 0 {name=p18 lab=t2n}
C {ipin.sym} -400 540 0 0 {name=p19 lab=t3n}
C {ipin.sym} -400 570 0 0 {name=p20 lab=t4n}
C {ipin.sym} -400 600 0 0 {name=p21 lab=t5n}
C {ipin.sym} -400 630 0 0 {name=p22 lab=t6n}
C {ipin.sym} -400 660 0 0 {name=p23 lab=r1}
C {ipin.sym} -400 690 0 0 {name=p24 lab=r0}
C {ipin.sym} -400 720 0 0 {name=p25 lab=pd}
T {t0n to t6n are unused: the copy switches sit under their legs only, as the ring's tail switches do.} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD w=10u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_MPD_S lab=vdda}
C {lab_pin.sym} -20 0 0 0 {name=l_MPD_G lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l_MPD_D lab=psrc}
C {lab_pin.sym} 20 0 0 1 {name=l_MPD_B lab=vdda}
T {feeds the whole pump, drop under 5 mV at band 7} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MND w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_MND_D lab=ncas}
C {lab_pin.sym} 500 0 0 0 {name=l_MND_G lab=pd}
C {lab_pin.sym} 540 30 0 1 {name=l_MND_S lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l_MND_B lab=vss}
T {holds the reference off in power-down} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MIPP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MIPP_S lab=vdda}
C {lab_pin.sym} 1020 0 0 0 {name=l_MIPP_G lab=pd}
C {lab_pin.sym} 1060 30 0 1 {name=l_MIPP_D lab=pdb}
C {lab_pin.sym} 1060 0 0 1 {name=l_MIPP_B lab=vdda}
T {pd inverter} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MIPN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_MIPN_D lab=pdb}
C {lab_pin.sym} 1540 0 0 0 {name=l_MIPN_G lab=pd}
C {lab_pin.sym} 1580 30 0 1 {name=l_MIPN_S lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l_MIPN_B lab=vss}
T {pd inverter} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPU w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l_MPU_S lab=vdda}
C {lab_pin.sym} 2060 0 0 0 {name=l_MPU_G lab=pdb}
C {lab_pin.sym} 2100 30 0 1 {name=l_MPU_D lab=pref}
C {lab_pin.sym} 2100 0 0 1 {name=l_MPU_B lab=vdda}
T {holds the DN source off in power-down, even with vbn up} 2020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPT w=2u l=1u ng=1 m=70 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l_MPT_S lab=psrc}
C {lab_pin.sym} 2580 0 0 0 {name=l_MPT_G lab=gp}
C {lab_pin.sym} 2620 30 0 1 {name=l_MPT_D lab=cd}
C {lab_pin.sym} 2620 0 0 1 {name=l_MPT_B lab=vdda}
T {carries the quarter-scale copy, 70 units against MPA set x(12) for f_n near 0.85 MHz} 2540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MPA_S lab=psrc}
C {lab_pin.sym} -20 300 0 0 {name=l_MPA_G lab=gp}
C {lab_pin.sym} 20 330 0 1 {name=l_MPA_D lab=ncas}
C {lab_pin.sym} 20 300 0 1 {name=l_MPA_B lab=vdda}
T {one unit, I_D/280 into the reference} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=MPR w=12.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l_MPR_D lab=cd}
C {lab_pin.sym} 500 300 0 0 {name=l_MPR_G lab=vdda}
C {lab_pin.sym} 540 330 0 1 {name=l_MPR_S lab=ct}
C {lab_pin.sym} 540 300 0 1 {name=l_MPR_B lab=vss}
T {quarter of the ring pair, gate at vdda, so ct sits where the ring tail sits} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MC0 w=1u l=0.5u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l_MC0_D lab=ct}
C {lab_pin.sym} 1020 300 0 0 {name=l_MC0_G lab=vbn}
C {lab_pin.sym} 1060 330 0 1 {name=l_MC0_S lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l_MC0_B lab=vss}
T {base copy, half-width tail unit, m = 12/2} 980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MC1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l_MC1_D lab=ct}
C {lab_pin.sym} 1540 300 0 0 {name=l_MC1_G lab=vbn}
C {lab_pin.sym} 1580 330 0 1 {name=l_MC1_S lab=cs0}
C {lab_pin.sym} 1580 300 0 1 {name=l_MC1_B lab=vss}
T {slice t0 copy, m = 2/2} 1500 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l_MS1_D lab=cs0}
C {lab_pin.sym} 2060 300 0 0 {name=l_MS1_G lab=t0}
C {lab_pin.sym} 2100 330 0 1 {name=l_MS1_S lab=vss}
C {lab_pin.sym} 2100 300 0 1 {name=l_MS1_B lab=vss}
T {slice t0 switch, a quarter of the ring's 2 um a unit, same drop} 2020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MC2 w=1u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l_MC2_D lab=ct}
C {lab_pin.sym} 2580 300 0 0 {name=l_MC2_G lab=vbn}
C {lab_pin.sym} 2620 330 0 1 {name=l_MC2_S lab=cs1}
C {lab_pin.sym} 2620 300 0 1 {name=l_MC2_B lab=vss}
T {slice t1 copy, m = 4/2} 2540 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MS2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MS2_D lab=cs1}
C {lab_pin.sym} -20 600 0 0 {name=l_MS2_G lab=t1}
C {lab_pin.sym} 20 630 0 1 {name=l_MS2_S lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l_MS2_B lab=vss}
T {slice t1 switch, a quarter of the ring's 2 um a unit, same drop} -60 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MC3 w=1u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l_MC3_D lab=ct}
C {lab_pin.sym} 500 600 0 0 {name=l_MC3_G lab=vbn}
C {lab_pin.sym} 540 630 0 1 {name=l_MC3_S lab=cs2}
C {lab_pin.sym} 540 600 0 1 {name=l_MC3_B lab=vss}
T {slice t2 copy, m = 4/2} 460 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MS3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l_MS3_D lab=cs2}
C {lab_pin.sym} 1020 600 0 0 {name=l_MS3_G lab=t2}
C {lab_pin.sym} 1060 630 0 1 {name=l_MS3_S lab=vss}
C {lab_pin.sym} 1060 600 0 1 {name=l_MS3_B lab=vss}
T {slice t2 switch, a quarter of the ring's 2 um a unit, same drop} 980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 600 0 0 {name=MC4 w=1u l=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 570 0 1 {name=l_MC4_D lab=ct}
C {lab_pin.sym} 1540 600 0 0 {name=l_MC4_G lab=vbn}
C {lab_pin.sym} 1580 630 0 1 {name=l_MC4_S lab=cs3}
C {lab_pin.sym} 1580 600 0 1 {name=l_MC4_B lab=vss}
T {slice t3 copy, m = 6/2} 1500 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=MS4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l_MS4_D lab=cs3}
C {lab_pin.sym} 2060 600 0 0 {name=l_MS4_G lab=t3}
C {lab_pin.sym} 2100 630 0 1 {name=l_MS4_S lab=vss}
C {lab_pin.sym} 2100 600 0 1 {name=l_MS4_B lab=vss}
T {slice t3 switch, a quarter of the ring's 2 um a unit, same drop} 2020 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 600 0 0 {name=MC5 w=1u l=0.5u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l_MC5_D lab=ct}
C {lab_pin.sym} 2580 600 0 0 {name=l_MC5_G lab=vbn}
C {lab_pin.sym} 2620 630 0 1 {name=l_MC5_S lab=cs4}
C {lab_pin.sym} 2620 600 0 1 {name=l_MC5_B lab=vss}
T {slice t4 copy, m = 6/2} 2540 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS5 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l_MS5_D lab=cs4}
C {lab_pin.sym} -20 900 0 0 {name=l_MS5_G lab=t4}
C {lab_pin.sym} 20 930 0 1 {name=l_MS5_S lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l_MS5_B lab=vss}
T {slice t4 switch, a quarter of the ring's 2 um a unit, same drop} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 900 0 0 {name=MC6 w=1u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 870 0 1 {name=l_MC6_D lab=ct}
C {lab_pin.sym} 500 900 0 0 {name=l_MC6_G lab=vbn}
C {lab_pin.sym} 540 930 0 1 {name=l_MC6_S lab=cs5}
C {lab_pin.sym} 540 900 0 1 {name=l_MC6_B lab=vss}
T {slice t5 copy, m = 8/2} 460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=MS6 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l_MS6_D lab=cs5}
C {lab_pin.sym} 1020 900 0 0 {name=l_MS6_G lab=t5}
C {lab_pin.sym} 1060 930 0 1 {name=l_MS6_S lab=vss}
C {lab_pin.sym} 1060 900 0 1 {name=l_MS6_B lab=vss}
T {slice t5 switch, a quarter of the ring's 2 um a unit, same drop} 980 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=MC7 w=1u l=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 870 0 1 {name=l_MC7_D lab=ct}
C {lab_pin.sym} 1540 900 0 0 {name=l_MC7_G lab=vbn}
C {lab_pin.sym} 1580 930 0 1 {name=l_MC7_S lab=cs6}
C {lab_pin.sym} 1580 900 0 1 {name=l_MC7_B lab=vss}
T {slice t6 copy, m = 8/2} 1500 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 900 0 0 {name=MS7 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=l_MS7_D lab=cs6}
C {lab_pin.sym} 2060 900 0 0 {name=l_MS7_G lab=t6}
C {lab_pin.sym} 2100 930 0 1 {name=l_MS7_S lab=vss}
C {lab_pin.sym} 2100 900 0 1 {name=l_MS7_B lab=vss}
T {slice t6 switch, a quarter of the ring's 2 um a unit, same drop} 2020 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 900 0 0 {name=MRA1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l_MRA1_D lab=ra}
C {lab_pin.sym} 2580 900 0 0 {name=l_MRA1_G lab=cd}
C {lab_pin.sym} 2620 930 0 1 {name=l_MRA1_S lab=rt}
C {lab_pin.sym} 2620 900 0 1 {name=l_MRA1_B lab=vss}
T {long pair for a low offset} 2540 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MRA2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_MRA2_D lab=gp}
C {lab_pin.sym} -20 1200 0 0 {name=l_MRA2_G lab=vctrl}
C {lab_pin.sym} 20 1230 0 1 {name=l_MRA2_S lab=rt}
C {lab_pin.sym} 20 1200 0 1 {name=l_MRA2_B lab=vss}
T {as MRA1} -60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=MRL1 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l_MRL1_S lab=psrc}
C {lab_pin.sym} 500 1200 0 0 {name=l_MRL1_G lab=ra}
C {lab_pin.sym} 540 1230 0 1 {name=l_MRL1_D lab=ra}
C {lab_pin.sym} 540 1200 0 1 {name=l_MRL1_B lab=vdda}
T {mirror load} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MRL2 w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l_MRL2_S lab=psrc}
C {lab_pin.sym} 1020 1200 0 0 {name=l_MRL2_G lab=ra}
C {lab_pin.sym} 1060 1230 0 1 {name=l_MRL2_D lab=gp}
C {lab_pin.sym} 1060 1200 0 1 {name=l_MRL2_B lab=vdda}
T {as MRL1} 980 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=MRT w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 1 {name=l_MRT_D lab=rt}
C {lab_pin.sym} 1540 1200 0 0 {name=l_MRT_G lab=vbn}
C {lab_pin.sym} 1580 1230 0 1 {name=l_MRT_S lab=vss}
C {lab_pin.sym} 1580 1200 0 1 {name=l_MRT_B lab=vss}
T {tail from vbn, so the loop has no zero-current state} 1500 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MN0 w=1u l=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l_MN0_D lab=nref}
C {lab_pin.sym} 2060 1200 0 0 {name=l_MN0_G lab=nref}
C {lab_pin.sym} 2100 1230 0 1 {name=l_MN0_S lab=vss}
C {lab_pin.sym} 2100 1200 0 1 {name=l_MN0_B lab=vss}
T {reference diode, 8 leg units} 2020 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1200 0 0 {name=MK0 w=1u l=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l_MK0_D lab=ncas}
C {lab_pin.sym} 2580 1200 0 0 {name=l_MK0_G lab=ncas}
C {lab_pin.sym} 2620 1230 0 1 {name=l_MK0_S lab=nref}
C {lab_pin.sym} 2620 1200 0 1 {name=l_MK0_B lab=vss}
T {stacked diode, sets the leg cascodes so every leg drain sits at nref} 2540 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MI1P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l_MI1P_S lab=psrc}
C {lab_pin.sym} -20 1500 0 0 {name=l_MI1P_G lab=r1}
C {lab_pin.sym} 20 1530 0 1 {name=l_MI1P_D lab=r1n}
C {lab_pin.sym} 20 1500 0 1 {name=l_MI1P_B lab=vdda}
T {r1 inverter} -60 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1500 0 0 {name=MI1N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1470 0 1 {name=l_MI1N_D lab=r1n}
C {lab_pin.sym} 500 1500 0 0 {name=l_MI1N_G lab=r1}
C {lab_pin.sym} 540 1530 0 1 {name=l_MI1N_S lab=vss}
C {lab_pin.sym} 540 1500 0 1 {name=l_MI1N_B lab=vss}
T {r1 inverter} 460 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1500 0 0 {name=MI0P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MI0P_S lab=psrc}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MI0P_G lab=r0}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MI0P_D lab=r0n}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MI0P_B lab=vdda}
T {r0 inverter} 980 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=MI0N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 1 {name=l_MI0N_D lab=r0n}
C {lab_pin.sym} 1540 1500 0 0 {name=l_MI0N_G lab=r0}
C {lab_pin.sym} 1580 1530 0 1 {name=l_MI0N_S lab=vss}
C {lab_pin.sym} 1580 1500 0 1 {name=l_MI0N_B lab=vss}
T {r0 inverter} 1500 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1500 0 0 {name=MLU0 w=1u l=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 1 {name=l_MLU0_D lab=lu0}
C {lab_pin.sym} 2060 1500 0 0 {name=l_MLU0_G lab=nref}
C {lab_pin.sym} 2100 1530 0 1 {name=l_MLU0_S lab=vss}
C {lab_pin.sym} 2100 1500 0 1 {name=l_MLU0_B lab=vss}
T {UP sink, 10 units for N = 12} 2020 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1500 0 0 {name=MKU0 w=1u l=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l_MKU0_D lab=sink}
C {lab_pin.sym} 2580 1500 0 0 {name=l_MKU0_G lab=ncas}
C {lab_pin.sym} 2620 1530 0 1 {name=l_MKU0_S lab=lu0}
C {lab_pin.sym} 2620 1500 0 1 {name=l_MKU0_B lab=vss}
T {cascode, holds the leg drain at nref} 2540 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MLU1 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l_MLU1_D lab=lu1}
C {lab_pin.sym} -20 1800 0 0 {name=l_MLU1_G lab=nref}
C {lab_pin.sym} 20 1830 0 1 {name=l_MLU1_S lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l_MLU1_B lab=vss}
T {2 more units for N = 10 and 8} -60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1800 0 0 {name=MKU1 w=1u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l_MKU1_D lab=cu1}
C {lab_pin.sym} 500 1800 0 0 {name=l_MKU1_G lab=ncas}
C {lab_pin.sym} 540 1830 0 1 {name=l_MKU1_S lab=lu1}
C {lab_pin.sym} 540 1800 0 1 {name=l_MKU1_B lab=vss}
T {cascode} 460 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=MSU1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l_MSU1_D lab=sink}
C {lab_pin.sym} 1020 1800 0 0 {name=l_MSU1_G lab=r1n}
C {lab_pin.sym} 1060 1830 0 1 {name=l_MSU1_S lab=cu1}
C {lab_pin.sym} 1060 1800 0 1 {name=l_MSU1_B lab=vss}
T {on for r1 = 0} 980 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=MLU2 w=1u l=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 1 {name=l_MLU2_D lab=lu2}
C {lab_pin.sym} 1540 1800 0 0 {name=l_MLU2_G lab=nref}
C {lab_pin.sym} 1580 1830 0 1 {name=l_MLU2_S lab=vss}
C {lab_pin.sym} 1580 1800 0 1 {name=l_MLU2_B lab=vss}
T {3 more units for N = 8} 1500 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1800 0 0 {name=MKU2 w=1u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l_MKU2_D lab=cu2}
C {lab_pin.sym} 2060 1800 0 0 {name=l_MKU2_G lab=ncas}
C {lab_pin.sym} 2100 1830 0 1 {name=l_MKU2_S lab=lu2}
C {lab_pin.sym} 2100 1800 0 1 {name=l_MKU2_B lab=vss}
T {cascode} 2020 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1800 0 0 {name=MSU2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l_MSU2_D lab=du2}
C {lab_pin.sym} 2580 1800 0 0 {name=l_MSU2_G lab=r1n}
C {lab_pin.sym} 2620 1830 0 1 {name=l_MSU2_S lab=cu2}
C {lab_pin.sym} 2620 1800 0 1 {name=l_MSU2_B lab=vss}
T {on for r1 = 0} 2540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MSU3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l_MSU3_D lab=sink}
C {lab_pin.sym} -20 2100 0 0 {name=l_MSU3_G lab=r0n}
C {lab_pin.sym} 20 2130 0 1 {name=l_MSU3_S lab=du2}
C {lab_pin.sym} 20 2100 0 1 {name=l_MSU3_B lab=vss}
T {and r0 = 0} -60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MLB0 w=1u l=4u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l_MLB0_D lab=lb0}
C {lab_pin.sym} 500 2100 0 0 {name=l_MLB0_G lab=nref}
C {lab_pin.sym} 540 2130 0 1 {name=l_MLB0_S lab=vss}
C {lab_pin.sym} 540 2100 0 1 {name=l_MLB0_B lab=vss}
T {DN reference, 10 units for N = 12} 460 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=MKB0 w=1u l=1u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2070 0 1 {name=l_MKB0_D lab=pref}
C {lab_pin.sym} 1020 2100 0 0 {name=l_MKB0_G lab=ncas}
C {lab_pin.sym} 1060 2130 0 1 {name=l_MKB0_S lab=lb0}
C {lab_pin.sym} 1060 2100 0 1 {name=l_MKB0_B lab=vss}
T {cascode, holds the leg drain at nref} 980 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=MLB1 w=1u l=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 1 {name=l_MLB1_D lab=lb1}
C {lab_pin.sym} 1540 2100 0 0 {name=l_MLB1_G lab=nref}
C {lab_pin.sym} 1580 2130 0 1 {name=l_MLB1_S lab=vss}
C {lab_pin.sym} 1580 2100 0 1 {name=l_MLB1_B lab=vss}
T {2 more units for N = 10 and 8} 1500 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2100 0 0 {name=MKB1 w=1u l=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 1 {name=l_MKB1_D lab=cb1}
C {lab_pin.sym} 2060 2100 0 0 {name=l_MKB1_G lab=ncas}
C {lab_pin.sym} 2100 2130 0 1 {name=l_MKB1_S lab=lb1}
C {lab_pin.sym} 2100 2100 0 1 {name=l_MKB1_B lab=vss}
T {cascode} 2020 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2100 0 0 {name=MSB1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2070 0 1 {name=l_MSB1_D lab=pref}
C {lab_pin.sym} 2580 2100 0 0 {name=l_MSB1_G lab=r1n}
C {lab_pin.sym} 2620 2130 0 1 {name=l_MSB1_S lab=cb1}
C {lab_pin.sym} 2620 2100 0 1 {name=l_MSB1_B lab=vss}
T {on for r1 = 0} 2540 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MLB2 w=1u l=4u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l_MLB2_D lab=lb2}
C {lab_pin.sym} -20 2400 0 0 {name=l_MLB2_G lab=nref}
C {lab_pin.sym} 20 2430 0 1 {name=l_MLB2_S lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l_MLB2_B lab=vss}
T {3 more units for N = 8} -60 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=MKB2 w=1u l=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l_MKB2_D lab=cb2}
C {lab_pin.sym} 500 2400 0 0 {name=l_MKB2_G lab=ncas}
C {lab_pin.sym} 540 2430 0 1 {name=l_MKB2_S lab=lb2}
C {lab_pin.sym} 540 2400 0 1 {name=l_MKB2_B lab=vss}
T {cascode} 460 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2400 0 0 {name=MSB2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l_MSB2_D lab=db2}
C {lab_pin.sym} 1020 2400 0 0 {name=l_MSB2_G lab=r1n}
C {lab_pin.sym} 1060 2430 0 1 {name=l_MSB2_S lab=cb2}
C {lab_pin.sym} 1060 2400 0 1 {name=l_MSB2_B lab=vss}
T {on for r1 = 0} 980 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2400 0 0 {name=MSB3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 1 {name=l_MSB3_D lab=pref}
C {lab_pin.sym} 1540 2400 0 0 {name=l_MSB3_G lab=r0n}
C {lab_pin.sym} 1580 2430 0 1 {name=l_MSB3_S lab=db2}
C {lab_pin.sym} 1580 2400 0 1 {name=l_MSB3_B lab=vss}
T {and r0 = 0} 1500 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2400 0 0 {name=MP1 w=2u l=8u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 1 {name=l_MP1_S lab=vdda}
C {lab_pin.sym} 2060 2400 0 0 {name=l_MP1_G lab=pref}
C {lab_pin.sym} 2100 2430 0 1 {name=l_MP1_D lab=pref}
C {lab_pin.sym} 2100 2400 0 1 {name=l_MP1_B lab=vdda}
T {DN mirror diode, long for output resistance} 2020 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=MPS w=2u l=8u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 1 {name=l_MPS_S lab=vdda}
C {lab_pin.sym} 2580 2400 0 0 {name=l_MPS_G lab=pref}
C {lab_pin.sym} 2620 2430 0 1 {name=l_MPS_D lab=source}
C {lab_pin.sym} 2620 2400 0 1 {name=l_MPS_B lab=vdda}
T {DN source, 1:1 with MP1} 2540 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MUP w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l_MUP_D lab=vctrl}
C {lab_pin.sym} -20 2700 0 0 {name=l_MUP_G lab=up}
C {lab_pin.sym} 20 2730 0 1 {name=l_MUP_S lab=sink}
C {lab_pin.sym} 20 2700 0 1 {name=l_MUP_B lab=vss}
T {short, under 10 mV at 15 units} -60 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MUI w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l_MUI_D lab=idle}
C {lab_pin.sym} 500 2700 0 0 {name=l_MUI_G lab=upb}
C {lab_pin.sym} 540 2730 0 1 {name=l_MUI_S lab=sink}
C {lab_pin.sym} 540 2700 0 1 {name=l_MUI_B lab=vss}
T {as MUP} 460 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2700 0 0 {name=MDP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 1 {name=l_MDP_S lab=source}
C {lab_pin.sym} 1020 2700 0 0 {name=l_MDP_G lab=dnb}
C {lab_pin.sym} 1060 2730 0 1 {name=l_MDP_D lab=vctrl}
C {lab_pin.sym} 1060 2700 0 1 {name=l_MDP_B lab=vdda}
T {same width as MUP, so the switching charge nearly cancels} 980 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2700 0 0 {name=MDI w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 1 {name=l_MDI_S lab=source}
C {lab_pin.sym} 1540 2700 0 0 {name=l_MDI_G lab=dn}
C {lab_pin.sym} 1580 2730 0 1 {name=l_MDI_D lab=idle}
C {lab_pin.sym} 1580 2700 0 1 {name=l_MDI_B lab=vdda}
T {as MDP} 1500 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2700 0 0 {name=MBI1 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 1 {name=l_MBI1_D lab=bm}
C {lab_pin.sym} 2060 2700 0 0 {name=l_MBI1_G lab=vctrl}
C {lab_pin.sym} 2100 2730 0 1 {name=l_MBI1_S lab=bt}
C {lab_pin.sym} 2100 2700 0 1 {name=l_MBI1_B lab=vss}
T {long pair for a low offset} 2020 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2700 0 0 {name=MBI2 w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 1 {name=l_MBI2_D lab=idle}
C {lab_pin.sym} 2580 2700 0 0 {name=l_MBI2_G lab=idle}
C {lab_pin.sym} 2620 2730 0 1 {name=l_MBI2_S lab=bt}
C {lab_pin.sym} 2620 2700 0 1 {name=l_MBI2_B lab=vss}
T {as MBI1, output fed back} 2540 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MBL1 w=2u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l_MBL1_S lab=psrc}
C {lab_pin.sym} -20 3000 0 0 {name=l_MBL1_G lab=bm}
C {lab_pin.sym} 20 3030 0 1 {name=l_MBL1_D lab=bm}
C {lab_pin.sym} 20 3000 0 1 {name=l_MBL1_B lab=vdda}
T {mirror load} -60 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MBL2 w=2u l=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l_MBL2_S lab=psrc}
C {lab_pin.sym} 500 3000 0 0 {name=l_MBL2_G lab=bm}
C {lab_pin.sym} 540 3030 0 1 {name=l_MBL2_D lab=idle}
C {lab_pin.sym} 540 3000 0 1 {name=l_MBL2_B lab=vdda}
T {as MBL1} 460 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MBT w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l_MBT_D lab=bt}
C {lab_pin.sym} 1020 3000 0 0 {name=l_MBT_G lab=vbn}
C {lab_pin.sym} 1060 3030 0 1 {name=l_MBT_S lab=vss}
C {lab_pin.sym} 1060 3000 0 1 {name=l_MBT_B lab=vss}
T {one tail unit, over twice the N = 8 pump at band 7} 980 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CC model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l_CC_P lab=gp}
C {lab_pin.sym} 0 3330 0 1 {name=l_CC_M lab=cd}
T {0.34 pF Miller, regulator settles in about 15 ns} -60 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 3270 0 1 {name=l_CW1_P lab=cd}
C {lab_pin.sym} 520 3330 0 1 {name=l_CW1_M lab=vss}
T {route over the 25 copy devices} 460 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 3270 0 1 {name=l_CW2_P lab=ct}
C {lab_pin.sym} 1040 3330 0 1 {name=l_CW2_M lab=vss}
T {as cd} 980 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3300 0 0 {name=CW3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1560 3270 0 1 {name=l_CW3_P lab=gp}
C {lab_pin.sym} 1560 3330 0 1 {name=l_CW3_M lab=vss}
T {route over the 70 MPT units} 1500 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 3300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 3270 0 1 {name=l_CW4_P lab=sink}
C {lab_pin.sym} 2080 3330 0 1 {name=l_CW4_M lab=vss}
T {short local net} 2020 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 3300 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 3270 0 1 {name=l_CW5_P lab=source}
C {lab_pin.sym} 2600 3330 0 1 {name=l_CW5_M lab=vss}
T {short local net} 2540 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l_CW6_P lab=idle}
C {lab_pin.sym} 0 3630 0 1 {name=l_CW6_M lab=vss}
T {local net to the buffer} -60 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 3600 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 3570 0 1 {name=l_CW7_P lab=ncas}
C {lab_pin.sym} 520 3630 0 1 {name=l_CW7_M lab=vss}
T {gates of the cascodes} 460 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3600 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 3570 0 1 {name=l_CW8_P lab=nref}
C {lab_pin.sym} 1040 3630 0 1 {name=l_CW8_M lab=vss}
T {gates of the legs} 980 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3600 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 3570 0 1 {name=l_CW9_P lab=pref}
C {lab_pin.sym} 1560 3630 0 1 {name=l_CW9_M lab=vss}
T {gates of MP1 and MPS} 1500 3660 0 0 0.2 0.2 {}
