phase_buffer testbench

* CORNER
* ss: mos_ss, cap_wcs, 105 C, 1.14 V, vctrl 0.5 and 0.7 V. ff: mos_ff, cap_bcs, -40 C, 1.26 V, vctrl 0.6 and 0.8 V.
* With mos_tt_mismatch every buffer is a random draw, and the twelve samples give the delay sigma.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vctrl_low=0.55 vctrl_high=0.75
.option seed=7
.csparam vdd={vdd}

.include sg13g2_stdcell.spice
.include ../build/netlist/phase_buffer.spice

.param vctrl_mid={(vctrl_low+vctrl_high)/2}
.param edge=100p rsource=100
.param f_high=600e6 f_low=400e6 f_ref=50e6

* SUPPLIES
* Every buffer has its own supply so that its power can be read. The loads run from vload.
vload vload 0 {vdd}

* RING PHASES
* Each side swings from vdd down to vctrl with 100 ps edges. Cases are named by frequency
* (6 for 600 MHz, 4 for 400 MHz), by vctrl (l low, h high, m between) and e for the equivalent load.
vp6l p6l 0 pulse({vctrl_low} {vdd} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})
vn6l n6l 0 pulse({vdd} {vctrl_low} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})
vp6h p6h 0 pulse({vctrl_high} {vdd} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})
vn6h n6h 0 pulse({vdd} {vctrl_high} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})
vp4l p4l 0 pulse({vctrl_low} {vdd} 0 {edge} {edge} {0.5/f_low-edge} {1/f_low})
vn4l n4l 0 pulse({vdd} {vctrl_low} 0 {edge} {edge} {0.5/f_low-edge} {1/f_low})
vp4h p4h 0 pulse({vctrl_high} {vdd} 0 {edge} {edge} {0.5/f_low-edge} {1/f_low})
vn4h n4h 0 pulse({vdd} {vctrl_high} 0 {edge} {edge} {0.5/f_low-edge} {1/f_low})
vp6m p6m 0 pulse({vctrl_mid} {vdd} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})
vn6m n6m 0 pulse({vdd} {vctrl_mid} 0 {edge} {edge} {0.5/f_high-edge} {1/f_high})

* REFERENCE CLOCK
* The buffered reference reaches byp in every mode, so it toggles in the normal runs too.
vref ref 0 pulse(0 {vdd} 3.3n {edge} {edge} {0.5/f_ref-edge} {1/f_ref})

* BUFFERS WITH THE SERIALIZER LOAD
.subckt bench_real ptop ntop ref vload vsel vpd vdd_dut
rp ptop inp {rsource}
rn ntop inn {rsource}
rb ref byp 50
xdut vdd_dut 0 inp inn byp vsel vpd out phase_buffer
xf0 q0 qn0 out 0 vload vload 0 sg13g2_dfrbp_1
xf1 q1 qn1 out 0 vload vload 0 sg13g2_dfrbp_1
xf2 q2 qn2 out 0 vload vload 0 sg13g2_dfrbp_1
xf3 q3 qn3 out 0 vload vload 0 sg13g2_dfrbp_1
xwire out 0 cparasitic C=20f
xdiv div out vload 0 sg13g2_inv_1
.ends

* BUFFERS WITH THE EQUIVALENT LOAD
* 31.2 fF is four Liberty CLK pins of 2.8 fF plus 20 fF of wire.
.subckt bench_equiv ptop ntop ref vload vsel vpd vdd_dut
rp ptop inp {rsource}
rn ntop inn {rsource}
rb ref byp 50
xdut vdd_dut 0 inp inn byp vsel vpd out phase_buffer
xload out 0 cparasitic C=31.2f
xdiv div out vload 0 sg13g2_inv_1
.ends

