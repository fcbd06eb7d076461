v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -560 -440 0 0 0.3 0.3 {}
C {iopin.sym} -520 -390 0 0 {name=p1 lab=vddd}
C {iopin.sym} -520 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=ref}
C {ipin.sym} -500 -290 0 0 {name=p4 lab=fb}
C {ipin.sym} -500 -260 0 0 {name=p5 lab=pfd_en}
C {opin.sym} -460 -220 0 0 {name=p6 lab=up}
C {opin.sym} -460 -190 0 0 {name=p7 lab=upb}
C {opin.sym} -460 -160 0 0 {name=p8 lab=dn}
C {opin.sym} -460 -130 0 0 {name=p9 lab=dnb}
C {opin.sym} -460 -70 0 0 {name=p80 lab=up2}
C {opin.sym} -460 -40 0 0 {name=p81 lab=up2b}
C {opin.sym} -460 -10 0 0 {name=p82 lab=dn2}
C {opin.sym} -460 20 0 0 {name=p83 lab=dn2b}
C {opin.sym} -460 -100 0 0 {name=p36 lab=phase_ok}

T {UP FLIP-FLOP} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -360 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -380 0 0 {name=p10 lab=ref}
C {lab_pin.sym} -90 -360 0 0 {name=p11 lab=vddd}
C {lab_pin.sym} -90 -340 0 0 {name=p12 lab=reset_n}
C {lab_pin.sym} 90 -380 2 0 {name=p13 lab=up_q}
C {lab_pin.sym} 90 -360 2 0 {name=p14 lab=up_qn}
T {kit cell, D tied high} -70 -410 0 0 0.2 0.2 {}

T {DN FLIP-FLOP} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -160 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -180 0 0 {name=p15 lab=fb}
C {lab_pin.sym} -90 -160 0 0 {name=p16 lab=vddd}
C {lab_pin.sym} -90 -140 0 0 {name=p17 lab=reset_n}
C {lab_pin.sym} 90 -180 2 0 {name=p18 lab=dn_q}
C {lab_pin.sym} 90 -160 2 0 {name=p19 lab=dn_qn}
T {kit cell, D tied high} -70 -210 0 0 0.2 0.2 {}

