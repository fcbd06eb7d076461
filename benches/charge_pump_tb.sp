charge_pump testbench

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, 105 C, 1.14 V, vlock 0.56. ff: mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V, vlock 0.70.
* vlock is where the band nearest 600 MHz locks at each corner.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2 vlock=0.62

.include ../build/netlist/charge_pump.spice
.include ../build/netlist/loop_filter.spice

* Stand-in current a ring tail unit, near the preset at tt.
.param iunit=17u
.param band=6 ratio1=1 ratio0=0
.param units={12 + (band > 0 ? 2 : 0) + (band > 1 ? 4 : 0) + (band > 2 ? 4 : 0) + (band > 3 ? 6 : 0)
+ + (band > 4 ? 6 : 0) + (band > 5 ? 8 : 0) + (band > 6 ? 8 : 0)}
.csparam supply_level={vsupply}

* SUPPLIES
vdd vdda 0 {vsupply}
vss vss 0 0

* STAND-IN BIAS
* One diode of the band's tail units at the stage current gives vbn, as the replica would.
iref vdda vbn {iunit*units}
xref vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m={units}

* CODES
vt0 t0 0 {band > 0 ? vsupply : 0}
vt1 t1 0 {band > 1 ? vsupply : 0}
vt2 t2 0 {band > 2 ? vsupply : 0}
vt3 t3 0 {band > 3 ? vsupply : 0}
vt4 t4 0 {band > 4 ? vsupply : 0}
vt5 t5 0 {band > 5 ? vsupply : 0}
vt6 t6 0 {band > 6 ? vsupply : 0}
vt0n t0n 0 {band > 0 ? 0 : vsupply}
vt1n t1n 0 {band > 1 ? 0 : vsupply}
vt2n t2n 0 {band > 2 ? 0 : vsupply}
vt3n t3n 0 {band > 3 ? 0 : vsupply}
vt4n t4n 0 {band > 4 ? 0 : vsupply}
vt5n t5n 0 {band > 5 ? 0 : vsupply}
vt6n t6n 0 {band > 6 ? 0 : vsupply}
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
xpumpup vdda vss high 0 0 high vctrl_up vbn t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n r1 r0 pd charge_pump
xpumpdn vdda vss 0 high high 0 vctrl_dn vbn t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n r1 r0 pd charge_pump

* SWITCHING
* 2 ns pulses of UP alone, DN alone and both together, then a 600 ps pair, the longest reset pulse of the PFD.
.param tr=100p
vup up_source 0 pwl(0 0 10n 0 {10n+tr} {vsupply} 12n {vsupply} {12n+tr} 0
+ 50n 0 {50n+tr} {vsupply} 52n {vsupply} {52n+tr} 0 70n 0 {70n+tr} {vsupply} 70.6n {vsupply} {70.6n+tr} 0)
vupb upb_source 0 pwl(0 {vsupply} 10n {vsupply} {10n+tr} 0 12n 0 {12n+tr} {vsupply}
+ 50n {vsupply} {50n+tr} 0 52n 0 {52n+tr} {vsupply} 70n {vsupply} {70n+tr} 0 70.6n 0 {70.6n+tr} {vsupply})
vdn dn_source 0 pwl(0 0 30n 0 {30n+tr} {vsupply} 32n {vsupply} {32n+tr} 0
+ 50n 0 {50n+tr} {vsupply} 52n {vsupply} {52n+tr} 0 70n 0 {70n+tr} {vsupply} 70.6n {vsupply} {70.6n+tr} 0)
vdnb dnb_source 0 pwl(0 {vsupply} 30n {vsupply} {30n+tr} 0 32n 0 {32n+tr} {vsupply}
+ 50n {vsupply} {50n+tr} 0 52n 0 {52n+tr} {vsupply} 70n {vsupply} {70n+tr} 0 70.6n 0 {70.6n+tr} {vsupply})
rup up_source up 50
rupb upb_source upb 50
rdn dn_source dn 50
rdnb dnb_source dnb 50
vpreset preset 0 0
vddpump vdda_pump 0 {vsupply}
xpump vdda_pump vss up upb dn dnb pump_out vbn t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n r1 r0 pd charge_pump
vmeas pump_out vctrl 0
xfilter vdda vss vctrl preset pd loop_filter
.ic v(vctrl)={vlock}

