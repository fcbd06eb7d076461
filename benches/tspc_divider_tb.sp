tspc_divider testbench

* CORNER
* tt is the default. For ss use mos_ss, cap_wcs, supply=1.14, .temp 105 and corner=1,
* for ff use mos_ff, cap_bcs, supply=1.26, .temp -40 and corner=2.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param supply=1.2
.temp 27
.csparam corner=0

.include sg13g2_stdcell.spice
.include ../build/netlist/tspc_divider.spice

.param freq=600e6 r1=1 r0=0
.csparam supply=supply

* Set sweep to 1 to also search for the highest working clock (a few minutes more).
.csparam sweep=0

* SUPPLIES AND CONTROLS
Vdd vddd 0 {supply}
Vload vload 0 {supply}
Vss vss 0 0
Vr1 r1 0 {supply*r1}
Vr0 r0 0 {supply*r0}
* Release in the clock's low phase, three quarters of a period after the fourth rising edge
.param trelease={0.3n+3.75/freq}
Vrst rst 0 PWL(0 {supply} {trelease-20p} {supply} {trelease+20p} 0)

* PHASE BUFFER OUTPUT
Vclk clk_source 0 PULSE(0 {supply} 0.3n 40p 40p {0.5/freq-40p} {1/freq})
Rclk clk_source clk 50

* DEVICE UNDER TEST
Xdut vddd vss clk rst r1 r0 out tspc_divider

* LOAD: PFD fb pin, Gray counter clock, wire
* The CLK pin of sg13g2_dfrbp_1 drives only an inverter of inv_1 size, which feeds
* about 5 fF inside the cell, so each pin is modelled that way to halve the run time.
Xfb fb_clk out vload vss sg13g2_inv_1
Cfb fb_clk 0 5f
Xgray gray_clk out vload vss sg13g2_inv_1
Cgray gray_clk 0 5f
Cwire out 0 20f

* POWER-UP STATE
* Every internal node starts from its own value, drawn in the control section.
.param ic_clkb=0 ic_copy_q2=0 ic_count_clk=0 ic_count_foot=0 ic_eval1=0 ic_eval2=0
.param ic_eval3=0 ic_latch1=0 ic_latch2=0 ic_latch3=0 ic_latch4=0 ic_mid1=0 ic_mid3=0
.param ic_n1=0 ic_n2=0 ic_n3=0 ic_not_q1=0 ic_not_q2=0 ic_not_q3=0 ic_q1=0 ic_q2=0
.param ic_q3=0 ic_reset_rail=0 ic_toggle_f=0 ic_toggle_n=0 ic_toggle_p=0 ic_toggle_q=0
.param ic_toggle_y=0 ic_rst_n=0 ic_out=0
.ic v(xdut.clkb)={ic_clkb} v(xdut.copy_q2)={ic_copy_q2} v(xdut.count_clk)={ic_count_clk}
.ic v(xdut.count_foot)={ic_count_foot} v(xdut.eval1)={ic_eval1} v(xdut.eval2)={ic_eval2}
.ic v(xdut.eval3)={ic_eval3} v(xdut.latch1)={ic_latch1} v(xdut.latch2)={ic_latch2}
.ic v(xdut.latch3)={ic_latch3} v(xdut.latch4)={ic_latch4} v(xdut.mid1)={ic_mid1}
.ic v(xdut.mid3)={ic_mid3} v(xdut.n1)={ic_n1} v(xdut.n2)={ic_n2} v(xdut.n3)={ic_n3}
.ic v(xdut.not_q1)={ic_not_q1} v(xdut.not_q2)={ic_not_q2} v(xdut.not_q3)={ic_not_q3}
.ic v(xdut.q1)={ic_q1} v(xdut.q2)={ic_q2} v(xdut.q3)={ic_q3}
.ic v(xdut.reset_rail)={ic_reset_rail} v(xdut.toggle_f)={ic_toggle_f}
.ic v(xdut.toggle_n)={ic_toggle_n} v(xdut.toggle_p)={ic_toggle_p}
.ic v(xdut.toggle_q)={ic_toggle_q} v(xdut.toggle_y)={ic_toggle_y} v(xdut.rst_n)={ic_rst_n} v(out)={ic_out}

.option method=trap

.control
set nodes = ( clkb copy_q2 count_clk count_foot eval1 eval2 eval3 latch1 latch2 latch3 latch4 mid1 mid3 n1 n2 n3 not_q1 not_q2 not_q3 q1 q2 q3 reset_rail rst_n toggle_f toggle_n toggle_p toggle_q toggle_y out )
let vdd = supply
let half = vdd/2
let failures = 0
let cases = 0

* Vectors that live across runs are made before the first analysis, because a vector
* made later belongs to that run's plot and disappears with the next one.
let index = 1
let state = 1
let earliest = 1
let latest = 0
let top = 0
let clock = 0
let going = 0
let trial = 0
let ok = 0
let divide = 0
let release = 0
let settled = 0
let cycles = 0

* Power-up states come from one fixed seed, so every run draws the same list.
setseed 4711
let nstate = 8

