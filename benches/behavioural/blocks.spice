* Behavioural stand-ins for the analog blocks, with the ports of the transistor cells.
* They serve bench bring-up and the settling run of the loop bench, never the IP itself.

* RING
* A quadrature oscillator whose amplitude stays near 1. Frequency in Hz:
* f0*bandstep^band*(1 + kn*dn + kp*dp + knn*dn^2 + kpp*dp^2 + knp*dn*dp), dn = vbn - vbn0, dp = vbp - vbp0.
* The loop bench passes the coefficients fitted to the transistor ring, with bandstep = 1.
.subckt ring vdda vss vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n p0 p1 p2 p3 p4 p5 p6 p7
.param f0=290e6 bandstep=1.166 vbn0=0.65 vbp0=0.6 kn=1.0 kp=-2.0 knn=0 kpp=0 knp=0 cvbn=1p cvbp=0.5p gamma=1e9
bband band vss v = (v(t0)>0.6) + (v(t1)>0.6) + (v(t2)>0.6) + (v(t3)>0.6) + (v(t4)>0.6) + (v(t5)>0.6) + (v(t6)>0.6)
bdn dn vss v = v(vbn) - vbn0
bdp dp vss v = v(vbp) - vbp0
bomega omega vss v = 1e-8*max(20e6, f0*pow(bandstep, v(band))*(1 + kn*v(dn) + kp*v(dp) + knn*v(dn)^2
+ + kpp*v(dp)^2 + knp*v(dn)*v(dp)))*(v(vbn)>0.3)
cvbn vbn vss {cvbn}
cvbp vbp vdda {cvbp}
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.283185307e8*v(omega)*v(y) + gamma*(1 - v(x)^2 - v(y)^2)*v(x))
by vss y i = 1p*(6.283185307e8*v(omega)*v(x) + gamma*(1 - v(x)^2 - v(y)^2)*v(y))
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

* RING AND DIVIDER OF THE SETTLING RUN
* One oscillator at the divided rate, with the ring's fitted frequency law over ratio. The settling run
* needs no ring phase, and at 50 steps a ring cycle the trapezoidal rule slows an oscillator at the ring's
* own rate by about 0.13% wherever the step is at its maximum, against 0.001% at the divided rate.
* fb rises where the angle passes zero. The bench sets the start angle with .ic on x and y. The 30 ps RC
* at the output gives the edge a state whose truncation error holds the time step down across it.
.subckt ring_divider vdda vddd vss vbn vbp out
.param f0=600e6 vbn0=0.65 vbp0=0.6 kn=1.0 kp=-2.0 knn=0 kpp=0 knp=0 cvbn=1p cvbp=0.5p ratio=12 gamma=2e7 sharp=100
bdn dn vss v = v(vbn) - vbn0
bdp dp vss v = v(vbp) - vbp0
bomega omega vss v = 1e-8/ratio*max(20e6, f0*(1 + kn*v(dn) + kp*v(dp) + knn*v(dn)^2 + kpp*v(dp)^2 + knp*v(dn)*v(dp)))
cvbn vbn vss {cvbn}
cvbp vbp vdda {cvbp}
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.283185307e8*v(omega)*v(y) + gamma*(1 - v(x)^2 - v(y)^2)*v(x))
by vss y i = 1p*(6.283185307e8*v(omega)*v(x) + gamma*(1 - v(x)^2 - v(y)^2)*v(y))
bout outi vss v = v(vddd)/2*(1 + tanh(sharp*v(y)))
rout outi out 100
cout out vss 0.3p
.ends

* REPLICA BIAS
* vbn falls as vctrl rises. vbp follows vctrl through rvbp, and the second pump moves it by i2 rvbp.
.subckt replica_bias vdda vss vctrl vbn vbp t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n pd startup_en up upb dn dnb
.param rvbp=2k i2=60u cint=0.3p
bvbn vbn vss v = (0.65 + 0.5*(0.6 - v(vctrl)))*(v(pd)<0.6)
bfollow follow vss v = (v(pd)<0.6) ? v(vctrl) : v(vdda)
rvbp follow vbp {rvbp}
cint vbp vss {cint}
bpump2 vss vbp i = i2*(v(dn) - v(up))/1.2*(v(pd)<0.6)
.ends

* CHARGE PUMP
* UP sinks from vctrl. Legs of 10, 12 and 15 units for N = 12, 10 and 8.
.subckt charge_pump vdda vss up upb dn dnb vctrl vbn t0 t1 t2 t3 t4 t5 t6 t0n t1n t2n t3n t4n t5n t6n r1 r0 pd
.param iunit=0.9u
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
* phase_ok is low when OR(up, dn) is still high 0.75 ns after a reference edge, retimed to the next edge.
.subckt pfd vddd vss ref fb pfd_en up upb dn dnb up2 up2b dn2 dn2b phase_ok
aadc [ref fb pfd_en] [dref dfb den] pfdadc
ahigh high pfdhigh
aen den denb pfdinv
aup high dref NULL clear dup dupb pfdff
adn high dfb NULL clear ddn ddnb pfdff
aboth [dup ddn] both pfdand
aclear [both denb] clear pfdor
aany [dup ddn] any pfdany
alate dref dlate pfdlate
asample any dlate NULL NULL wide wideb pfdff
aretime wideb dref NULL NULL ok okb pfdff
adac [dup dupb ddn ddnb ok] [up upb dn dnb phase_ok] pfddac
adac2 [dup dupb ddn ddnb] [up2 up2b dn2 dn2b] pfddac
.model pfdadc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model pfdhigh d_pullup
.model pfdinv d_inverter(rise_delay=1p fall_delay=1p)
.model pfdff d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=30p fall_delay=30p)
.model pfdand d_and(rise_delay=250p fall_delay=250p)
.model pfdor d_or(rise_delay=1p fall_delay=1p)
.model pfdany d_or(rise_delay=1p fall_delay=1p)
.model pfdlate d_buffer(rise_delay=750p fall_delay=750p)
.model pfddac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends

* DIVIDER
* The clock is gated while rst is high, so the count restarts from a known state. Its events force
* extra time points, so the settling run uses ring_divider instead.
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
.subckt phase_buffer vddd vss inp inn byp sel pd out
bout outi vss v = (v(pd)>0.6) ? 0 : (v(sel)>0.6) ? v(byp) : v(vddd)/2*(1 + tanh(20*(v(inp) - v(inn))))
rout outi out 100
cout out vss 5f
.ends

* REFERENCE BUFFER
.subckt ref_buffer vddd vss in out
bout outi vss v = v(vddd)/2*(1 + tanh(20*(v(in) - v(vddd)/2)))
rout outi out 100
cout out vss 5f
.ends
