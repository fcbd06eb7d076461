Ring oscillator frequency against vctrl in bands 0 and 7, fast corner, 1.26 V, -40 C

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -40
.include ../build/netlist/delay_cell.spice
.include ../build/netlist/replica_bias.spice
.include ../design/ring.spice

* SUPPLIES
vring vdda_ring 0 1.26
vbias vdda 0 1.26

* CONTROL LINES
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb0n b0n 0 1.26
vb1n b1n 0 1.26
vb2n b2n 0 1.26
vpd pd 0 0
vstart startup_en 0 0
vup up 0 0
vupb upb 0 1.26
vdn dn 0 0
vdnb dnb 0 1.26

* VCTRL SOURCE
vset vset 0 0.55
rset vset vctrl 1k
cset vctrl 0 40p

* DEVICE UNDER TEST
xbias vdda 0 vctrl vbn vbp b0 b1 b2 b0n b1n b2n pd startup_en up upb dn dnb replica_bias
xring vdda_ring 0 vbn vbp b0 b1 b2 b0n b1n b2n p0 p1 p2 p3 p4 p5 p6 p7 ring

* PHASE BUFFER INPUTS AND WIRE
xl0 p0 0 cparasitic c=10f
xl1 p1 0 cparasitic c=10f
xl2 p2 0 cparasitic c=10f
xl3 p3 0 cparasitic c=10f
xl4 p4 0 cparasitic c=10f
xl5 p5 0 cparasitic c=10f
xl6 p6 0 cparasitic c=10f
xl7 p7 0 cparasitic c=10f

* The start-up is left off here, so the operating point is steered away from the zero-current state.
.nodeset v(vbn)=0.5 v(vbp)=0.6
.ic v(p0)=1.1 v(p4)=0.6 v(p1)=1.1 v(p5)=0.6 v(p2)=0.6 v(p6)=1.1 v(p3)=0.6 v(p7)=1.1

.control
set vlist = ( 0.45 0.55 0.65 0.70 )
echo "band vctrl_v f_mhz ring_ma vlo_v vhi_v vbp_err_mv"
foreach band 0 7
  let code = $band
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alter vb0 = 1.26*bit0
  alter vb1 = 1.26*bit1
  alter vb2 = 1.26*bit2
  alter vb0n = 1.26-1.26*bit0
  alter vb1n = 1.26-1.26*bit1
  alter vb2n = 1.26-1.26*bit2
  foreach vc $vlist
    alter vset = $vc
    tran 10p 30n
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
