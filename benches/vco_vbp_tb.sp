Resistance and pole of the vbp node, second pump steps, typical corner

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/replica_bias.spice
.include ../design/ring.spice

* SUPPLIES AND CONTROLS
vring vdda_ring 0 1.2
vbias vdda 0 1.2
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt0n t0n 0 1.2
vt1n t1n 0 1.2
vt2n t2n 0 1.2
vt3n t3n 0 1.2
vt4n t4n 0 1.2
vt5n t5n 0 1.2
vt6n t6n 0 1.2
vpd pd 0 0
vstart startup_en 0 0
vup up 0 0
vupb upb 0 1.2
vdn dn 0 0
vdnb dnb 0 1.2
vset vctrl 0 0.6

* DEVICE UNDER TEST
xbias vdda 0 vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up upb dn dnb replica_bias
xring vdda_ring 0 vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7 ring
xl0 p0 0 cparasitic c=25f
xl1 p1 0 cparasitic c=25f
xl2 p2 0 cparasitic c=25f
xl3 p3 0 cparasitic c=25f
xl4 p4 0 cparasitic c=25f
xl5 p5 0 cparasitic c=25f
xl6 p6 0 cparasitic c=25f
xl7 p7 0 cparasitic c=25f

* small-signal test current into vbp
iprobe 0 vbp dc 0 ac 1

.nodeset v(vbn)=0.5 v(vbp)=0.6

.control
set num_threads=1
echo "band vctrl_v id_ua r_vbp_ohm pole_mhz up_step_mv dn_step_mv i_pump_ua vbp_err_mv"
foreach band 0 3 6 7
  let code = $band
  let on = code gt 0
  alter vt0 = 1.2*on
  alter vt0n = 1.2-1.2*on
  let on = code gt 1
  alter vt1 = 1.2*on
  alter vt1n = 1.2-1.2*on
  let on = code gt 2
  alter vt2 = 1.2*on
  alter vt2n = 1.2-1.2*on
  let on = code gt 3
  alter vt3 = 1.2*on
  alter vt3n = 1.2-1.2*on
  let on = code gt 4
  alter vt4 = 1.2*on
  alter vt4n = 1.2-1.2*on
  let on = code gt 5
  alter vt5 = 1.2*on
  alter vt5n = 1.2-1.2*on
  let on = code gt 6
  alter vt6 = 1.2*on
  alter vt6n = 1.2-1.2*on
  foreach vc 0.55 0.634 0.70
    alter vset = $vc

    * idle point and small-signal resistance
    op
    let vbp_idle = v(vbp)
    let id_ua = -i(vring)*1e6/4
    let err_mv = 1000*(v(vbp)-v(vctrl))
    set vbp_idle = $&vbp_idle
    set id_ua = $&id_ua
    set err_mv = $&err_mv
    ac dec 20 1meg 10g
    let zmag = mag(v(vbp))
    let r0 = zmag[0]
    let fpole = 0
    meas ac fpole when zmag=r0/sqrt(2) fall=1
    let pole_mhz = fpole/1e6
    set r0 = $&r0
    set pole_mhz = $&pole_mhz

    * UP asserted
    alter vup = 1.2
    alter vupb = 0
    op
    let up_mv = 1000*(v(vbp)-$vbp_idle)
    set up_mv = $&up_mv
    alter vup = 0
    alter vupb = 1.2

    * DN asserted
    alter vdn = 1.2
    alter vdnb = 0
    op
    let dn_mv = 1000*(v(vbp)-$vbp_idle)
    set dn_mv = $&dn_mv
    alter vdn = 0
    alter vdnb = 1.2

    let ipump = 1e6*($dn_mv - ($up_mv))/2000/$r0
    echo "$band $vc $id_ua $r0 $pole_mhz $up_mv $dn_mv $&ipump $err_mv"
    destroy all
  end
end
.endc

.end
