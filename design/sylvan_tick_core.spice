* sylvan_tick_core: the analog core of sylvan-tick
.subckt sylvan_tick_core vdda vddd vss ref_clk pd bypass startup_en preset pfd_en div_rst
+ t0 t1 t2 t3 t4 t5 t6 r1 r0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb phase_ok

* BAND COMPLEMENTS
xtherm0 t0n t0 vddd vss sg13g2_inv_1
xtherm1 t1n t1 vddd vss sg13g2_inv_1
xtherm2 t2n t2 vddd vss sg13g2_inv_1
xtherm3 t3n t3 vddd vss sg13g2_inv_1
xtherm4 t4n t4 vddd vss sg13g2_inv_1
xtherm5 t5n t5 vddd vss sg13g2_inv_1
xtherm6 t6n t6 vddd vss sg13g2_inv_1

* REFERENCE PATH
xref vddd vss ref_clk refb ref_buffer
xrefn refn refb vddd vss sg13g2_inv_1
xpfd vddd vss refb fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd

* LOOP
xpump vdda vss up upb dn dnb vctrl vbn t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n r1 r0 pd charge_pump
xfilter vdda vss vctrl preset pd loop_filter
xbias vdda vss vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up2 up2b dn2 dn2b replica_bias
xring vdda vss vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7 ring

* PHASE BUFFERS
* Phases 0 to 3 carry the reference in bypass, phases 4 to 7 its complement.
xbuf0 vddd vss p0 p4 refb bypass pd ph0 phase_buffer
xbuf1 vddd vss p1 p5 refb bypass pd ph1 phase_buffer
xbuf2 vddd vss p2 p6 refb bypass pd ph2 phase_buffer
xbuf3 vddd vss p3 p7 refb bypass pd ph3 phase_buffer
xbuf4 vddd vss p4 p0 refn bypass pd ph4 phase_buffer
xbuf5 vddd vss p5 p1 refn bypass pd ph5 phase_buffer
xbuf6 vddd vss p6 p2 refn bypass pd ph6 phase_buffer
xbuf7 vddd vss p7 p3 refn bypass pd ph7 phase_buffer

* DIVIDER
xdiv vddd vss ph0 div_rst r1 r0 fb tspc_divider

* Each other phase carries a copy of the divider's clock input, so that the tap on ph0 does not skew it.
xdummy1 dummy1 ph1 vddd vss sg13g2_inv_1
xdummy2 dummy2 ph2 vddd vss sg13g2_inv_1
xdummy3 dummy3 ph3 vddd vss sg13g2_inv_1
xdummy4 dummy4 ph4 vddd vss sg13g2_inv_1
xdummy5 dummy5 ph5 vddd vss sg13g2_inv_1
xdummy6 dummy6 ph6 vddd vss sg13g2_inv_1
xdummy7 dummy7 ph7 vddd vss sg13g2_inv_1
.ends