* RATIO CASES
* 1.25 times the top band's highest frequency (1350, 932 and 1920 MHz)
set freqs = ( 1.6875e9 1.6875e9 1.6875e9 )
set cname = tt
if corner eq 1
  set freqs = ( 1.165e9 1.165e9 1.165e9 )
  set cname = ss
end
if corner eq 2
  set freqs = ( 2.4e9 2.4e9 2.4e9 )
  set cname = ff
end
set ratios = ( 8 10 12 )
set codes1 = ( 0 0 1 )
set codes0 = ( 0 1 0 )

let index = 1
while index le 3
  set f = $freqs[$&index]
  set n = $ratios[$&index]
  alterparam freq = $f
  alterparam r1 = $codes1[$&index]
  alterparam r0 = $codes0[$&index]
  let state = 1
  let earliest = 1
  let latest = 0
  while state le nstate
    foreach node $nodes
      let level = vdd*rnd(1001)/1000
      alterparam ic_$node = $&level
    end
    reset
    let period = 1/$f
    let step = period/50
    let release = 0.3n + 3.75*period
    let stop = release + 11.3*$n*period
    tran $&step $&stop uic

    * output held during reset
    let hold_low = 0
    let hold_high = 0
    let settled = release/2
    meas tran hold_low min v(out) from=$&settled to=$&release
    meas tran hold_high max v(out) from=$&settled to=$&release
    let held = (hold_low gt 0.9*vdd) or (hold_high lt 0.1*vdd)

    * eleven rising edges after release give ten periods
    let edge = 1
    let bad = 0
    let first = -1
    let last = -1
    let previous = -1
    let worst = 0
    while edge le 11
      let t = -1
      meas tran t when v(out)=$&half rise=$&edge from=$&release
      if t lt 0
        let bad = 1
      else
        if edge eq 1
          let first = t
        else
          let error = abs((t - previous)*$f - $n)
          if error gt worst
            let worst = error
          end
        end
        let previous = t
      end
      let edge = edge + 1
    end
    let last = previous
    let ratio = (last - first)*$f/10
    * The first edge follows the N-th clock rise after release by less than a period
    let cycles = (first - release)*$f + 0.75
    let clock_edge = -1
    meas tran clock_edge when v(clk)=$&half rise=last to=$&first
    let delay = first - clock_edge
    let current = 0
    meas tran current avg i(Vdd) from=$&first to=$&last
    let power = -current*vdd
    let cases = cases + 1
    if (first gt 0) and (first lt earliest)
      let earliest = first
    end
    if first gt latest
      let latest = first
    end
    if (bad eq 0) and (worst lt 0.02) and (held eq 1) and (cycles gt $n) and (cycles lt $n + 1)
      echo "PASS $cname f=$f N=$n state=$&state ratio=$&ratio first_edge_cycles=$&cycles clk_to_out=$&delay power=$&power"
    else
      echo "FAIL $cname f=$f N=$n state=$&state ratio=$&ratio worst_period_error=$&worst held=$&held first_edge_cycles=$&cycles"
      let failures = failures + 1
    end
    let state = state + 1
  end

  * the first edge must not depend on the power-up state
  let spread = latest - earliest
  let cases = cases + 1
  if spread lt 0.25/$f
    echo "PASS $cname f=$f N=$n first edge after release, spread over states $&spread s"
  else
    echo "FAIL $cname f=$f N=$n first edge after release, spread over states $&spread s"
    let failures = failures + 1
  end
  let index = index + 1
end
echo "ratio cases $&cases failures $&failures"

* TOP FREQUENCY
* Raise the clock in 400 MHz steps from 1.6 GHz at N = 10 and 12 and keep the last frequency
* at which both runs count right.
let top = 0
let clock = 1.6e9
let going = sweep
while (going eq 1) and (clock le 8e9)
  let trial = 0
  let ok = 1
  while trial lt 2
    if trial eq 0
      alterparam r1 = 0
      alterparam r0 = 1
      let divide = 10
    else
      alterparam r1 = 1
      alterparam r0 = 0
      let divide = 12
    end
    alterparam freq = $&clock
    foreach node $nodes
      let level = vdd*rnd(1001)/1000
      alterparam ic_$node = $&level
    end
    reset
    let period = 1/clock
    let step = period/50
    let release = 0.3n + 3.75*period
    let stop = release + 7*divide*period
    tran $&step $&stop uic
    let t1 = -1
    let t6 = -1
    meas tran t1 when v(out)=$&half rise=1 from=$&release
    meas tran t6 when v(out)=$&half rise=6 from=$&release
    if (t1 lt 0) or (t6 lt 0)
      let ok = 0
    else
      if abs((t6 - t1)*clock/5 - divide) gt 0.02
        let ok = 0
      end
    end
    let trial = trial + 1
  end
  if ok eq 1
    let top = clock
    let clock = clock + 0.4e9
  else
    let going = 0
  end
end
if sweep eq 1
  echo "$cname highest working clock $&top Hz"
end

.endc
.end
