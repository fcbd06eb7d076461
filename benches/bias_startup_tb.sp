Bias start-up from zero with startup_en high, then power-down, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/replica_bias.spice
.include ../design/ring.spice

* SUPPLIES AND CONTROLS
* Band 7, the largest load on vbn and vbp.
vdd vdda 0 pwl(0 0 1n 1.2)
vt0 t0 0 pwl(0 0 1n 1.2)
vt1 t1 0 pwl(0 0 1n 1.2)
vt2 t2 0 pwl(0 0 1n 1.2)
vt3 t3 0 pwl(0 0 1n 1.2)
vt4 t4 0 pwl(0 0 1n 1.2)
vt5 t5 0 pwl(0 0 1n 1.2)
vt6 t6 0 pwl(0 0 1n 1.2)
vt0n t0n 0 0
vt1n t1n 0 0
vt2n t2n 0 0
vt3n t3n 0 0
vt4n t4n 0 0
vt5n t5n 0 0
vt6n t6n 0 0
vstart startup_en 0 pwl(0 0 1n 1.2)
vpd pd 0 pwl(0 0 420n 0 420.1n 1.2)
vup up 0 0
vupb upb 0 pwl(0 0 1n 1.2)
vdn dn 0 0
vdnb dnb 0 pwl(0 0 1n 1.2)

* VCTRL PRESET
* A 4 ns preset path keeps the measured time that of the bias loop itself.
vset vset 0 pwl(0 0 1n 0.6)
rset vset vctrl 100
cset vctrl 0 40p

* DEVICE UNDER TEST
xbias vdda 0 vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up upb dn dnb replica_bias
xring vdda 0 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7 ring
xl0 p0 0 cparasitic c=10f
xl1 p1 0 cparasitic c=10f
xl2 p2 0 cparasitic c=10f
xl3 p3 0 cparasitic c=10f
xl4 p4 0 cparasitic c=10f
xl5 p5 0 cparasitic c=10f
xl6 p6 0 cparasitic c=10f
xl7 p7 0 cparasitic c=10f

.control
tran 20p 440n uic
meas tran vbn_final avg v(vbn) from=380n to=420n
meas tran vbp_final avg v(vbp) from=380n to=420n
let upper = 1.01*vbn_final
let lower = 0.99*vbn_final
let t_upper = 0
let t_lower = 0
meas tran t_first when v(vbn)=lower rise=1
meas tran t_upper when v(vbn)=upper cross=last from=1n to=415n
meas tran t_lower when v(vbn)=lower cross=last from=1n to=415n
let t_settle = max(t_upper, t_lower)
meas tran vbn_pd find v(vbn) at=440n
meas tran vbp_pd find v(vbp) at=440n
meas tran f_ring_a when v(p0)=0.9 rise=10 from=380n
meas tran f_ring_b when v(p0)=0.9 rise=20 from=380n
let f_mhz = 10/(f_ring_b-f_ring_a)/1e6
print vbn_final vbp_final t_first t_settle vbn_pd vbp_pd f_mhz
.endc

.end