v6l s6l 0 {vdd}
x6l p6l n6l ref vload 0 0 s6l bench_real
v6le s6le 0 {vdd}
x6le p6l n6l ref vload 0 0 s6le bench_equiv
v6h s6h 0 {vdd}
x6h p6h n6h ref vload 0 0 s6h bench_real
v6he s6he 0 {vdd}
x6he p6h n6h ref vload 0 0 s6he bench_equiv
v4l s4l 0 {vdd}
x4l p4l n4l ref vload 0 0 s4l bench_real
v4le s4le 0 {vdd}
x4le p4l n4l ref vload 0 0 s4le bench_equiv
v4h s4h 0 {vdd}
x4h p4h n4h ref vload 0 0 s4h bench_real
v4he s4he 0 {vdd}
x4he p4h n4h ref vload 0 0 s4he bench_equiv

* BYPASS
* The ring is powered down in bypass, so both inputs sit at vdd.
vsel sel 0 {vdd}
vbyp sbyp 0 {vdd}
xbyp vload vload ref vload sel 0 sbyp bench_real

* POWER-DOWN
* The ring's outputs sit near vdd in power-down, and the reference keeps running on byp.
vpdn spdn 0 {vdd}
xpdn vload vload ref vload 0 vload spdn bench_real

* MISMATCH SAMPLES
vmc smc 0 {vdd}
xmc0 p6m n6m ref vload 0 0 smc bench_equiv
xmc1 p6m n6m ref vload 0 0 smc bench_equiv
xmc2 p6m n6m ref vload 0 0 smc bench_equiv
xmc3 p6m n6m ref vload 0 0 smc bench_equiv
xmc4 p6m n6m ref vload 0 0 smc bench_equiv
xmc5 p6m n6m ref vload 0 0 smc bench_equiv
xmc6 p6m n6m ref vload 0 0 smc bench_equiv
xmc7 p6m n6m ref vload 0 0 smc bench_equiv
xmc8 p6m n6m ref vload 0 0 smc bench_equiv
xmc9 p6m n6m ref vload 0 0 smc bench_equiv
xmc10 p6m n6m ref vload 0 0 smc bench_equiv
xmc11 p6m n6m ref vload 0 0 smc bench_equiv

.tran 10p 25n 0 10p

.control
run
let half = vdd/2
let t0 = 4n
let t1 = 24n
let failed = 0

* DELAY, DUTY AND POWER
* Six cycles after 4 ns, each timed from the differential crossing at the pins. A failed
* measure keeps its old value, so every result is preset and checked.
echo "case  rise_ps  fall_ps  rise_spread_ps  duty_pct  power_uW"
foreach case 6l 6le 6h 6he 4l 4le 4h 4he
  let vdi = v(x{$case}.inp) - v(x{$case}.inn)
  let sumr = 0
  let sumf = 0
  let sumhigh = 0
  let sumperiod = 0
  let dmin = 1
  let dmax = 0
  let n = 0
  let k = 1
  while n < 6
    if k > 40
      let failed = failed + 1
      break
    end
    let tc = 0
    meas tran tc when vdi=0 rise=$&k
    if tc > t0
      let tout = 0
      meas tran tout when v(x{$case}.out)=$&half rise=1 td=$&tc
      let d = tout - tc
      if d <= 0
        let failed = failed + 1
      end
      let sumr = sumr + d
      if d < dmin
        let dmin = d
      end
      if d > dmax
        let dmax = d
      end
      let trise = tout
      let knext = k + 1
      let tnext = 0
      meas tran tnext when vdi=0 rise=$&knext
      if tnext <= tc
        let failed = failed + 1
      end
      let sumperiod = sumperiod + tnext - tc
      let tc = 0
      meas tran tc when vdi=0 fall=$&k
      let tout = 0
      meas tran tout when v(x{$case}.out)=$&half fall=1 td=$&tc
      if tout <= tc
        let failed = failed + 1
      end
      let sumf = sumf + tout - tc
      let sumhigh = sumhigh + tout - trise
      let n = n + 1
    end
    let k = k + 1
  end
  let isup = 0
  meas tran isup avg i(v{$case}) from=$&t0 to=$&t1
  let rise_ps = sumr/n*1e12
  let fall_ps = sumf/n*1e12
  let spread_ps = (dmax - dmin)*1e12
  let duty_pct = sumhigh/sumperiod*100
  let power_uw = -isup*vdd*1e6
  echo "$case  $&rise_ps  $&fall_ps  $&spread_ps  $&duty_pct  $&power_uw"
