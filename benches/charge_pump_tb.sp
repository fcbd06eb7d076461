charge_pump testbench

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, 105 C, 1.14 V. ff: mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include ../build/netlist/charge_pump.spice
.include ../build/netlist/loop_filter.spice

* Tail units of the ring (MB base, MS a switched unit) and the stand-in current a unit.
.param mb=12 ms=4 iunit=21u
.param band=4 bit0=0 bit1=0 bit2=1 ratio1=1 ratio0=0
.csparam supply_level={vsupply}
.csparam unit_current={iunit}
.csparam base_units={mb}
.csparam slice_units={ms}

* SUPPLIES
vdd vdda 0 {vsupply}
vss vss 0 0

* STAND-IN BIAS
* One diode of tail units at the stage current gives vbn, as the replica would.
iref vdda vbn {iunit*(mb+band*ms)}
xref vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m={mb+band*ms}

* CODES
vb0 b0 0 {vsupply*bit0}
vb1 b1 0 {vsupply*bit1}
vb2 b2 0 {vsupply*bit2}
vb0n b0n 0 {vsupply*(1-bit0)}
vb1n b1n 0 {vsupply*(1-bit1)}
vb2n b2n 0 {vsupply*(1-bit2)}
vr1 r1 0 {vsupply*ratio1}
vr0 r0 0 {vsupply*ratio0}
vpd pd 0 0
vhigh high 0 {vsupply}

* DC CURRENTS
* One pump holds UP on and the other DN on, both at the swept vctrl.
vsweep vsweep 0 0.6
eup up_force 0 vsweep 0 1
edn dn_force 0 vsweep 0 1
vmeasup up_force vctrl_up 0
vmeasdn dn_force vctrl_dn 0
xpumpup vdda vss high 0 0 high vctrl_up vbn b0 b1 b2 b0n b1n b2n r1 r0 pd charge_pump
xpumpdn vdda vss 0 high high 0 vctrl_dn vbn b0 b1 b2 b0n b1n b2n r1 r0 pd charge_pump

* SWITCHING
* 2 ns pulses of UP alone, DN alone and both together, then a 250 ps pair as the PFD gives in lock.
.param tr=100p
vup up_source 0 pwl(0 0 10n 0 {10n+tr} {vsupply} 12n {vsupply} {12n+tr} 0
+ 50n 0 {50n+tr} {vsupply} 52n {vsupply} {52n+tr} 0 70n 0 {70n+tr} {vsupply} 70.25n {vsupply} {70.25n+tr} 0)
vupb upb_source 0 pwl(0 {vsupply} 10n {vsupply} {10n+tr} 0 12n 0 {12n+tr} {vsupply}
+ 50n {vsupply} {50n+tr} 0 52n 0 {52n+tr} {vsupply} 70n {vsupply} {70n+tr} 0 70.25n 0 {70.25n+tr} {vsupply})
vdn dn_source 0 pwl(0 0 30n 0 {30n+tr} {vsupply} 32n {vsupply} {32n+tr} 0
+ 50n 0 {50n+tr} {vsupply} 52n {vsupply} {52n+tr} 0 70n 0 {70n+tr} {vsupply} 70.25n {vsupply} {70.25n+tr} 0)
vdnb dnb_source 0 pwl(0 {vsupply} 30n {vsupply} {30n+tr} 0 32n 0 {32n+tr} {vsupply}
+ 50n {vsupply} {50n+tr} 0 52n 0 {52n+tr} {vsupply} 70n {vsupply} {70n+tr} 0 70.25n 0 {70.25n+tr} {vsupply})
rup up_source up 50
rupb upb_source upb 50
rdn dn_source dn 50
rdnb dnb_source dnb 50
vpreset preset 0 0
vddpump vdda_pump 0 {vsupply}
xpump vdda_pump vss up upb dn dnb pump_out vbn b0 b1 b2 b0n b1n b2n r1 r0 pd charge_pump
vmeas pump_out vctrl 0
xfilter vdda vss vctrl preset pd loop_filter
.ic v(vctrl)=0.6

.control
set num_threads=1
set failures = 0
set worst_mismatch = 0
set worst_ratio_error = 0

