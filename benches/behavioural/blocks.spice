* Behavioural stand-ins for the analog blocks, with the ports of the transistor cells.
* They serve the first closed loop and the bring-up of each block; never inside the IP.

* RING
* A quadrature oscillator whose rate follows vbp: band centres from 290 to 850 MHz at the
* preset, fractional gain 2.5 /V. The kick starts it, and the cubic term holds the amplitude.
.subckt ring vdda vss vbn vbp b0 b1 b2 b0n b1n b2n p0 p1 p2 p3 p4 p5 p6 p7
.param vpre=0.6 kfrac=2.5
bcode code vss v = (v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6)
bomega omega vss v = 6.283185307e-9*max(50e6, (290e6 + 80e6*v(code))*(1 + kfrac*(vpre - v(vbp))))*(v(vbn)>0.3)
cx x vss 1p
cy y vss 1p
bx vss x i = 1e-3*(-v(omega)*v(y) + (1 - v(x)^2 - v(y)^2)*v(x))
by vss y i = 1e-3*(v(omega)*v(x) + (1 - v(x)^2 - v(y)^2)*v(y))
ikick vss x pulse(0 1u 0 10p 10p 100p 1)
bp0 p0 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*1.000000 - v(x)*0.000000)))/2
bp1 p1 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*0.707107 - v(x)*0.707107)))/2
bp2 p2 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*0.000000 - v(x)*1.000000)))/2
bp3 p3 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*-0.707107 - v(x)*0.707107)))/2
bp4 p4 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*-1.000000 - v(x)*0.000000)))/2
bp5 p5 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*-0.707107 - v(x)*-0.707107)))/2
bp6 p6 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*-0.000000 - v(x)*-1.000000)))/2
bp7 p7 vss v = v(vdda) - (v(vdda)-v(vbp))*(1 - tanh(6*(v(y)*0.707107 - v(x)*-0.707107)))/2
.ends

* REPLICA BIAS
* vbp follows vctrl; the second pump moves it by rprop times the main pump current.
.subckt replica_bias vdda vss vctrl vbn vbp b0 b1 b2 b0n b1n b2n pd startup_en up upb dn dnb
.param rprop=13.9k icp=6u
bvbn vbn vss v = 0.7*(v(pd)<0.6)
bvbp vbp vss v = v(vctrl) - rprop*icp*(v(up) - v(dn))/1.2
.ends

* CHARGE PUMP
* UP sinks from vctrl. Legs of 10, 12 and 15 units for N = 12, 10 and 8.
.subckt charge_pump vdda vss up upb dn dnb vctrl vbn b0 b1 b2 b0n b1n b2n r1 r0 pd
.param iunit=0.6u
blegs legs vss v = (v(r1)>0.6) ? 10 : ((v(r0)>0.6) ? 12 : 15)
bpump vctrl vss i = iunit*v(legs)*(v(up) - v(dn))/1.2*(v(pd)<0.6)
.ends

* LOOP FILTER
.subckt loop_filter vdda vss vctrl preset pd
.param vpre=0.6
c1 vctrl vss 40p
vpre vp vss {vpre}
spre vctrl vp preset vss presetsw
.model presetsw sw(vt=0.6 vh=0.05 ron=500 roff=1e12)
.ends

* PFD
.subckt pfd vddd vss ref fb pfd_en up upb dn dnb
aadc [ref fb pfd_en] [dref dfb den] pfdadc
ahigh high pfdhigh
aen den denb pfdinv
aup high dref NULL clear dup dupb pfdff
adn high dfb NULL clear ddn ddnb pfdff
aboth [dup ddn] both pfdand
aclear [both denb] clear pfdor
adac [dup dupb ddn ddnb] [up upb dn dnb] pfddac
.model pfdadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfdhigh d_pullup
.model pfdinv d_inverter(rise_delay=1p fall_delay=1p)
.model pfdff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=30p fall_delay=30p)
.model pfdand d_and(rise_delay=250p fall_delay=250p)
.model pfdor d_or(rise_delay=1p fall_delay=1p)
.model pfddac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* DIVIDER
* The clock is gated while rst is high, so the count restarts from a known state.
.subckt tspc_divider vddd vss clk rst r1 r0 out
.param ratio=12
aadc [clk rst] [dclk drst] divadc
agate [dclk drstb] gclk divand
ainv drst drstb divinv
adiv gclk dout divcount
adac [dout] [out] divdac
.model divadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model divand d_and(rise_delay=1p fall_delay=1p)
.model divinv d_inverter(rise_delay=1p fall_delay=1p)
.model divcount d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=100p fall_delay=100p)
.model divdac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* PHASE BUFFER
.subckt phase_buffer vddd vss inp inn byp sel out
bout outi vss v = (v(sel)>0.6) ? v(byp) : v(vddd)/2*(1 + tanh(20*(v(inp) - v(inn))))
rout outi out 100
cout out vss 5f
.ends

* REFERENCE BUFFER
.subckt ref_buffer vddd vss in out
bout outi vss v = v(vddd)/2*(1 + tanh(20*(v(in) - v(vddd)/2)))
rout outi out 100
cout out vss 5f
.ends