T {RESET} 260 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 380 -340 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 300 -380 0 0 {name=p20 lab=up_q}
C {lab_pin.sym} 300 -340 0 0 {name=p21 lab=dn_q}
C {lab_pin.sym} 300 -300 0 0 {name=p22 lab=pfd_en_n}
C {lab_pin.sym} 460 -340 2 0 {name=p23 lab=reset_n}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 680 -340 0 0 {name=x5 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 600 -380 0 0 {name=p84 lab=dn_q}
C {lab_pin.sym} 600 -340 0 0 {name=p85 lab=up_q}
C {lab_pin.sym} 600 -300 0 0 {name=p86 lab=pfd_en_n}
C {lab_pin.sym} 760 -340 2 0 {name=p87 lab=reset_dummy}
T {a21oi_2 dummy with its A inputs swapped, so that up_q and dn_q each see
one upper and one lower input of the nmos stack. With one gate alone, UP
firing alone was 9 ps faster than DN at ss.} 560 -280 0 0 0.2 0.2 {}
T {a21oi_2, one stage and no added delay. The flip-flop's own
reset-to-Q time already gives a reset pulse of 290 ps at ff
and 580 ps at ss, so the reset path is kept as short as the
cells allow.} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 -160 0 0 {name=x4 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 -160 0 0 {name=p24 lab=pfd_en}
C {lab_pin.sym} 420 -160 2 0 {name=p25 lab=pfd_en_n}
T {inv_1, static enable} 340 -130 0 0 0.2 0.2 {}

T {SWITCH DRIVERS} 1300 -440 0 0 0.3 0.3 {}
T {Each switch pair is driven from Q alone. A buffer feeds an inverter and an always-on transmission gate of equal
delay, a weak cross-coupled pair holds their outputs complementary, and equal output inverters drive the switches, so
that the true and complement lines cross together with like edges at both ends of the pulse. The main pump and the
second pump in the replica bias have output inverters of their own, so that the second pump's wiring never loads the
main pump's switch nets. Q_N is left open, because it leads Q by one inverter inside the flip-flop.} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -300 0 0 {name=MUBN w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -330 0 1 {name=l_MUBN_T lab=up_s}
C {lab_pin.sym} 2140 -300 0 0 {name=l_MUBN_G lab=up_q}
C {lab_pin.sym} 2180 -270 0 1 {name=l_MUBN_D lab=vss}
C {lab_pin.sym} 2180 -300 0 1 {name=l_MUBN_B lab=vss}
T {0.74/2.2 um, the only load on Q besides the reset gate and the sampler, so the reset pulse stays short} 2120 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -300 0 0 {name=MUBP w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -330 0 1 {name=l_MUBP_T lab=vddd}
C {lab_pin.sym} 2340 -300 0 0 {name=l_MUBP_G lab=up_q}
C {lab_pin.sym} 2380 -270 0 1 {name=l_MUBP_D lab=up_s}
C {lab_pin.sym} 2380 -300 0 1 {name=l_MUBP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -300 0 0 {name=MUIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l_MUIN_T lab=up_i}
C {lab_pin.sym} 1340 -300 0 0 {name=l_MUIN_G lab=up_s}
C {lab_pin.sym} 1380 -270 0 1 {name=l_MUIN_D lab=vss}
C {lab_pin.sym} 1380 -300 0 1 {name=l_MUIN_B lab=vss}
T {0.6/1.8 um, pmos three times the nmos so that rise and fall are alike} 1320 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=MUIP w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -330 0 1 {name=l_MUIP_T lab=vddd}
C {lab_pin.sym} 1540 -300 0 0 {name=l_MUIP_G lab=up_s}
C {lab_pin.sym} 1580 -270 0 1 {name=l_MUIP_D lab=up_i}
C {lab_pin.sym} 1580 -300 0 1 {name=l_MUIP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -300 0 0 {name=MUTN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 1 {name=l_MUTN_T lab=up_s}
C {lab_pin.sym} 1740 -300 0 0 {name=l_MUTN_G lab=vddd}
C {lab_pin.sym} 1780 -270 0 1 {name=l_MUTN_D lab=up_t}
C {lab_pin.sym} 1780 -300 0 1 {name=l_MUTN_B lab=vss}
T {0.6/1.2 um, always on, as fast as the inverter beside it at both edges} 1720 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MUTP w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -330 0 1 {name=l_MUTP_T lab=up_t}
C {lab_pin.sym} 1940 -300 0 0 {name=l_MUTP_G lab=vss}
C {lab_pin.sym} 1980 -270 0 1 {name=l_MUTP_D lab=up_s}
C {lab_pin.sym} 1980 -300 0 1 {name=l_MUTP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -180 0 0 {name=MUL1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -210 0 1 {name=l_MUL1N_T lab=up_t}
C {lab_pin.sym} 1340 -180 0 0 {name=l_MUL1N_G lab=up_i}
C {lab_pin.sym} 1380 -150 0 1 {name=l_MUL1N_D lab=vss}
C {lab_pin.sym} 1380 -180 0 1 {name=l_MUL1N_B lab=vss}
T {0.3/0.9 um, weak cross-coupled pair that pulls the two crossings together} 1320 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -180 0 0 {name=MUL1P w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -210 0 1 {name=l_MUL1P_T lab=vddd}
C {lab_pin.sym} 1540 -180 0 0 {name=l_MUL1P_G lab=up_i}
C {lab_pin.sym} 1580 -150 0 1 {name=l_MUL1P_D lab=up_t}
C {lab_pin.sym} 1580 -180 0 1 {name=l_MUL1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -180 0 0 {name=MUL2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -210 0 1 {name=l_MUL2N_T lab=up_i}
C {lab_pin.sym} 1740 -180 0 0 {name=l_MUL2N_G lab=up_t}
C {lab_pin.sym} 1780 -150 0 1 {name=l_MUL2N_D lab=vss}
C {lab_pin.sym} 1780 -180 0 1 {name=l_MUL2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -180 0 0 {name=MUL2P w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -210 0 1 {name=l_MUL2P_T lab=vddd}
C {lab_pin.sym} 1940 -180 0 0 {name=l_MUL2P_G lab=up_t}
C {lab_pin.sym} 1980 -150 0 1 {name=l_MUL2P_D lab=up_i}
C {lab_pin.sym} 1980 -180 0 1 {name=l_MUL2P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -60 0 0 {name=MUO1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -90 0 1 {name=l_MUO1N_T lab=upb}
C {lab_pin.sym} 1340 -60 0 0 {name=l_MUO1N_G lab=up_i}
C {lab_pin.sym} 1380 -30 0 1 {name=l_MUO1N_D lab=vss}
C {lab_pin.sym} 1380 -60 0 1 {name=l_MUO1N_B lab=vss}
T {1/3 um, main pump's switch pair, edges near 30 ps} 1320 -15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -60 0 0 {name=MUO1P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -90 0 1 {name=l_MUO1P_T lab=vddd}
C {lab_pin.sym} 1540 -60 0 0 {name=l_MUO1P_G lab=up_i}
C {lab_pin.sym} 1580 -30 0 1 {name=l_MUO1P_D lab=upb}
C {lab_pin.sym} 1580 -60 0 1 {name=l_MUO1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -60 0 0 {name=MUO2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -90 0 1 {name=l_MUO2N_T lab=up}
C {lab_pin.sym} 1740 -60 0 0 {name=l_MUO2N_G lab=up_t}
C {lab_pin.sym} 1780 -30 0 1 {name=l_MUO2N_D lab=vss}
C {lab_pin.sym} 1780 -60 0 1 {name=l_MUO2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -60 0 0 {name=MUO2P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -90 0 1 {name=l_MUO2P_T lab=vddd}
C {lab_pin.sym} 1940 -60 0 0 {name=l_MUO2P_G lab=up_t}
C {lab_pin.sym} 1980 -30 0 1 {name=l_MUO2P_D lab=up}
C {lab_pin.sym} 1980 -60 0 1 {name=l_MUO2P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 60 0 0 {name=MUS1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l_MUS1N_T lab=up2b}
C {lab_pin.sym} 1340 60 0 0 {name=l_MUS1N_G lab=up_i}
C {lab_pin.sym} 1380 90 0 1 {name=l_MUS1N_D lab=vss}
C {lab_pin.sym} 1380 60 0 1 {name=l_MUS1N_B lab=vss}
T {1/3 um, second pump's 10 um switches in the replica bias and their wiring} 1320 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 60 0 0 {name=MUS1P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 30 0 1 {name=l_MUS1P_T lab=vddd}
C {lab_pin.sym} 1540 60 0 0 {name=l_MUS1P_G lab=up_i}
C {lab_pin.sym} 1580 90 0 1 {name=l_MUS1P_D lab=up2b}
C {lab_pin.sym} 1580 60 0 1 {name=l_MUS1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 60 0 0 {name=MUS2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 30 0 1 {name=l_MUS2N_T lab=up2}
C {lab_pin.sym} 1740 60 0 0 {name=l_MUS2N_G lab=up_t}
C {lab_pin.sym} 1780 90 0 1 {name=l_MUS2N_D lab=vss}
C {lab_pin.sym} 1780 60 0 1 {name=l_MUS2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 60 0 0 {name=MUS2P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 30 0 1 {name=l_MUS2P_T lab=vddd}
C {lab_pin.sym} 1940 60 0 0 {name=l_MUS2P_G lab=up_t}
C {lab_pin.sym} 1980 90 0 1 {name=l_MUS2P_D lab=up2}
C {lab_pin.sym} 1980 60 0 1 {name=l_MUS2P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 500 0 0 {name=MDBN w=0.74u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 470 0 1 {name=l_MDBN_T lab=dn_s}
C {lab_pin.sym} 2140 500 0 0 {name=l_MDBN_G lab=dn_q}
C {lab_pin.sym} 2180 530 0 1 {name=l_MDBN_D lab=vss}
C {lab_pin.sym} 2180 500 0 1 {name=l_MDBN_B lab=vss}
T {0.74/2.2 um, the only load on Q besides the reset gate and the sampler, so the reset pulse stays short} 2120 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 500 0 0 {name=MDBP w=2.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 470 0 1 {name=l_MDBP_T lab=vddd}
C {lab_pin.sym} 2340 500 0 0 {name=l_MDBP_G lab=dn_q}
C {lab_pin.sym} 2380 530 0 1 {name=l_MDBP_D lab=dn_s}
C {lab_pin.sym} 2380 500 0 1 {name=l_MDBP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 500 0 0 {name=MDIN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 470 0 1 {name=l_MDIN_T lab=dn_i}
C {lab_pin.sym} 1340 500 0 0 {name=l_MDIN_G lab=dn_s}
C {lab_pin.sym} 1380 530 0 1 {name=l_MDIN_D lab=vss}
C {lab_pin.sym} 1380 500 0 1 {name=l_MDIN_B lab=vss}
T {0.6/1.8 um, pmos three times the nmos so that rise and fall are alike} 1320 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 500 0 0 {name=MDIP w=1.8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 470 0 1 {name=l_MDIP_T lab=vddd}
C {lab_pin.sym} 1540 500 0 0 {name=l_MDIP_G lab=dn_s}
C {lab_pin.sym} 1580 530 0 1 {name=l_MDIP_D lab=dn_i}
C {lab_pin.sym} 1580 500 0 1 {name=l_MDIP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 500 0 0 {name=MDTN w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 470 0 1 {name=l_MDTN_T lab=dn_s}
C {lab_pin.sym} 1740 500 0 0 {name=l_MDTN_G lab=vddd}
C {lab_pin.sym} 1780 530 0 1 {name=l_MDTN_D lab=dn_t}
C {lab_pin.sym} 1780 500 0 1 {name=l_MDTN_B lab=vss}
T {0.6/1.2 um, always on, as fast as the inverter beside it at both edges} 1720 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 500 0 0 {name=MDTP w=1.2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 470 0 1 {name=l_MDTP_T lab=dn_t}
C {lab_pin.sym} 1940 500 0 0 {name=l_MDTP_G lab=vss}
C {lab_pin.sym} 1980 530 0 1 {name=l_MDTP_D lab=dn_s}
C {lab_pin.sym} 1980 500 0 1 {name=l_MDTP_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 620 0 0 {name=MDL1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 590 0 1 {name=l_MDL1N_T lab=dn_t}
C {lab_pin.sym} 1340 620 0 0 {name=l_MDL1N_G lab=dn_i}
C {lab_pin.sym} 1380 650 0 1 {name=l_MDL1N_D lab=vss}
C {lab_pin.sym} 1380 620 0 1 {name=l_MDL1N_B lab=vss}
T {0.3/0.9 um, weak cross-coupled pair that pulls the two crossings together} 1320 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 620 0 0 {name=MDL1P w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 590 0 1 {name=l_MDL1P_T lab=vddd}
C {lab_pin.sym} 1540 620 0 0 {name=l_MDL1P_G lab=dn_i}
C {lab_pin.sym} 1580 650 0 1 {name=l_MDL1P_D lab=dn_t}
C {lab_pin.sym} 1580 620 0 1 {name=l_MDL1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 620 0 0 {name=MDL2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l_MDL2N_T lab=dn_i}
C {lab_pin.sym} 1740 620 0 0 {name=l_MDL2N_G lab=dn_t}
C {lab_pin.sym} 1780 650 0 1 {name=l_MDL2N_D lab=vss}
C {lab_pin.sym} 1780 620 0 1 {name=l_MDL2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 620 0 0 {name=MDL2P w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 590 0 1 {name=l_MDL2P_T lab=vddd}
C {lab_pin.sym} 1940 620 0 0 {name=l_MDL2P_G lab=dn_t}
C {lab_pin.sym} 1980 650 0 1 {name=l_MDL2P_D lab=dn_i}
C {lab_pin.sym} 1980 620 0 1 {name=l_MDL2P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 740 0 0 {name=MDO1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 710 0 1 {name=l_MDO1N_T lab=dnb}
C {lab_pin.sym} 1340 740 0 0 {name=l_MDO1N_G lab=dn_i}
C {lab_pin.sym} 1380 770 0 1 {name=l_MDO1N_D lab=vss}
C {lab_pin.sym} 1380 740 0 1 {name=l_MDO1N_B lab=vss}
T {1/3 um, main pump's switch pair, edges near 30 ps} 1320 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 740 0 0 {name=MDO1P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 710 0 1 {name=l_MDO1P_T lab=vddd}
C {lab_pin.sym} 1540 740 0 0 {name=l_MDO1P_G lab=dn_i}
C {lab_pin.sym} 1580 770 0 1 {name=l_MDO1P_D lab=dnb}
C {lab_pin.sym} 1580 740 0 1 {name=l_MDO1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 740 0 0 {name=MDO2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 710 0 1 {name=l_MDO2N_T lab=dn}
C {lab_pin.sym} 1740 740 0 0 {name=l_MDO2N_G lab=dn_t}
C {lab_pin.sym} 1780 770 0 1 {name=l_MDO2N_D lab=vss}
C {lab_pin.sym} 1780 740 0 1 {name=l_MDO2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 740 0 0 {name=MDO2P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 710 0 1 {name=l_MDO2P_T lab=vddd}
C {lab_pin.sym} 1940 740 0 0 {name=l_MDO2P_G lab=dn_t}
C {lab_pin.sym} 1980 770 0 1 {name=l_MDO2P_D lab=dn}
C {lab_pin.sym} 1980 740 0 1 {name=l_MDO2P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 860 0 0 {name=MDS1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 830 0 1 {name=l_MDS1N_T lab=dn2b}
C {lab_pin.sym} 1340 860 0 0 {name=l_MDS1N_G lab=dn_i}
C {lab_pin.sym} 1380 890 0 1 {name=l_MDS1N_D lab=vss}
C {lab_pin.sym} 1380 860 0 1 {name=l_MDS1N_B lab=vss}
T {1/3 um, second pump's 10 um switches in the replica bias and their wiring} 1320 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 860 0 0 {name=MDS1P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l_MDS1P_T lab=vddd}
C {lab_pin.sym} 1540 860 0 0 {name=l_MDS1P_G lab=dn_i}
C {lab_pin.sym} 1580 890 0 1 {name=l_MDS1P_D lab=dn2b}
C {lab_pin.sym} 1580 860 0 1 {name=l_MDS1P_B lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 860 0 0 {name=MDS2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 830 0 1 {name=l_MDS2N_T lab=dn2}
C {lab_pin.sym} 1740 860 0 0 {name=l_MDS2N_G lab=dn_t}
C {lab_pin.sym} 1780 890 0 1 {name=l_MDS2N_D lab=vss}
C {lab_pin.sym} 1780 860 0 1 {name=l_MDS2N_B lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 860 0 0 {name=MDS2P w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 830 0 1 {name=l_MDS2P_T lab=vddd}
C {lab_pin.sym} 1940 860 0 0 {name=l_MDS2P_G lab=dn_t}
C {lab_pin.sym} 1980 890 0 1 {name=l_MDS2P_D lab=dn2}
C {lab_pin.sym} 1980 860 0 1 {name=l_MDS2P_B lab=vddd}

T {WIRE LOADS} 940 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 960 -360 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 -390 0 0 {name=p30 lab=reset_n}
C {lab_pin.sym} 960 -330 0 0 {name=p31 lab=vss}
T {3f, reset_n spans both flip-flops} 980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 -360 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1160 -390 0 0 {name=p88 lab=reset_dummy}
C {lab_pin.sym} 1160 -330 0 0 {name=p89 lab=vss}
T {3f, as reset_n} 1180 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -260 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -290 0 0 {name=p32 lab=up_q}
C {lab_pin.sym} 960 -230 0 0 {name=p33 lab=vss}
T {1f, branch to reset gate} 980 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -160 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=p34 lab=dn_q}
C {lab_pin.sym} 960 -130 0 0 {name=p35 lab=vss}
T {1f, branch to reset gate} 980 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -60 0 0 {name=CS6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 -90 0 0 {name=p37 lab=quiet}
C {lab_pin.sym} 960 -30 0 0 {name=p38 lab=vss}
T {2f, and2 output to the chain and the sampler D} 980 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 40 0 0 {name=CS7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 10 0 0 {name=p39 lab=sample_clk}
C {lab_pin.sym} 960 70 0 0 {name=p40 lab=vss}
T {1f, abutted cells} 980 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 140 0 0 {name=CS8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 110 0 0 {name=p41 lab=ref_copy}
C {lab_pin.sym} 960 170 0 0 {name=p42 lab=vss}
T {2f, clock of both retiming flip-flops} 980 130 0 0 0.2 0.2 {}

T {LOCK SAMPLER} -100 40 0 0 0.3 0.3 {}
T {Instances named xs and CS are the sampler behind its input gates (x10, x11, x15, x16).
The loop bench's settling run leaves them out, as it never reads phase_ok.} -100 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 120 0 0 {name=x15 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -200 120 0 0 {name=p73 lab=up_q}
C {lab_pin.sym} -120 120 2 0 {name=p74 lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 180 0 0 {name=x16 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -200 180 0 0 {name=p75 lab=dn_q}
C {lab_pin.sym} -120 180 2 0 {name=p76 lab=dn_n}
T {inv_1 each, so that up_q and dn_q see the same load whatever the other does.
A nor2 on them lengthened UP by 7 ps more than DN at 100 ps of error.} -260 210 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 140 0 0 {name=xs5 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 120 0 0 {name=p43 lab=up_n}
C {lab_pin.sym} -60 160 0 0 {name=p44 lab=dn_n}
C {lab_pin.sym} 60 140 2 0 {name=p45 lab=quiet}
T {and2_1, low while UP or DN is high} -40 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 140 240 0 0 {name=xs6 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 100 240 0 0 {name=p46 lab=quiet}
C {lab_pin.sym} 180 240 2 0 {name=p47 lab=quiet_d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 240 0 0 {name=xs7 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 240 0 0 {name=p48 lab=quiet_d1}
C {lab_pin.sym} 340 240 2 0 {name=p49 lab=quiet_d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd2_1.sym} 460 240 0 0 {name=xs14 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 420 240 0 0 {name=p71 lab=quiet_d2}
C {lab_pin.sym} 500 240 2 0 {name=p72 lab=quiet_d3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 620 240 0 0 {name=xs8 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 240 0 0 {name=p50 lab=quiet_d3}
C {lab_pin.sym} 660 240 2 0 {name=p51 lab=sample_clk}
T {dlygate4sd3_1, dlygate4sd3_1, dlygate4sd2_1 and an inverter, about 0.9 ns at tt.
The sampler reads quiet this long after the pulse began, less its setup time. The pulse lasts
the phase error plus the reset pulse, so an error above 0.46 ns at tt (0.62 ns at ss, 0.32 ns
at ff) is caught. The chain passes the shortest pulse, the reset pulse at zero error, at every corner.} 100 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 160 0 0 {name=xs9 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 140 0 0 {name=p52 lab=sample_clk}
C {lab_pin.sym} 610 160 0 0 {name=p53 lab=quiet}
C {lab_pin.sym} 610 180 0 0 {name=p54 lab=pfd_en}
C {lab_pin.sym} 790 140 2 0 {name=p55 lab=sampled_ok}
C {lab_pin.sym} 790 160 2 0 {name=p56 lab=sampled_err}
T {kit flip-flop, cleared while pfd_en is low so that phase_ok starts low} 620 110 0 0 0.2 0.2 {}

T {RETIMING TO THE REFERENCE} -100 400 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 480 0 0 {name=x10 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 480 0 0 {name=p57 lab=ref}
C {lab_pin.sym} 40 480 2 0 {name=p58 lab=ref_copy}
T {buf_1, one small input on ref for two clock pins} -100 510 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 580 0 0 {name=x11 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 580 0 0 {name=p59 lab=fb}
C {lab_pin.sym} 40 580 2 0 {name=p60 lab=fb_copy}
T {buf_1 dummy, gives fb the same load as ref} -100 610 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 500 0 0 {name=xs12 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 480 0 0 {name=p61 lab=ref_copy}
C {lab_pin.sym} 210 500 0 0 {name=p62 lab=sampled_ok}
C {lab_pin.sym} 210 520 0 0 {name=p63 lab=pfd_en}
C {lab_pin.sym} 390 480 2 0 {name=p64 lab=ok_meta}
C {lab_pin.sym} 390 500 2 0 {name=p65 lab=ok_meta_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 500 0 0 {name=xs13 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 510 480 0 0 {name=p66 lab=ref_copy}
C {lab_pin.sym} 510 500 0 0 {name=p67 lab=ok_meta}
C {lab_pin.sym} 510 520 0 0 {name=p68 lab=pfd_en}
C {lab_pin.sym} 690 480 2 0 {name=p69 lab=phase_ok}
C {lab_pin.sym} 690 500 2 0 {name=p70 lab=phase_ok_n}
T {two kit flip-flops on the reference. A large phase error can clock the sampler
at any time, so the second one resolves a late first one.} 210 550 0 0 0.2 0.2 {}
