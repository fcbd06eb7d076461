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
C {opin.sym} -460 -100 0 0 {name=p36 lab=phase_ok}

T {UP FLIP-FLOP} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -360 0 0 {name=x1 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -380 0 0 {name=p10 lab=ref}
C {lab_pin.sym} -90 -360 0 0 {name=p11 lab=vddd}
C {lab_pin.sym} -90 -340 0 0 {name=p12 lab=reset_n}
C {lab_pin.sym} 90 -380 2 0 {name=p13 lab=up}
C {lab_pin.sym} 90 -360 2 0 {name=p14 lab=upb}
T {kit cell, D tied high} -70 -410 0 0 0.2 0.2 {}

T {DN FLIP-FLOP} -100 -240 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -160 0 0 {name=x2 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 -180 0 0 {name=p15 lab=fb}
C {lab_pin.sym} -90 -160 0 0 {name=p16 lab=vddd}
C {lab_pin.sym} -90 -140 0 0 {name=p17 lab=reset_n}
C {lab_pin.sym} 90 -180 2 0 {name=p18 lab=dn}
C {lab_pin.sym} 90 -160 2 0 {name=p19 lab=dnb}
T {kit cell, D tied high} -70 -210 0 0 0.2 0.2 {}

T {RESET} 260 -440 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_a21oi_2.sym} 380 -340 0 0 {name=x3 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 300 -380 0 0 {name=p20 lab=up}
C {lab_pin.sym} 300 -340 0 0 {name=p21 lab=dn}
C {lab_pin.sym} 300 -300 0 0 {name=p22 lab=pfd_en_n}
C {lab_pin.sym} 460 -340 2 0 {name=p23 lab=reset_n}
T {a21oi_2, one stage and no added delay. The flip-flop's own
reset-to-Q time already gives a reset pulse of 290 ps at ff
and 580 ps at ss, so the reset path is kept as short as the
cells allow.} 260 -280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 -160 0 0 {name=x4 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 -160 0 0 {name=p24 lab=pfd_en}
C {lab_pin.sym} 420 -160 2 0 {name=p25 lab=pfd_en_n}
T {inv_1, static enable} 340 -130 0 0 0.2 0.2 {}

T {COMPLEMENT TRIM} 620 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 640 -360 0 0 {name=C4 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -390 0 0 {name=p26 lab=upb}
C {lab_pin.sym} 640 -330 0 0 {name=p27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 -260 0 0 {name=C5 model=cap_cmim w=2.75e-6 l=2.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -290 0 0 {name=p28 lab=dnb}
C {lab_pin.sym} 640 -230 0 0 {name=p29 lab=vss}
T {11 fF each. Q_N comes one inverter ahead of Q inside
the flip-flop, and up and dn also carry the reset gate
and the sampler's inverters, so this load delays upb
and dnb to cross with up and dn.} 620 -210 0 0 0.2 0.2 {}

T {WIRE LOADS} 940 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 960 -360 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 -390 0 0 {name=p30 lab=reset_n}
C {lab_pin.sym} 960 -330 0 0 {name=p31 lab=vss}
T {3f, reset_n spans both flip-flops} 980 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -260 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -290 0 0 {name=p32 lab=up}
C {lab_pin.sym} 960 -230 0 0 {name=p33 lab=vss}
T {1f, branch to reset gate} 980 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -160 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 -190 0 0 {name=p34 lab=dn}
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
C {lab_pin.sym} -200 120 0 0 {name=p73 lab=up}
C {lab_pin.sym} -120 120 2 0 {name=p74 lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -160 180 0 0 {name=x16 VDD=vddd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -200 180 0 0 {name=p75 lab=dn}
C {lab_pin.sym} -120 180 2 0 {name=p76 lab=dn_n}
T {inv_1 each, so that up and dn see the same load whatever the other does.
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