end

* BYPASS
let tc = 0
let tout = 0
meas tran tc when v(xbyp.byp)=$&half rise=1
meas tran tout when v(xbyp.out)=$&half rise=1 td=$&tc
let byp_rise_ps = (tout - tc)*1e12
if tout <= tc
  let failed = failed + 1
end
let tc = 0
let tout = 0
meas tran tc when v(xbyp.byp)=$&half fall=1
meas tran tout when v(xbyp.out)=$&half fall=1 td=$&tc
let byp_fall_ps = (tout - tc)*1e12
if tout <= tc
  let failed = failed + 1
end
let tr1 = 0
let tf1 = 0
let tr2 = 0
meas tran tr1 when v(xbyp.out)=$&half rise=1
meas tran tf1 when v(xbyp.out)=$&half fall=1 td=$&tr1
meas tran tr2 when v(xbyp.out)=$&half rise=2
if tr2 <= tf1
  let failed = failed + 1
end
let byp_duty = (tf1 - tr1)/(tr2 - tr1)*100
meas tran byp_max max v(xbyp.out) from=4n to=25n
meas tran byp_min min v(xbyp.out) from=4n to=25n
echo "bypass  rise_ps $&byp_rise_ps  fall_ps $&byp_fall_ps  duty_pct $&byp_duty  swing $&byp_min to $&byp_max"

* STATIC CURRENT IN BYPASS AND POWER-DOWN
* Averaged between the reference's edges (3.3 and 13.3 ns), so that only a static path is left.
meas tran byp_high avg i(vbyp) from=6n to=12n
meas tran byp_low avg i(vbyp) from=16n to=22n
meas tran pd_high avg i(vpdn) from=6n to=12n
meas tran pd_low avg i(vpdn) from=16n to=22n
meas tran pd_max max v(xpdn.out) from=4n to=25n
let byp_high_na = -byp_high*1e9
let byp_low_na = -byp_low*1e9
let pd_high_na = -pd_high*1e9
let pd_low_na = -pd_low*1e9
let pd_out_mv = pd_max*1e3
echo "static  bypass_na $&byp_high_na $&byp_low_na  power_down_na $&pd_high_na $&pd_low_na  power_down_out_max_mv $&pd_out_mv"

* MISMATCH
let vdi = v(xmc0.inp) - v(xmc0.inn)
meas tran tcr when vdi=0 rise=5
meas tran tcf when vdi=0 fall=5
let sumr = 0
let sumr2 = 0
let sumf = 0
let sumf2 = 0
foreach m 0 1 2 3 4 5 6 7 8 9 10 11
  let tout = 0
  meas tran tout when v(xmc{$m}.out)=$&half rise=1 td=$&tcr
  if tout <= tcr
    let failed = failed + 1
  end
  let dr = (tout - tcr)*1e12
  let tout = 0
  meas tran tout when v(xmc{$m}.out)=$&half fall=1 td=$&tcf
  if tout <= tcf
    let failed = failed + 1
  end
  let df = (tout - tcf)*1e12
  let sumr = sumr + dr
  let sumr2 = sumr2 + dr*dr
  let sumf = sumf + df
  let sumf2 = sumf2 + df*df
  echo "sample $m  rise_ps $&dr  fall_ps $&df"
end
let sigma_rise = sqrt((sumr2 - sumr*sumr/12)/11)
let sigma_fall = sqrt((sumf2 - sumf*sumf/12)/11)
echo "samples  sigma_rise_ps $&sigma_rise  sigma_fall_ps $&sigma_fall"
echo "failed measures $&failed"
.endc

.end
