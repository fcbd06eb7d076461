pfd testbench

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, 105 C, 1.14 V. ff: mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include sg13g2_stdcell.spice
.include ../build/netlist/pfd.spice

.param phase=0
.param tref=6n
.param tdisable=1
.csparam vsup={vsupply}
.csparam vmid={vsupply/2}
.csparam vhigh={0.95*vsupply}
.csparam vlow={0.1*vsupply}

* SUPPLIES
vdd vddd 0 {vsupply}
vss vss 0 0

* CLOCKS
* A positive phase makes fb late, so UP must be the longer pulse.
vref ref_source 0 pulse(0 {vsupply} {tref} 100p 100p 9.9n 20n)
vfb fb_source 0 pulse(0 {vsupply} {tref+phase} 100p 100p 9.9n 20n)
rref ref_source ref 50
rfb fb_source fb 50

* ENABLE
ven enable_source 0 pwl(0 {vsupply} {tdisable} {vsupply} {tdisable+100p} 0)
ren enable_source pfd_en 50

* DEVICE UNDER TEST
xpfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd
xload_ok phase_ok vss cparasitic C=5f

* PUMP SWITCH LOADS
.subckt switch_load gate vdd vss
xn vss gate vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=2
xp vdd gate vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 m=2
.ends
xload_up up vddd vss switch_load
xload_upb upb vddd vss switch_load
xload_dn dn vddd vss switch_load
xload_dnb dnb vddd vss switch_load

.control
set num_threads=1
let failures = 0

* PHASE SWEEP
* The first reference cycle settles the flip-flops from the operating point, and the second is measured.
compose phases values 0 20p (-20p) 100p (-100p) 1n (-1n)
let up_width = phases * 0
let dn_width = phases * 0
let index = 0
while index < length(phases)
  let phase = phases[index]
  alterparam phase = $&phase
  reset
  tran 1p 42n 0 5p

  let wup = -1
  let wdn = -1
  let upmax = -1
  let dnmax = -1
  meas tran wup trig v(up) val=$&vmid rise=1 td=20n targ v(up) val=$&vmid fall=1 td=20n
  meas tran wdn trig v(dn) val=$&vmid rise=1 td=20n targ v(dn) val=$&vmid fall=1 td=20n
  meas tran upmax max v(up) from=20n to=30n
  meas tran dnmax max v(dn) from=20n to=30n
  if wup < 0 or wdn < 0
    echo "phase $&phase: measure failed"
    let failures = failures + 1
  end
  let up_width[index] = wup
  let dn_width[index] = wdn
  let gain_error = (wup - wdn - phases[index]) * 1e12
  echo "phase $&phase: up $&wup dn $&wdn  up-dn-phase $&gain_error ps  peaks $&upmax $&dnmax V"
  if upmax < vhigh or dnmax < vhigh
    echo "  FAIL: a pulse misses full swing"
    let failures = failures + 1
  end
  if abs(gain_error) > 5
    echo "  FAIL: up-dn differs from the phase by more than 5 ps"
    let failures = failures + 1
  end

  if index = 0
    * Skews may have either sign, so a failed measure is marked by 1 s.
    let tq_up = 1
    let tq_dn = 1
    let tskew_rise = 1
    let tskew_fall = 1
    let tskew_dn_rise = 1
    let tskew_dn_fall = 1
    let wreset = 1
    let supply = 1
    meas tran tq_up trig v(ref) val=$&vmid rise=1 td=20n targ v(up) val=$&vmid rise=1 td=20n
    meas tran tq_dn trig v(fb) val=$&vmid rise=1 td=20n targ v(dn) val=$&vmid rise=1 td=20n
    meas tran tskew_rise trig v(upb) val=$&vmid fall=1 td=20n targ v(up) val=$&vmid rise=1 td=20n
    meas tran tskew_fall trig v(upb) val=$&vmid rise=1 td=20n targ v(up) val=$&vmid fall=1 td=20n
    meas tran tskew_dn_rise trig v(dnb) val=$&vmid fall=1 td=20n targ v(dn) val=$&vmid rise=1 td=20n
    meas tran tskew_dn_fall trig v(dnb) val=$&vmid rise=1 td=20n targ v(dn) val=$&vmid fall=1 td=20n
    meas tran wreset trig v(xpfd.reset_n) val=$&vmid fall=1 td=20n targ v(xpfd.reset_n) val=$&vmid rise=1 td=20n
    meas tran supply avg i(vdd) from=21n to=41n
    let power = -supply * vsup * 1e6
    let clock_skew = (tq_dn - tq_up) * 1e12
    echo "clock to up $&tq_up, clock to dn $&tq_dn, dn later by $&clock_skew ps"
    echo "upb leads up by $&tskew_rise rising and $&tskew_fall falling"
    echo "dnb leads dn by $&tskew_dn_rise rising and $&tskew_dn_fall falling"
    echo "reset_n low for $&wreset, supply power $&power uW at 50 MHz"
    let total = abs(tq_up) + abs(tq_dn) + abs(tskew_rise) + abs(tskew_fall)
    let total = total + abs(tskew_dn_rise) + abs(tskew_dn_fall) + abs(wreset) + abs(supply)
    if total > 1m
      echo "  FAIL: a timing measure failed"
      let failures = failures + 1
    end
  end
  let index = index + 1