* CURRENTS OVER VCTRL
* Mismatch and ratio are checked from 0.45 to 0.8 V, which holds the preset and the ring's range at every corner.
foreach ratio 12 8
  foreach code 0 4 7
    if $code = 0
      alterparam bit0=0
      alterparam bit1=0
      alterparam bit2=0
    end
    if $code = 4
      alterparam bit0=0
      alterparam bit1=0
      alterparam bit2=1
    end
    if $code = 7
      alterparam bit0=1
      alterparam bit1=1
      alterparam bit2=1
    end
    if $ratio = 12
      alterparam ratio1=1
    else
      alterparam ratio1=0
    end
    alterparam band=$code
    reset
    dc vsweep 0.3 0.9 0.05
    let itail = unit_current * (base_units + $code * slice_units)
    let x = 12 / (110 * $ratio)
    let iup = i(vmeasup)
    let idn = -i(vmeasdn)
    let up_ratio = iup / (x * itail)
    let dn_ratio = idn / (x * itail)
    let mismatch = 2 * (idn - iup) / (idn + iup)
    let ipump = x * itail
    echo "N = $ratio, band $code, I_D = $&itail A, x*I_D = $&ipump A"
    print v(vsweep) iup idn up_ratio dn_ratio mismatch
    let window = (v(vsweep) gt 0.449) * (v(vsweep) lt 0.801)
    let mismatch_worst = vecmax(abs(mismatch) * window)
    let ratio_worst = vecmax(abs(up_ratio - 1) * window)
    let ratio_worst_dn = vecmax(abs(dn_ratio - 1) * window)
    if ratio_worst_dn > ratio_worst
      let ratio_worst = ratio_worst_dn
    end
    echo "worst mismatch from 0.45 to 0.8 V: $&mismatch_worst"
    echo "worst ratio error from 0.45 to 0.8 V: $&ratio_worst"
    let previous = $worst_mismatch
    if mismatch_worst > previous
      set worst_mismatch = "$&mismatch_worst"
    end
    let previous = $worst_ratio_error
    if ratio_worst > previous
      set worst_ratio_error = "$&ratio_worst"
    end
  end
end
echo "worst mismatch over all cases: $worst_mismatch"
echo "worst ratio error over all cases: $worst_ratio_error"
let worst = $worst_mismatch
if worst > 0.1
  echo "FAIL: UP/DN mismatch above 10%"
  let count = $failures + 1
  set failures = "$&count"
end

* SUPPLY AND POWER-DOWN AT N = 12, BAND 4
alterparam bit0=0
alterparam bit1=0
alterparam bit2=1
alterparam ratio1=1
alterparam band=4
reset
op
let iup_dc = i(vmeasup)
let idn_dc = -i(vmeasdn)
let isupply = -i(vddpump)
set iup_value = "$&iup_dc"
set idn_value = "$&idn_dc"
echo "idle supply current: $&isupply A"
alter vpd dc = $&supply_level
op
let iup_pd = i(vmeasup)
let idn_pd = -i(vmeasdn)
let isupply_pd = -i(vddpump)
echo "with pd: UP $&iup_pd A, DN $&idn_pd A, supply $&isupply_pd A"
if abs(iup_pd) > 50e-9 or abs(idn_pd) > 50e-9
  echo "FAIL: pump still delivers current with pd"
  let count = $failures + 1
  set failures = "$&count"
end
alter vpd dc = 0

* SWITCHING AT N = 12, BAND 4
tran 5p 90n
let ipump = i(vmeas)
let qup = 1
let qdn = 1
let qboth = 1
let qshort = 1
let qidle = 1
meas tran qup integ ipump from=9n to=20n
meas tran qdn integ ipump from=29n to=40n
meas tran qboth integ ipump from=49n to=60n
meas tran qshort integ ipump from=69n to=80n
meas tran qidle integ ipump from=80n to=90n
if qup = 1 or qdn = 1 or qboth = 1 or qshort = 1 or qidle = 1
  echo "switching: measure failed"
  let count = $failures + 1
  set failures = "$&count"
end
let up_width = -qup / $iup_value * 1e9
let dn_width = qdn / $idn_value * 1e9
let both_offset = qboth / $iup_value * 1e12
let short_offset = qshort / $iup_value * 1e12
let idle_charge = qidle * 1e15
echo "UP pulse of 2 ns removes the charge of $&up_width ns of dc current"
echo "DN pulse of 2 ns adds the charge of $&dn_width ns of dc current"
echo "2 ns of UP and DN together add the charge of $&both_offset ps of pump current"
echo "250 ps of UP and DN together add the charge of $&short_offset ps of pump current"
echo "charge added in 10 ns idle: $&idle_charge fC"
let offset = v(xpump.idle) - v(vctrl)
let glitch = vecmax(abs(offset))
let quiet = 10
meas tran quiet avg offset from=85n to=90n
if quiet = 10
  echo "idle offset: measure failed"
  let count = $failures + 1
  set failures = "$&count"
end
echo "largest idle to vctrl difference: $&glitch V"
echo "idle to vctrl difference at rest: $&quiet V"
if abs(up_width - 2) > 0.2 or abs(dn_width - 2) > 0.2
  echo "FAIL: pulse charge off by more than 10%"
  let count = $failures + 1
  set failures = "$&count"
end

echo "failures: $failures"
.endc
.end