.control
set num_threads=1
set failures = 0
set worst_mismatch = 0
set worst_flatness = 0

* CURRENTS OVER VCTRL
* Mismatch, and each leg against its own value at 0.6 V, from 0.45 to 0.8 V, which holds the preset and the
* ring's range at every corner. With vbn held, each leg follows the ring tail's own change with vctrl.
foreach ratio 12 10 8
  foreach code 0 3 6 7
    if $ratio = 12
      alterparam ratio1=1
      alterparam ratio0=0
    end
    if $ratio = 10
      alterparam ratio1=0
      alterparam ratio0=1
    end
    if $ratio = 8
      alterparam ratio1=0
      alterparam ratio0=0
    end
    alterparam band=$code
    reset
    dc vsweep 0.3 0.9 0.05
    let iup = i(vmeasup)
    let idn = -i(vmeasdn)
    let mismatch = 2 * (idn - iup) / (idn + iup)
    let up_flat = iup / iup[6] - 1
    let dn_flat = idn / idn[6] - 1
    echo "N = $ratio, band $code"
    print v(vsweep) iup idn mismatch up_flat dn_flat
    let window = (v(vsweep) gt 0.449) * (v(vsweep) lt 0.801)
    let mismatch_worst = vecmax(abs(mismatch) * window)
    let flat_worst = vecmax(abs(up_flat) * window)
    let flat_worst_dn = vecmax(abs(dn_flat) * window)
    if flat_worst_dn > flat_worst
      let flat_worst = flat_worst_dn
    end
    echo "worst mismatch from 0.45 to 0.8 V: $&mismatch_worst"
    echo "worst departure from the 0.6 V current: $&flat_worst"
    let previous = $worst_mismatch
    if mismatch_worst > previous
      set worst_mismatch = "$&mismatch_worst"
    end
    let previous = $worst_flatness
    if flat_worst > previous
      set worst_flatness = "$&flat_worst"
    end
    if $code = 6
      if $ratio = 12
        let i12 = iup[6]
        set i12_value = "$&i12"
      end
      if $ratio = 10
        let i10 = iup[6]
        set i10_value = "$&i10"
      end
      if $ratio = 8
        let i8 = iup[6]
        set i8_value = "$&i8"
      end
    end
  end
end
echo "worst mismatch over all cases: $worst_mismatch"
echo "worst departure over all cases: $worst_flatness"
let worst = $worst_mismatch
if worst > 0.1
  echo "FAIL: UP/DN mismatch above 10%"
  let count = $failures + 1
  set failures = "$&count"
end
let worst = $worst_flatness
if worst > 0.1
  echo "FAIL: a pump leg moves more than 10% over the range"
  let count = $failures + 1
  set failures = "$&count"
end

* RATIO STEPS
* x N is fixed by legs of 15, 12 and 10 units.
let step10 = $i10_value / $i12_value
let step8 = $i8_value / $i12_value
echo "N = 10 over N = 12: $&step10 (1.2), N = 8 over N = 12: $&step8 (1.5)"
if abs(step10 - 1.2) > 0.012 or abs(step8 - 1.5) > 0.015
  echo "FAIL: ratio steps off by more than 1%"
  let count = $failures + 1
  set failures = "$&count"
end

* SUPPLY AND POWER-DOWN AT N = 12, BAND 6
alterparam ratio1=1
alterparam ratio0=0
alterparam band=6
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
if abs(iup_pd) > 50e-9 or abs(idn_pd) > 50e-9 or abs(isupply_pd) > 1e-6
  echo "FAIL: pump still draws or delivers current with pd"
  let count = $failures + 1
  set failures = "$&count"
end
alter vpd dc = 0

* SWITCHING AT N = 12, BAND 6, AT THE LOCKED VCTRL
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
echo "600 ps of UP and DN together add the charge of $&short_offset ps of pump current"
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
if abs(short_offset) > 30
  echo "FAIL: a 600 ps pair leaves more than 30 ps of pump charge"
  let count = $failures + 1
  set failures = "$&count"
end

echo "failures: $failures"
.endc
.end
