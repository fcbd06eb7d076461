ref_buffer testbench

* CORNER
* ss: mos_ss, res_wcs, cap_wcs, 105 C, 1.14 V. ff: mos_ff, res_bcs, cap_bcs, -40 C, 1.26 V.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vsupply=1.2

.include sg13g2_stdcell.spice
.include ../build/netlist/ref_buffer.spice
.include ../build/netlist/pfd.spice

.csparam vsup={vsupply}
.csparam vmid={vsupply/2}
.csparam v20={0.2*vsupply}
.csparam v80={0.8*vsupply}

* SUPPLIES
vdd vddd 0 {vsupply}
vss vss 0 0

* REFERENCE PIN
vref ref_source 0 pulse(0 {vsupply} 6n 100p 100p 9.9n 20n)
rref ref_source ref_clk 50

* DEVICE UNDER TEST
xbuffer vddd vss ref_clk refb ref_buffer

* LOADS
* The PFD is held off, so its ref pin shows only its clock inputs. The bypass inputs of the
* four phase buffers on refb are left out, about 16 fF that the path skew bench carries.
xpfd vddd vss refb vss vss up upb dn dnb up2 up2b dn2 dn2b phase_ok pfd
xrefn refn refb vddd vss sg13g2_inv_1
xlogic logic_q logic_qn refb vss vddd vddd vss sg13g2_dfrbp_1
xwire refb vss cparasitic C=20f

.control
set num_threads=1
let failures = 0
tran 1p 46n 0 5p

let delay_rise = -1
let delay_fall = -1
let edge_rise = -1
let edge_fall = -1
let high_time = -1
meas tran delay_rise trig v(ref_clk) val=$&vmid rise=2 targ v(refb) val=$&vmid rise=2
meas tran delay_fall trig v(ref_clk) val=$&vmid fall=2 targ v(refb) val=$&vmid fall=2
meas tran edge_rise trig v(refb) val=$&v20 rise=2 targ v(refb) val=$&v80 rise=2
meas tran edge_fall trig v(refb) val=$&v80 fall=2 targ v(refb) val=$&v20 fall=2
meas tran high_time trig v(refb) val=$&vmid rise=2 targ v(refb) val=$&vmid fall=2
let supply = 0
meas tran supply avg i(vdd) from=26n to=46n
let duty = high_time / 20n * 100
let power = -supply * vsup * 1e6

echo "delay rise $&delay_rise, fall $&delay_fall"
echo "output edge 20-80% rise $&edge_rise, fall $&edge_fall"
echo "output duty $&duty %, supply power $&power uW with the loads"
if delay_rise < 0 or delay_fall < 0 or edge_rise < 0 or edge_fall < 0 or high_time < 0
  echo "a measure failed: FAIL"
  let failures = failures + 1
end
echo "failures $&failures"
.endc

.end
