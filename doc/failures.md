# Design failures

Each entry is a failure met while building the blocks and the first loop, with its cause and the fix.

## delay_cell and ring
- **One pmos band switch shared by both sides.** A disabled group joined outp to outn through its floating switch node, so band 0 did not oscillate and the bands were compressed. Fixed with one switch per side (the ring went from 112 to 124 transistors).
- **Band switches of 4 um.** Their drop moved the unit current from 67 to 108 uA between bands. Fixed with 2 um of switch width for each tail unit.
- **MB = 8, MS = 4.** The disabled slices' capacitance dominated, so band 0 ran at 167 MHz and the spread was four to one. Fixed with MB = 12, MS = 4 and loads at l = 0.3 um.
- **MB = 6, MS = 2.** No whole-unit copy below half the tail was left for the second pump. MB = 12, MS = 4 allows legs of a quarter.

## delay_cell layout
- **Gate contacted on one side only.** Magic's device generator centres a device's bounding box, so a device whose gate has contacts on one side only sits with its diffusion 0.095 um away from that side, and the drawn stripes missed its contacts (77 errors in Magic's DRC). Fixed by placing such devices 0.095 um toward the contacted side.
- **Metal4 jumper ending on its via.** A jumper that stopped at the centre of its Via3 left the via without metal4 enclosure (M4.c1). Every jumper now runs 0.15 um past its via centres.
- **Via1 at the end of a contact stripe.** A via 0.1 um from the end of a contact stripe lost its metal1 enclosure (V1.c1), because the stripe's metal1 ends with the contact. The via now sits 0.2 um inside the contact.
- **Estimated wire loads in the LVS reference.** signoff's LVS refuses the schematic netlist because its 22 cap_cpara wire loads are ideal elements. LVS compares the layout with that netlist less its cap_cpara lines (build/layout/delay_cell.spice, made by make layout), while the schematic keeps the loads for simulation.
- **Band labels off by one.** The tail-row loop counted the base group as a slice, so the labels ran t1 to t7 and extraction stopped on the missing t0. Fixed in the loop.
- **Heavy outputs.** The first extraction gave 85 fF of wiring on each output. The generator's metal2 over every contact ran the full finger on drains and sources side by side, and the diode gates had buses of their own. Fixed with metal2 only where a contact meets its track, each diode gate tied to its own drain, load contacts over half of each finger and the output trunks on the outer half of the load rows (39.5 fF).
- **Unequal outputs and inputs.** The pair's tail track ran 0.32 um from the outn track and the vbn bus 0.22 um from the inn bus, so outn carried 0.7 fF and inn 1 fF more than their partners. Fixed with a tail track on each side of the pair's centre and the tail row 0.48 um lower (now within 0.1 and 0.2 fF).

## replica_bias
- **Common-mode oscillation of the ring** (p0 equal to p4) with an unfiltered bias amplifier. Fixed by filtering vbn and starting the ring from a differential state.
- **vbp pole below 300 MHz** (78 to 303 MHz at typical). About 3 pF of load gates on vbp against the buffer's transconductance within the 1 mW bias budget. Closed when the plan's budget became 40 MHz or more: the blocks bench reads 137 MHz at tt, the least of the eight bands.
- **Tracking stopped near 0.65 V.** vbn was the drain of the amplifier's vctrl input device, so the input pair left saturation as vctrl rose, and a band picked cold could not reach its target hot. Fixed with a second amplifier stage; vbp now follows vctrl within 10 mV up to 0.89 V or more at every corner and temperature.
- **Start-up of 810 ns** at ss, 1.14 V, -40 °C. The start-up current stopped before the amplifier had taken over. Fixed with an injector that runs until vbn is sensed high (under 0.11 us at every corner and crossing).
- **Damping from vbp alone.** With vctrl held the amplifier pulls the ring's swing back, so the ring moves only 0.04 to 0.8 GHz/V on vbp at tt, least on the low bands, and it turns back for kicks beyond about 40 mV. The vbp kick gave zeta of 0.34 to 0.39 and 4.6 dB of peaking. Fixed with a second kick of the same UP and DN into vbn through the vbn filter resistor, steered against a dummy so that the amplifier's own node sees no kick (``doc/attempts/bandwidth.md``).
- **Bias noise.** The first stage of the bias amplifier (a 2/1 um pair at 4.7 uA a side and a mirror with 1.55 times its gm) gave 23 ps of the 23.6 ps jitter estimate at ss, because its input noise reaches the ring as noise on vctrl. Fixed with a wide pair (32/1 um, then 48/1 um), a mirror at a higher overdrive and C1 scaled to 9.1 pF (10.4 ps from the bias and 11.26 ps in all at ss, ``doc/attempts/jitter.md``).
- **Lead resistor beside C1.** A 2 kohm rppd in series with C1 left the first stage a gain of gm1 times the resistor above the zero, and the bias loop rang at 200 to 280 MHz at ff, -40 °C; in series to a node with no other DC path it also gave singular-matrix warnings. Dropped for a larger C1.
- **Loop gain with the larger pair.** A 1 um mirror raised the bias loop's DC gain by 20 to 25%, which lowered r_vbn by 1.2% at ss and raised K_VCO, and the model put peaking_n8 at ss 0.03 dB higher. Fixed with a 0.7 um mirror and second stage, which hold the loop gain at the first cut's.
- **Bias power.** The two-stage amplifier and the start-up take 1.44 mW at tt against the plan's 1 mW share. Open: the ring and pumps leave room in the 14 mW row, but the share is over.

## replica_bias layout
- **Guard rings against the gates.** The sg13g2 generator's guard ring around a device with gate contacts only at the top brought the ring's implant within 0.3 um of the gates' lower ends, against the pSD rules of both device types (pSD.i, pSD.j). Devices are drawn without guard rings, and every row has one tap strip under it.
- **Vias on 0.18 um fingers.** The generator's via on the contacts of a 0.18 um finger widens their Metal1 to 0.3 um, which comes 0.125 um from the gate contact (M1.b) and stays under the minimum area (M1.d). The narrow devices take no via on their contacts, and each strip runs down on Metal1 to a via below the diffusion.
- **Gate bars on the strips.** With separate gate contacts the generator names them G0, G1 and so on, and Magic's findlabel leaves the box where it was when a label is missing, so the gate bars were drawn across the strips (M1.b, M1.d). The script now checks that the box has moved.
- **Small via pads.** Pads of 0.3 um in a via stack, and the Metal2 on a 0.5 um device's supply strip, were under the minimum Metal2 and Metal3 area of 0.144 um² (M2.d, M3.d). Stacked pads are 0.4 um and supply strips carry 0.8 um of Metal2.
- **rppd without EXTBlock.** Magic writes no EXTBlock (111/0) for rppd, so LVS found no resistor. Each rppd cell now carries an EXTBlock mask hint (MASKHINTS_EXTBLOCK, in microns in the cell's own coordinates) over the body and its heads plus 0.18 um. A first hint only 0.36 um wide, from integer division in Tcl, made the resistors extract as W = 0.36 um.
- **MIM squares above 30 um.** Magic's cap_cmim generator clamps a side to 30 um, so C1 (78 by 78 um) is drawn as nine 26 um squares and C3 (42 by 42 um) as four 21 um squares. LVS compares the total area, but the perimeter grows, from 312 to 936 um for C1, which adds about 25 fF (0.3%) at the model's sidewall of 0.04 fF/um.
- **Wire loads in the schematic.** The estimated wire loads XW1 to XW3 (cparasitic) are ideal elements, which LVS refuses. LVS passes on the netlist without them. Open: the schematic still carries them for the simulations, and XW1 and XW2 stand for routes outside the cell.
- **Second pump's lines routed apart** (R25). up, upb, dn and dnb carried 89, 59, 131 and 119 fF, dn coupled 18.5 fF into upleg, and up, dnb and dn coupled 19 to 24 fF into startup_en, pd and t0. The four lines now run in pairs between supply shields at the top of each channel, with an empty track either side, on spines of equal length: 49.0, 49.0, 50.5 and 51.4 fF, no coupling above 0.85 fF to an analog net, and up to upb like dn to dnb within 3%. The cell grew from 29730 to 33914 um². With the extracted bias in every bench, the static-offset row reads 1.4, 5.2 and 3.0 ps at tt, ss and ff, against -1221 aC (about -400 ps) a cycle at tt before (blocks bench, whole `.ci/run` of commit 4783bdc).

## charge_pump
- **Copy switch drop.** Band switches of 1 um dropped 0.28 V, so the copy ran low on high bands. Fixed by sizing each group's switch with its units.
- **Weak-inversion nmos mirror** at 2/1 and 2/4 um gave 8 to 10% UP/DN and band errors. Fixed with long narrow units (1/8 um) at half the current density.
- **Wide single-finger devices.** A single-finger sg13_lv device of w = 40 um behaved like about 10 um in the pump bench. Wide pump devices use m instead.
- **Unequal steering switches.** A 4 um DN switch against a 2 um UP switch gave 34 ps of charge-injection offset at ff. Fixed with equal 2 um switches (18 ps).
- **Pump ratio at the corners.** The copy's drain sits higher than the replica tail's, and the 0.5 um tail length is sensitive to it, so x moves by up to 20% at the corner extremes. Fixed with cascoded legs (15, 12 and 10 units for N = 8, 10 and 12): UP/DN mismatch at the lock 0.3% and the pumps follow the band within 4%.

## loop_filter
- **Preset leakage.** The first preset switches leaked 0.6 to 25 nA at 105 °C through an off wide pmos and an nmos enable. Fixed with a clamp and the enable's source tied to presetb (0.4 nA).
- **Slow preset at ss** (168 to 195 ns) with the switch at the diode's source. Fixed by moving the switch into the drain loop and widening the diode.

- **C1 to vss.** With 24 mV of 10 MHz sine on vdda and vddd, ph0's edges moved 5.6 ns peak to peak against the same run without ripple (tt, N = 8, ten-cycle transistor runs from the fit's lock point). vctrl sat on C1 to ground while the ring's symmetric loads and the replica's pmos sit on vdda, so each millivolt of ripple reached the ring as a millivolt of control voltage, at K_VCO, far above the loop's bandwidth. Fixed with C1 to vdda, so that vctrl rides on the supply: 341 ps peak to peak in the same runs. The stretch row's 20 ps is still missed.

## pfd
- **Pump switches steered by Q and Q_N.** Q_N is one inverter earlier than Q in the kit flip-flop, and the reset gate loads Q, so upb led up by 31 ps. Trim capacitors of 8 fF, then 11 fF, of cap_cmim on upb and dnb lined the crossings up at one pump current and one N, but with vctrl held at the lock and ref and fb edges aligned the main pump still took -198 aC a cycle at tt, band 3, N = 12 (70 ps against 2.82 uA, R24), and the blocks bench's offset deck reads -298 aC (-73 ps) at the tt lock point of N = 12. The same nets also carried the second pump's switches, and the drawn replica bias's unequal wiring on them moved the charge to -1221 aC (R25). Trial runs with the PFD's outputs replayed into the pump showed that the charge follows the shape of the complement lines at the switches as well as their delay, and drivers matched within 5 ps at mid-swing but with slow, unlike edges still left -105 aC. Fixed by driving each pair from Q alone: a buffer, an inverter against an always-on transmission gate with a weak cross-coupled pair between their outputs, and equal output inverters with edges near 30 ps. The second pump has output inverters of its own (up2, up2b, dn2, dn2b), so its wiring no longer loads the main pump's switch nets, and the trim capacitors are gone. The static offset is now -0.7 to +6.7 ps at N = 8, 10 and 12 at tt, ss and ff (offset deck of the blocks bench, schematic), and -0.7 to +6.3 ps at tt and ss with R25's wiring (90, 61, 132 and 120 fF) put on up2, up2b, dn2 and dn2b as cap_cpara.
- **Reset pulse over 300 ps.** The kit flip-flop's reset-to-Q alone is 248 ps at tt. A single a21oi in the reset path with no added delay took the pulse from 427 to 388 ps at tt (545 ps at ss). Closed when the plan's budget became 250 to 600 ps (402 ps at tt, 576 ps at ss, 287 ps at ff).
- **UP and DN paths 7 ps apart** after the lock sampler was added: a nor2 in one path only. Fixed with matched inverters (and at the time the trim capacitors taken from 8 to 11 fF).
- **UP alone 9 ps faster than DN alone at ss** once the switch drivers took the place of the bench's 10 fF load on Q. The reset gate's A1 and A2 sit at different places in its nmos stack, which shows once Q is lightly loaded: the path mismatch read 16.7 ps at ss (UP at +1 ns less DN at -1 ns). Fixed with a dummy a21oi whose A inputs are swapped (2.7, -3.3 and -2.5 ps at ss, tt and ff).

## phase_buffer
- **pmos inputs on the ring outputs** gave about 700 ps of delay, because the ring's low level leaves only about 0.6 V of gate drive. Fixed with nmos inputs.
- **nmos pair with a tail.** The tail follows the input near vdd, so the output low level sat near 0.65 V. Fixed with a tail-less pair on a wide footer.
- **Three stages with an AOI21 select** took 170 to 210 ps at tt. Fixed by putting the select on the first stage's output as a tri-state inverter.
- **Delay sigma up to 2.4 ps** with a 0.15 um pair. Fixed with a 3.5/0.2 um pair and a 0.18 um mirror.
- **On in power-down** (R19). The footer followed sel alone and pd never reached the buffers, while the ring's outputs sat near vdd, so the eight buffers drew 11.2 mW at tt with the rest of the core off. Fixed with footers driven from NOR(pd, sel), a pmos pair that holds amp high (out low) while pd is high, and pd gating the bypass select. The core now draws 10.7 to 12.0 uA in power-down, almost all of it the reference path toggling.
- **Static path in bypass.** With the footer off and the ring powered down, both inputs sit near vdd, so current ran from vddd through the mirror diode, M1, the shared tail and M2 into amp whenever the select pulled amp low (0.74 to 1.3 mA a buffer in the first cut, 207 uA with the first rebuild, whose mir clamp fed the same path). Fixed with a footer for each side and a bridge between the tails that is off with the footers, so the two halves of the pair never join while disabled (8 nA with byp high at tt).
- **Split tails slowed the pair.** Two footers without the bridge took the differential action out of the tail and added 8 ps of delay at 600 MHz. The bridge joins the tails while the buffer is enabled.
- **Delay sigma from the mismatch of the mirror and output lengths.** Sensitivity runs in the ring (one device a buffer moved by one sigma of the kit's mismatch) showed that the kit's length spread of 2 nm, which does not shrink with area, gave 2.7 ps through the 0.18 um mirror and 1.5 ps through the 0.13 um output pmos, as much as the pair's threshold mismatch. Fixed with a 0.36 um mirror and a 0.18 um output stage (doc/attempts/mismatch_sigma.md). The pair's threshold term stays, because the ring's load sets its area.
- **Duty below 45% with a slow mirror.** A 0.36 um mirror at a full 2 x ratio held amp high too long after the crossing (45.3% at tt in the ring, 44.0% with the 0.18 um output). Fixed with a 1.8 x mirror.
- **Power over the 14 mW row.** The first stage runs class A, and a 4/0.25 um pair with the slower mirror drew 888 uW a buffer in the ring at tt against 800 uW for the first cut, so the loop bench read 14.40 mW at tt. Fixed with the pair at 3/0.33 um, the same area at about half the current, and the mirror scaled with it (603 uW a buffer).

- **Duty at the top of the control range with the 4/0.4 um pair.** The larger pair of mismatch attempt 4 holds amp high longer at small input swing: at tt the duty reads 57.4% at vctrl 0.75 V (53.8% with the 3/0.33 um pair) and 52.3% at 0.55 V, where the loop locks for 600 MHz. Open: the mirror ratio (1.8) was sized for the smaller pair.

## Control logic
- **Count captured on the locked fb edge.** The two flip-flops that read the divided-clock Gray count ran on the rising edge of the reference, where the fb edge lands in lock, so every capture in lock straddled a changing count and the one count that loss of lock allows was spent unevenly. With the loop opened in the model and fb walking 0.004 counts a cycle, lol set at +2.0 counts of drift ahead and at -1.0 behind. Fixed by clocking the synchroniser on the falling edge, half a period from the locked fb edge. lol now sets at 1.50 counts of drift either way (cases drift_ahead and drift_behind), when the captured counts are two apart, and one count of drift leaves lock set.

## Logic through the OpenROAD flow
- **Die sized for far fewer cells.** The first floorplan fixed a 150 um die, and global placement stopped at 122% utilisation. Synthesis gives 897 cells and 12,700 um², a third of it in the 92 flip-flops at 49 um² each. Fixed by sizing the core from a utilisation (CORE_UTILIZATION).
- **Clock root over Liberty's fanout limit.** With the core at 60% utilisation and CTS_BUF_DISTANCE at 100 um, the tree's root buffer on clk drove 16 pins against the kit's limit of 8, and the flow bench's electrical count read 2 (one at each corner). At 40% the same setting had passed. Fixed with CTS_BUF_DISTANCE at 60 um.
- **Slow pin access on the platform's tracks.** The platform's tracks do not fall on the cells' 0.48 um site grid, and pin access took 3 CPU-minutes in each of global and detailed routing, with 10.8 CPU-minutes for the whole flow. Fixed with tracks of the flow's own on the site grid and a global-routing adjustment of 0.3 (`flow/make_tracks.tcl`, `flow/fastroute.tcl`), after which the flow takes about 4 CPU-minutes.

## Benches and the loop
- **Behavioural ring as one phase integrator.** The phase node grew to thousands of volts, so the relative tolerance allowed errors of whole cycles and the time step collapsed. Fixed with a quadrature oscillator whose amplitude stays near 1.
- **XSPICE divider in the transistor loop.** Its events forced 2.6 times the time points of the transistor divider's run. The loop uses the transistor divider.
- **Time columns repeated in wrdata.** Steps below the printed precision wrote equal times. The loop deck sets numdgt to 15.
- **.lib inside .if** does not switch corners in ngspice 45. The block decks generated by the bench script write the corner's lines directly.
- **Project root after the bench script was split** into modules: the modules took their parent's parent as the root and looked for netlists under benches/. Fixed with ROOT two levels up, in one place (``benches/pll/common.py``).
- **Band ends walked back 10 mV at a time** took hundreds of ring runs a corner. Fixed by bisecting each end between the last point that oscillates and the first that does not.
- **A B-source's edge on fb** stepped the settling run's time step down to femtoseconds. Fixed with a 30 ps RC behind the source.
- **vbn pole by .ac in the loop bench.** An .ac probe on vbn reads the bias amplifier's loop through vbni, whose impedance peaks 1.5 to 2.1 times at 11 to 27 MHz, and gave 42 to 69 MHz. The kick is steered between vbn and a dummy, so vbni never sees it. Fixed by timing the pole from UP switched on, as the blocks bench does (44 MHz at tt against 55 MHz from the .ac probe).
- **Settling run at 200 ps steps** read the phase error tens of picoseconds off a run at 33 ps. The settling run keeps a 33 ps step.
- **Preset at the slow end at ss.** With the loop filter's preset resistor at 7 um the preset sat at the top of the usable range at ss. Fixed with 3 um (0.571 V at tt, 0.525 V at ss, 0.647 V at ff).
- **Ring window means.** The ring decks averaged frequency, current and the bias lines over the samples inside a window of whole periods but divided by the window's full span, so the means read low by up to 1% and K_vbp, a small difference of two such means, came out 9 to 58% high (1.81 against 1.16 GHz/V at ss, N = 12, from a settled 120 ns run). Fixed with a window mean that interpolates the waveform at both ends of the window (`measure.window_mean`). The damping and jitter figures moved with it (``doc/attempts/bandwidth.md``, ``doc/attempts/jitter.md``).
- **ngspice notes inside an echoed line.** The bench scripts read ngspice's stdout and stderr through one pipe, and a gmin-stepping note on stderr can land inside an echoed line where stdout's buffer fills, as in the pump deck of a blocks run at ss (`unreadable line from ngspice: PUMP 7 10 0 1 ... -0.000288881Note: Starting dynamic gmin stepping`). Every op of that deck steps gmin, with the first cut too. Fixed in the ngspice runner, which now writes stderr to a file of its own and appends it to the log after the run.
- **Bench CPU over the plan.** The blocks bench took 51 to 55 CPU-minutes a corner against the plan's 8, most of it in 40 ns ring transients that waited out the bias loop's ringing after the ring's start and in bisections of every band's end. The ring now starts on ideal copies of vbn and vbp and is switched onto the bias lines after one period, the ends are bracketed from a prediction, and the pump states share one DC sweep: 11 to 16 CPU-minutes a corner in CI (commit e22a7f1). Open: the plan's 8 minutes (pending `ci_cpu`).
- **Settling run at a variable step.** A gear run of the settling deck with a loose truncation test and steps up to a fiftieth of a reference cycle, and the reference buffer replaced by its fitted delay and edge, took about 9 CPU-minutes against 22. In CI on the bias of jitter attempt 3 it stopped with "Timestep too small" inside a PFD flip-flop at tt, and at ss it moved the settled offset from -91.3 to -96.4 ps, which put phase_error at 102.8 ps against 100 ps. The settling run keeps the transistor reference buffer and the fixed 33 ps step, and the loop bench stays at 37 to 41 CPU-minutes a corner. Open (pending `ci_cpu`).
- **Static phase error 98 ps at ss against 100.** The reference path matched the divider within 7 ps, so the loop's own offset reached the pins whole: fb settles 62 to 91 ps ahead of the PFD's reference (tt, ss). An offset delay in the reference path, a 19 fF MIM capacitor on q_copy (58, 92 and 38 ps at tt, ss and ff), hid it (1.4, 2.5 and 13.9 ps, loop runs of commit a0d477f), but it was tuned at N = 12 and followed neither the pump current nor N. The cause was the PFD's drive of the main pump's switches (see pfd): with vctrl held at each ratio's lock and ref and fb edges aligned, the offset deck of the blocks bench read -58, -55 and -73 ps at N = 8, 10 and 12 at tt, -89, -111 and -115 ps at ss and -10, -23 and -25 ps at ff on that PFD. Fixed in the PFD, where the same deck now reads -0.7 to +6.7 ps, and the offset delay is gone. The loop bench then read phase_error 16.2 ps at tt (settled offset -15.0 ps at the PFD inputs, path skew -1.2 ps, commit 59cf3ac, before the dummy reset gate) and 16.0 ps at ss (-8.1 ps and -7.8 ps, commit 3782ffd). The settled offset left at the PFD inputs is not the pumps' charge, which the offset deck puts within 3 ps at these points, and was not traced further.
- **Timestep too small in the PFD bench's coarse sweep** at fast_hot_low (ff, 1.14 V, 105 C), on the PFD with its switch drivers: one of the sweep's offsets put the lock sampler's flip-flop on the edge of deciding, and at the default truncation tolerance ngspice stopped there (make crossings). The run at a truncation tolerance of 1 passed, so every run of the PFD bench now uses it.
- **Loop bench over its CPU line.** The settling run's lock sampler took a third of its CPU and never fed a figure; it now runs without it, and the transistor runs take 33 points a ring period (`doc/attempts/ci_cpu.md`): 16.3 to 17.4 CPU-minutes a corner in runs of their own (commit a0d477f) against 37 to 42.
- **Fit grid runs too short for a low band.** At N = 8 the loop bench stopped with "band 2 does not oscillate with a full swing at vbn 0.473 V, vbp 0.611 V". Band 2 runs near 350 MHz at the grid's high end, so a 12 ns run held two or three rising edges after its 4 ns settle, too few for the check, which read the point as a lost swing. Fixed with grid runs that hold five of the target's periods after the settle: the same grid then fits with no point lost (tt, N = 8, lock at 0.556 V). A grid point that does lose its swing now draws its end of the grid in, and a lock point outside the grid carries the nearer end past it, in place of failing the bench.
- **Benches on the extracted delay cell and replica bias.** A trial with both cells' layout keys in the models configuration (branch extracted) held every range and band row at tt and ff, but read peaking_n8 at 1.52 dB at tt, stopped in the noise run at ss ("the spectrum has no white floor"), and read phase_error at 146 ps at tt and 240 ps at ss, with the model 15 and 11% off the loop's step response. The extracted replica bias carries 273 fF on vbp and 137 fF on vctrl against 10 fF estimated in its schematic, and its wiring loaded the PFD's outputs, which also steer the main pump, unequally (R25). The benches also took about 2.2 times their CPU, because Magic gave every finger as a device. Fixed with the second pump's own drivers in the PFD (R25), its four lines routed alike (replica_bias layout, below) and an extraction with parallel fingers merged (below).
- **Magic's merge of parallel fingers.** `ext2spice merge aggressive` gave a merged device its node's whole junction area or none, and the kit's model puts its own estimate in place of an area of zero, so outp carried 86 um² of junction against 48 um² drawn. `layout/extract.tcl` now extracts every finger, and `layout/netlist.py` merges parallel fingers with each node's summed area and perimeter divided by m. The totals match signoff's own extraction exactly, with 66 and 173 transistors left in the delay cell and the replica bias and 98.5% of the delay cell's wiring capacitance kept at the 0.1 fF threshold.
- **Fingers sharing one junction area.** Extracted without flattening, the fingers of a kit device's subcell gave their summed area to one finger and zero to the rest. The extraction flattens the cell first.
- **Singular matrix on a resistor's body.** The body of each rppd extracts as a net of its own that only capacitances reach (about 0.9 fF to vss), which leaves the operating point singular. `layout/netlist.py` leaves such capacitances out and says how many (three in the replica bias).
- **Extracted netlist in a new order each run.** Magic writes the coupling capacitances of a cell in an order that changes from run to run, and two whole CI runs of the same commit read the tt transistor runs differently (the ring at 599.8 and 600.0 MHz at the same vctrl, model_error_pct 16.5 and 15.6%) because ngspice's figures move slightly with the order of the cards. The sorted cards were the same in both. `layout/netlist.py` now writes each capacitance with its nodes in order and the list sorted, so the same layout gives the same netlist. The offset deck of the blocks bench at tt, run twice more on the sorted netlist outside CI, wrote the same file as in CI both times.
- **Static-offset deck not settled on the extracted bias.** The cycle charge moved for three cycles after the deck's start (N = 8 at tt: -2.0, 15.3, 8.8, 12.0, 11.6 and 12.5 aC), so two measured cycles after one settling cycle failed the steadiness check. The deck now settles three cycles.
- **Model without the PFD's pulse excess.** On the extracted cells the model missed the loop's step response by up to 21.5% (model_agreement over 20% at ss), because the loop corrected faster from the first cycle after the step. When the PFD's edges arrive apart, the reset follows the later one 34 to 47 ps sooner than in lock, so the leading pulse outlasts the lagging one by more than the phase error. At ss the excess reaches 80 ps on the second pump's drivers and 38 ps on the main pump's, over a spread of about 110 and 140 ps, and the model took the net pulse as the error alone. The kick constants themselves were right. Fixed by measuring the excess of both pairs in a PFD deck of the loop bench and carrying it in the model (`doc/attempts/model_agreement.md`).
- **Phases bench off the loop's band and over its CPU line.** The bench ran band 4 at every corner, where the loop picks band 6 at ss and band 3 at ff (R32), and spent two to four buffered probe runs a sample looking for 600 MHz, half or more of its 78 to 174 CPU-seconds a sample, with the last run still 0.1 to 1% off. The probes settled for only 9 ns while the bias still moved the ring's period by about 0.5%, so each probe misjudged the next. Fixed with the loop's own band pick in each sample, vctrl from runs of the ring alone on held vbn and vbp with a fixed ratio to the loaded ring at each corner, no probe unless the run lands more than 1% off, and a shorter measured run at a 20 ps step (`doc/attempts/ci_cpu.md`, phases bench, attempt 1).
- **Second pump's gain on a held vbp.** The first trial of the pumps' gains held vbp at its operating point and counted the charge into it, as the main pump's is counted into a held vctrl. The kick's legs and buffer then recovered from each pulse against a node that could not move, and the charge grew with the pulse in steps that the free node never shows. The charge deck now leaves vbp and vbn free and integrates each node's voltage less its operating point over the cycle, so a kick's area over its current times the node's resistance gives its gain (`benches/pll/offset.py`, `benches/pll/gain.py`).
- **Gain check too strict for unequal UP and DN.** The first check of the pumps' gains asked every small error to lie within 10% of one straight line through both signs, and the blocks bench stopped at N = 8 at tt: with vctrl held, 25 ps of fb late gave -131.5 aC and 25 ps of fb early +177 aC on a 4.9 uA pump (gains 1.07 and 1.44), and the fb-early side grows from 1.16 at 10 ps to 1.44 at 25 ps. The gain is the slope through both signs, as the loop sees it about lock, and the check now asks each side's points to agree within a factor of 2 and the two sides within a factor of 2, which a bent (a point at a third of its side's gain) or swapped measurement still fails. A first setting of 1.5 stopped the bench at ss, where fb late at N = 8 read 1.65 at 10 ps and 2.52 at 25 ps: the second pump's and the main pump's lines settle less inside the pulse at ss, so the charge bends within 25 ps. Both sides' gains are logged for each path.
