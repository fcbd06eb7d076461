Ring oscillator frequency against vctrl in every band, slow corner, 1.14 V, 105 C

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 105
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/replica_bias.spice
.include ../design/ring.spice

* SUPPLIES
vring vdda_ring 0 1.14
vbias vdda 0 1.14

* CONTROL LINES
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt0n t0n 0 1.14
vt1n t1n 0 1.14
vt2n t2n 0 1.14
vt3n t3n 0 1.14
vt4n t4n 0 1.14
vt5n t5n 0 1.14
vt6n t6n 0 1.14
vpd pd 0 0
vstart startup_en 0 0
vup up 0 0
vupb upb 0 1.14
vdn dn 0 0
vdnb dnb 0 1.14

* VCTRL SOURCE
vset vset 0 0.6
rset vset vctrl 1k
cset vctrl 0 40p

* DEVICE UNDER TEST
xbias vdda 0 vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up upb dn dnb replica_bias
xring vdda_ring 0 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7 ring

* PHASE BUFFER INPUTS
xl0 p0 0 cparasitic c=25f
xl1 p1 0 cparasitic c=25f
xl2 p2 0 cparasitic c=25f
xl3 p3 0 cparasitic c=25f
xl4 p4 0 cparasitic c=25f
xl5 p5 0 cparasitic c=25f
xl6 p6 0 cparasitic c=25f
xl7 p7 0 cparasitic c=25f

* The start-up is left off here, so the operating point is steered away from the zero-current state.
.nodeset v(vbn)=0.5 v(vbp)=0.6
.ic v(p0)=1.14 v(p4)=0.57 v(p1)=1.14 v(p5)=0.57 v(p2)=0.57 v(p6)=1.14 v(p3)=0.57 v(p7)=1.14

.control
set num_threads=1
set vlist = ( 0.50 0.582 0.65 )
echo "band vctrl_v f_mhz ring_ma vlo_v vhi_v vbp_err_mv"
foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let on = code gt 0
  alter vt0 = 1.14*on
  alter vt0n = 1.14-1.14*on
  let on = code gt 1
  alter vt1 = 1.14*on
  alter vt1n = 1.14-1.14*on
  let on = code gt 2
  alter vt2 = 1.14*on
  alter vt2n = 1.14-1.14*on
  let on = code gt 3
  alter vt3 = 1.14*on
  alter vt3n = 1.14-1.14*on
  let on = code gt 4
  alter vt4 = 1.14*on
  alter vt4n = 1.14-1.14*on
  let on = code gt 5
  alter vt5 = 1.14*on
  alter vt5n = 1.14-1.14*on
  let on = code gt 6
  alter vt6 = 1.14*on
  alter vt6n = 1.14-1.14*on
  foreach vc $vlist
    alter vset = $vc
    tran 10p 40n
    let vd = v(p0)-v(p4)
    let err = v(vbp)-v(vctrl)
    let fmhz = 0
    meas tran ta when vd=0 rise=3
    meas tran tb when vd=0 rise=6
    if tb > ta
      let fmhz = 3/(tb-ta)/1e6
      meas tran iring avg i(vring) from=ta to=tb
      meas tran vlo min v(p0) from=ta to=tb
      meas tran vhi max v(p0) from=ta to=tb
      meas tran errmax max err from=ta to=tb
      meas tran errmin min err from=ta to=tb
      let ima = -iring*1000
      let errmv = 1000*max(abs(errmax), abs(errmin))
      echo "$band $vc $&fmhz $&ima $&vlo $&vhi $&errmv"
    else
      echo "$band $vc no_oscillation"
    end
    destroy all
    let ta = 0
    let tb = 0
  end
end
.endc

.end