end

* RESET PULSE AND MATCHING
let pulse = up_width[0] * 1e12
let match_zero = (up_width[0] - dn_width[0]) * 1e12
let match_20 = (up_width[1] - dn_width[2]) * 1e12
let match_100 = (up_width[3] - dn_width[4]) * 1e12
let match_1n = (up_width[5] - dn_width[6]) * 1e12
echo "reset pulse (up width at zero phase) $&pulse ps"
if pulse >= 250 and pulse <= 600
  echo "reset pulse 250 to 600 ps: PASS"
else
  echo "reset pulse 250 to 600 ps: FAIL"
  let failures = failures + 1
end
echo "up minus dn width at mirrored phases: 0 $&match_zero, 20p $&match_20, 100p $&match_100, 1n $&match_1n ps"
if abs(match_zero) <= 10 and abs(match_20) <= 10 and abs(match_100) <= 10 and abs(match_1n) <= 10
  echo "up and dn matched within 10 ps: PASS"
else
  echo "up and dn matched within 10 ps: FAIL"
  let failures = failures + 1
end
if up_width[5] > dn_width[5] and dn_width[6] > up_width[6]
  echo "late fb gives the longer up pulse: PASS"
else
  echo "late fb gives the longer up pulse: FAIL"
  let failures = failures + 1
end

* ENABLE HOLD
* pfd_en falls in the middle of an up pulse and stays low for three cycles of both clocks.
alterparam phase = 1n
alterparam tdisable = 26.6n
reset
tran 1p 100n 0 10p
let held_up = -1
let held_dn = -1
let held_upb = -1
let held_dnb = -1
let held_ok = -1
meas tran held_up max v(up) from=28n to=100n
meas tran held_dn max v(dn) from=28n to=100n
meas tran held_upb min v(upb) from=28n to=100n
meas tran held_dnb min v(dnb) from=28n to=100n
meas tran held_ok max v(phase_ok) from=28n to=100n
echo "pfd_en low: up max $&held_up, dn max $&held_dn, upb min $&held_upb, dnb min $&held_dnb, phase_ok max $&held_ok V"
if held_up >= 0 and held_dn >= 0 and held_up < vlow and held_dn < vlow and held_upb > vhigh and held_dnb > vhigh and held_ok >= 0 and held_ok < vlow
  echo "pfd_en low holds up = dn = phase_ok = 0 with both clocks running: PASS"
else
  echo "pfd_en low holds up = dn = phase_ok = 0 with both clocks running: FAIL"
  let failures = failures + 1
end

echo "failures $&failures"
.endc

.end
