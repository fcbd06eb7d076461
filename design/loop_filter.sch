v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 90 0 0 {name=p4 lab=preset}
C {ipin.sym} -400 120 0 0 {name=p5 lab=pd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=66.6u l=66.6u m=6 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_P lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_M lab=vdda}
T {6 x 6.67 pF, each under the 8 pF cell limit. To vdda, so vctrl rides on supply ripple as the ring's loads do} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPD w=10u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l_MPD_S lab=vdda}
C {lab_pin.sym} 500 0 0 0 {name=l_MPD_G lab=pd}
C {lab_pin.sym} 540 30 0 1 {name=l_MPD_D lab=top}
C {lab_pin.sym} 540 0 0 1 {name=l_MPD_B lab=vdda}
T {drops about 20 mV at the preset current} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPT w=10u l=0.13u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l_MPT_S lab=top}
C {lab_pin.sym} 1020 0 0 0 {name=l_MPT_G lab=presetb}
C {lab_pin.sym} 1060 30 0 1 {name=l_MPT_D lab=load}
C {lab_pin.sym} 1060 0 0 1 {name=l_MPT_B lab=vdda}
T {turns the load off, so the clamp draws no current} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPL w=1.95u l=0.3u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l_MPL_S lab=load}
C {lab_pin.sym} 1540 0 0 0 {name=l_MPL_G lab=vctrl}
C {lab_pin.sym} 1580 30 0 1 {name=l_MPL_D lab=diode}
C {lab_pin.sym} 1580 0 0 1 {name=l_MPL_B lab=vdda}
T {ring load unit, 100 of them give the gm for 160 ns settling} 1500 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MSW w=10u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l_MSW_S lab=diode}
C {lab_pin.sym} 2060 0 0 0 {name=l_MSW_G lab=presetb}
C {lab_pin.sym} 2100 30 0 1 {name=l_MSW_D lab=vctrl}
C {lab_pin.sym} 2100 0 0 1 {name=l_MSW_B lab=vdda}
T {inside the diode loop, so its drop costs no gm} 2020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_MCL_D lab=diode}
C {lab_pin.sym} -20 300 0 0 {name=l_MCL_G lab=presetb}
C {lab_pin.sym} 20 330 0 1 {name=l_MCL_S lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l_MCL_B lab=vss}
T {holds MSW source low when off, which cuts its leakage} -60 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 300 0 0 {name=R1 model=rppd w=2u l=3u b=0 m=1 body=vss spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l_R1_P lab=vctrl}
C {lab_pin.sym} 520 330 0 1 {name=l_R1_M lab=sink}
T {sets the preset overdrive, 0.57 V and 0.67 mA at typical, near the middle of the bands' usable range} 460 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MEN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 270 0 1 {name=l_MEN_D lab=sink}
C {lab_pin.sym} 1020 300 0 0 {name=l_MEN_G lab=preset}
C {lab_pin.sym} 1060 330 0 1 {name=l_MEN_S lab=presetb}
C {lab_pin.sym} 1060 300 0 1 {name=l_MEN_B lab=vss}
T {source on presetb, so it is reverse-biased when off} 980 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=MIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l_MIP_S lab=vdda}
C {lab_pin.sym} 1540 300 0 0 {name=l_MIP_G lab=preset}
C {lab_pin.sym} 1580 330 0 1 {name=l_MIP_D lab=presetb}
C {lab_pin.sym} 1580 300 0 1 {name=l_MIP_B lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=MIN w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 270 0 1 {name=l_MIN_D lab=presetb}
C {lab_pin.sym} 2060 300 0 0 {name=l_MIN_G lab=preset}
C {lab_pin.sym} 2100 330 0 1 {name=l_MIN_S lab=vss}
C {lab_pin.sym} 2100 300 0 1 {name=l_MIN_B lab=vss}
T {carries the preset current with MEN} 2020 360 0 0 0.2 0.2 {}
