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
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb0n b0n 0 1.2
vb1n b1n 0 1.2
vb2n b2n 0 1.2
vpd pd 0 0
vstart startup_en 0 0
vup up 0 0
vupb upb 0 1.2
vdn dn 0 0
vdnb dnb 0 1.2
vset vctrl 0 0.6

* DEVICE UNDER TEST
xbias vdda 0 vctrl vbn vbp b0 b1 b2 b0n b1n b2n pd startup_en up upb dn dnb replica_bias
xring vdda_ring 0 vbn vbp b0 b1 b2 b0n b1n b2n p0 p1 p2 p3 p4 p5 p6 p7 ring
xl0 p0 0 cparasitic c=10f
xl1 p1 0 cparasitic c=10f
xl2 p2 0 cparasitic c=10f
xl3 p3 0 cparasitic c=10f
xl4 p4 0 cparasitic c=10f
xl5 p5 0 cparasitic c=10f
xl6 p6 0 cparasitic c=10f
xl7 p7 0 cparasitic c=10f

* small-signal test current into vbp
iprobe 0 vbp dc 0 ac 1

.nodeset v(vbn)=0.5 v(vbp)=0.6

.control
echo "band vctrl_v id_ua r_vbp_ohm pole_mhz up_step_mv dn_step_mv i_pump_ua vbp_err_mv"
foreach band 0 3 7
  let code = $band
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vb0 = 1.2*bit0
  alter vb1 = 1.2*bit1
  alter vb2 = 1.2*bit2
  alter vb0n = 1.2-1.2*bit0
  alter vb1n = 1.2-1.2*bit1
  alter vb2n = 1.2-1.2*bit2
  foreach vc 0.45 0.6 0.65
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
