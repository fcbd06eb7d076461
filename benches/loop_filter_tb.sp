loop_filter testbench

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, 105 C, 1.14 V. ff: mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include ../build/netlist/loop_filter.spice
.include ../build/netlist/charge_pump.spice

.param tpreset=2n
.param pump_pd=0
.csparam tstart={tpreset}

* SUPPLIES
vdd vdda 0 {vsupply}
vss vss 0 0

* CONTROLS
vpreset preset_source 0 pwl(0 0 {tpreset} 0 {tpreset+100p} {vsupply})
rpreset preset_source preset 50
vpd pd 0 0
vpumppd pumppd 0 {pump_pd*vsupply}

* PUMP BIAS
* Band 4 at 21 uA a tail unit, the middle of the range.
iref vdda vbn 588u
xref vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=28
vhigh high 0 {vsupply}

* SETTLING FROM BOTH RAILS
* Each filter carries an idle pump as its load on vctrl.
vfilter vdda_filter 0 {vsupply}
xlow vdda_filter vss vlow preset pd loop_filter
xpumplow vdda vss 0 high 0 high vlow vbn high high high high 0 0 0 0 0 0 0 high high high high 0 pumppd charge_pump
xhigh vdda_filter vss vhigh preset pd loop_filter
xpumphigh vdda vss 0 high 0 high vhigh vbn high high high high 0 0 0 0 0 0 0 high high high high 0 pumppd charge_pump
.ic v(vlow)=0 v(vhigh)={vsupply}

* LEAKAGE
* vctrl is forced by a source, the preset is off and the pump idles.
vforce vleak 0 0.6
vpresetoff presetoff 0 0
xleak vdda vss vleak presetoff pd loop_filter
xpumpleak vdda vss 0 high 0 high vleak vbn high high high high 0 0 0 0 0 0 0 high high high high 0 pumppd charge_pump

* POWER-DOWN
* pd with the preset still asserted must leave no current in the preset path.
vfilteroff vdda_off 0 {vsupply}
xoff vdda_off vss voff high high loop_filter

.control
set num_threads=1
set failures = 0

* PRESET SETTLING
tran 50p 600n
let vfinal_low = -1
let vfinal_high = -1
meas tran vfinal_low avg v(vlow) from=550n to=600n
meas tran vfinal_high avg v(vhigh) from=550n to=600n
if vfinal_low < 0 or vfinal_high < 0
  echo "preset: measure failed"
  let count = $failures + 1
  set failures = "$&count"
end
let error_low = abs(v(vlow) - vfinal_low) / vfinal_low
let error_high = abs(v(vhigh) - vfinal_high) / vfinal_high
let settle_low = -1
let settle_high = -1
meas tran settle_low when error_low=1e-3 fall=last
meas tran settle_high when error_high=1e-3 fall=last
if settle_low < 0 or settle_high < 0
  echo "settling: measure failed"
  let count = $failures + 1
  set failures = "$&count"
end
let settle_low_ns = (settle_low - tstart) * 1e9
let settle_high_ns = (settle_high - tstart) * 1e9
let supply = -i(vfilter) / 2
let ipreset = -1
meas tran ipreset avg supply from=550n to=600n
echo "preset voltage from 0 V:      $&vfinal_low V"
echo "preset voltage from vdd:      $&vfinal_high V"
echo "settling to 0.1% from 0 V:    $&settle_low_ns ns"
echo "settling to 0.1% from vdd:    $&settle_high_ns ns"
echo "preset supply current:        $&ipreset A"
if settle_low_ns > 160 or settle_high_ns > 160
  echo "FAIL: preset settles later than 160 ns"
  let count = $failures + 1
  set failures = "$&count"
end

* LEAKAGE AT 105 C
option temp=105
dc vforce 0.3 0.95 0.05
let leakage = i(vforce)
print v(vleak) leakage
let ioff = vecmax(abs(i(vfilteroff)))
echo "supply current with pd and preset both high: $&ioff A"
let worst = vecmax(abs(leakage))
echo "worst leakage magnitude into vctrl: $&worst A"
if worst > 2e-9
  echo "FAIL: leakage above 2 nA"
  let count = $failures + 1
  set failures = "$&count"
end

echo "failures: $failures"
.endc
.end
