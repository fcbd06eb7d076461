# sylvan-tick

sylvan-tick is a self-biased ring PLL for the PHY of a wide stacked-memory interface, on IHP SG13G2 with sg13_lv devices at 1.2 V. From a 50 MHz reference it makes 400, 500 or 600 MHz (N = 8, 10 or 12) and hands eight phases at 45 degrees to the PHY's serializers. The ring has four Maneatis symmetric-load stages with seven thermometer-coded band slices. One replica-feedback bias generator sets the ring's tail current, the main pump's current and the second pump, which stands in for the loop resistor by kicking vbp and, through the vbn filter resistor, vbn. The control logic (sequencer, band search, lock and loss-of-lock detection, registers) is synthesisable SystemVerilog, and a phase-domain model in Python gives the loop's bandwidth, peaking, lock time and jitter from constants that the block benches measure at each corner.

```
               +-------------------- control logic (rtl/sylvan_tick_logic.sv) ---------------------+
               | sequencer, band search, lock / loss of lock, registers; therm[6:0], ratio, preset,  |
               | pfd_en, div_rst, startup_en  <-- phase_ok, fb                                       |
               +--------------------------------------------------------------------------------------+
 ref_clk -> ref_buffer (matched delay) ----------+
                                                  |
                   +------------------------------+
                   v
                   +-------------------------+ up/dn +-------------+
        fb ------->| pfd + lock sampler      |------>| charge_pump |--> vctrl --+ loop_filter (C1, preset)
        ^          +-------------------------+   |   +-------------+            |
        |                                        |   +--------------------+     v
        |                                        +-->| replica_bias       |<-- vctrl
        |                                            | + 2nd pump kicks   |-- vbp, vbn --> ring: 4 x delay_cell --> p[7:0]
        |                                            |   on vbp and vbn   |
        |                                            +--------------------+
   tspc_divider <-- ph0 <-- phase_buffer x 8 <-- p[7:0]                          ph[7:0] --> serializers
   (/8, /10, /12, reset to state 100)
```

## Results

Every analog figure below is from the extracted delay cell and replica bias (`make layout`: Magic, capacitance only, fingers merged) with the other cells as xschem schematics carrying the kit's junction areas and estimated wire loads (cap_cpara), and with the estimated routes between the stages in `design/ring.spice`. This view is written "extracted" in the tables. A model row is computed by the phase-domain model (`model/`) from constants that the same blocks run measured at that corner on that view. A loop row comes from the loop bench: a settling run with the ring and divider replaced by a behavioural stand-in fitted by the bench's own sweep and every other block on transistors, and after it three ten-cycle runs of the whole transistor loop from the fit's lock point (plain, with a 0.5 ns reference step, and with 24 mV of 10 MHz sine on vdda and vddd). Every figure in the tables is from the whole `.ci/run` of commit 5c5b8ab on a clean clone (`signoff run signoff/sylvan_tick.toml`, which runs each bench at each corner, one command at a time for each corner and sample); the corners are tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, wcs passives) and ff (1.26 V, -40 °C, bcs passives).

| Row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| Lowest frequency in the usable range (range_low) | at most 400 MHz | 91 | 87 | 73 | blocks (extracted) |
| Highest frequency in the usable range (range_high) | at least 600 MHz | 1929 | 1334 | 2757 | blocks (extracted) |
| Least overlap of adjacent bands (band_overlap) | at least 15% | 96.3% | 96.4% | 98.0% | blocks (extracted) |
| Closed-loop bandwidth, N = 8 (bandwidth_n8) | 1.875 to 3.125 MHz | 4.53, missed | 4.81, missed | 4.01, missed | blocks (model with the pumps' measured gains, extracted) |
| Closed-loop bandwidth, N = 12 (bandwidth_n12) | 1.875 to 3.125 MHz | 8.49, missed | 6.50, missed | 6.63, missed | blocks (model with the pumps' measured gains, extracted) |
| Peaking, N = 8 (peaking_n8) | at most 1.5 dB | 0.61 | 0.43 | 1.16 | blocks (model with the pumps' measured gains, extracted) |
| Peaking, N = 12 (peaking_n12) | at most 1.5 dB | 0.30 | 0.28 | 0.54 | blocks (model with the pumps' measured gains, extracted) |
| Lock time from reset release, worst of N = 8, 10, 12 (lock_time) | at most 10 us | 6.20 | 5.83 | 6.36 | blocks (RTL in Icarus against the model) |
| Integrated jitter at 600 MHz, 10 kHz to 25 MHz (jitter), an estimate from simulated sensitivities and device noise | at most 12 ps | | 8.34 | | blocks (model with ISF and .noise, extracted) |
| Settling time from CLOSE (lock_typical at tt, lock_corners) | at most 3 us | 2.52 | 2.08 | 2.52 | loop, settling run (extracted, fitted ring and divider) |
| Static phase error, ref_clk pin to ph0 (phase_error) | at most 100 ps | 37.7 | 15.7 | 10.5 | loop, settling run offset plus the transistor runs' path skew (extracted) |
| Power at 600 MHz, buffers loaded (power, tt only) | at most 14 mW | 11.60 | (9.05) | (15.99) | loop, transistor runs (extracted) |
| Model against the loop's step response (model_agreement) | at most 20% | 3.7% | 5.3% | 5.3% | loop, both runs against the model with the pumps' gains measured at the settled vctrl |
| Reference spur (stretch) | at most -40 dBc | -38.5, missed | -42.9 | -44.5 | loop, settling run (extracted, fitted ring) |
| Supply-ripple jitter, 24 mV at 10 MHz (stretch) | at most 20 ps | 448, missed | 713, missed | 264, missed | loop, ripple run less the plain run (extracted) |
| Lock-flag time against the co-simulated loop (lock_flag_timing) | at most 100 ns | not built | not built | not built | pending (behavioural model) |
| Phase spacing, worst of 12 mismatch samples (phase_spacing) | at most 15 ps | 11.2 | 12.7 | 14.3 | phases, on the loop's band at 600 MHz (extracted ring and bias, schematic buffers) |

Own rows of the design review, on the same runs:

| Own row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| count_errors, ring cycles a divided period off N | at most 0 | 0 | 0 | 0 | loop, transistor runs (extracted) |
| correction_sign, the step corrected the right way | at least 1 | 1 | 1 | 1 | loop, transistor runs (extracted) |
| band_reach, least reach of a band about its preset | at least 15% | 68% | 63% | 69% | blocks (extracted) |
| band_hold, band picked at one temperature end holds 600 MHz at the other | at least 0% | 81% | 73% | 81% | blocks (extracted) |
| bias_start, worst of -40 and 105 °C | at most 0.5 us | 0.144 | 0.166 | 0.119 | blocks (extracted) |
| pfd_reset_pulse | 250 to 600 ps | 375 | 523 | 269 | blocks (schematic PFD) |
| vbp_pole, least of the eight bands | at least 40 MHz | 137 | 106 | 168 | blocks (extracted) |
| pump_mismatch, UP/DN at the locked point, worst N | at most 5% | 0.34% | 0.23% | 0.53% | blocks (extracted) |
| pump_follows_band, main pump ratio to I_D over the bands | at most 10% | 1.7% | 2.2% | 1.5% | blocks (extracted) |
| divider_power_up, miscounts from seeded states at 1.25 times range_high | at most 0 | 0 | 0 | 0 | blocks (schematic divider) |
| pfd_disabled, UP and DN with pfd_en low | at most 60 mV | 0.001 | 0.001 | 0.001 | blocks (schematic PFD) |
| static_offset, charge left on a held vctrl at aligned edges over the UP current, worst of N = 8, 10, 12 | at most 25 ps | 1.2 | 5.3 | 2.4 | blocks (extracted) |
| power_down_current, vdda and vddd with pd high and the reference running | at most 50 uA | 10.1 | 9.5 | 11.0 | blocks (extracted) |
| stage_sigma, a stage's delay less its sample's mean, 12 fixed-seed samples | at most 1.5 ps | 2.15, missed | | | phases (extracted) |
| buffer_sigma, a buffer's delay less its sample's mean, 12 fixed-seed samples | at most 2 ps | 3.19, missed | | | phases (extracted) |

The logic rows come from `signoff sim signoff/sylvan_tick.toml logic`, which runs the RTL in Icarus under cocotb with the phase-domain model (`model/core.py`) standing in for the analog core: 34 cases, 0 failures, 3 cases in which calibration must fail and says so, and 0 unknown output bits after reset (logic_failures, logic_cases, logic_calibration_failure and logic_reset, all met). The flow rows come from `signoff sim signoff/sylvan_tick.toml flow`, which takes the same RTL through the kit's stock OpenROAD flow (`flow/run.sh`) and times the routed block with its extracted wiring at the slow and fast Liberty corners with a 5% derate (`flow/sta.tcl`); the figures below are from the whole `.ci/run` of commit 6f1dba4, and three runs before it gave the same figures to the last digit:

| Row | Limit | Figure | Run (view) |
|---|---|---|---|
| Routing violations (flow_violations) | at most 0 | 0 | flow (routed layout) |
| Derate in the flow's timing (flow_derate) | at least 5% | 5.0%, measured | flow (routed layout) |
| Setup slack, slow corner (flow_setup_slow) | at least 0 | 1.059 ns | flow (routed, OpenRCX) |
| Hold slack, slow corner (flow_hold_slow) | at least 0 | 0.394 ns | flow (routed, OpenRCX) |
| Setup slack, fast corner (flow_setup_fast) | at least 0 | 2.107 ns | flow (routed, OpenRCX) |
| Hold slack, fast corner (flow_hold_fast) | at least 0 | 0.135 ns | flow (routed, OpenRCX) |

The divided clock is constrained at 2.886 ns, N = 8 on the top band's highest frequency at ff (2772 MHz). The routed logic has 952 cells in 13,599 um² on a die of 180.5 x 180.5 um, and two own rows hold it to no slew, capacitance or fanout violation and no line from check_setup. The logic fault (`tests/faults/lol_threshold.patch`) lets the locked loop slip by three counts before loss of lock, and the logic bench fails on it.

The drawn ring is faster than its schematic with the floorplan's wire estimates: the bands at the preset run 319 to 1072 MHz at tt against 264 to 941 MHz, so N = 8 locks on a low band, where the vbp kick adds little and the vbn kick alone damps the loop.

The pumps deliver more charge than their current times the phase error, because the PFD's lines do not settle inside the reset pulse (R33). The blocks bench measures each kick path's gain at each ratio's locked point as charge (the main pump's into a held vctrl, the second pump's into vbp and into vbn) and its model takes them: at N = 12 the main pump reads 1.37 to 2.40 and the second pump 2.23 to 2.56 on vbp and 1.84 to 2.66 on vbn over the corners. With them the model's loop is wider than its rows allow, bandwidth_n8 at 4.01 to 4.81 MHz and bandwidth_n12 at 6.50 to 8.49 MHz against at most 3.125 MHz, while both peaking rows hold; with every gain taken as 1 the same model read 1.71 to 2.18 and 2.16 to 3.03 MHz. The loop bench's model takes the same measurement at its own settled point and meets the transistor loop's step response within 3.7, 5.3 and 5.3% at tt, ss and ff, against 11.3, 13.8 and 5.9% with the PFD deck's pulse excess that it used before, so the wider loop is the circuit's. Both bandwidth rows stand in `signoff/pending` until the PFD's lines and the damping kick are redesigned on the measured gains (`doc/attempts/bandwidth.md`). The lock time and the jitter estimate come from the same model and moved with it.

The second pump's four lines are routed alike in the drawn replica bias (49 to 51 fF each, no more than 0.85 fF to an analog net), and with the pumps' switches driven through matched paths the static offset stays at 5.3 ps or less on the extracted bias, against up to 400 ps in the first trial on the extracted cells (R25). The phase buffer's pair grew to 4/0.4 um, since the drawn ring's top band, now carrying only the estimated routes between the stages, had the room: phase spacing holds at every corner on the extracted ring (11.2, 12.7 and 14.3 ps at worst at tt, ss and ff against 15 ps), while buffer_sigma still misses and stage_sigma, met on the schematic's 12 seeds, misses on the extracted ring's (`doc/attempts/mismatch_sigma.md`, `doc/attempts/phase_spacing.md`). Over 48 more seeds at tt, run outside signoff, stage_sigma reads 1.71 ps on the extracted ring and 1.58 ps on the schematic, so the ring sits at its 1.5 ps budget on either view, and the input pair carries three quarters of it. The same runs put phase spacing over 15 ps in 3 of the 48 samples on the extracted ring (at worst 18.4 ps), so the row holds on its 12 judged samples with little to spare. The jitter estimate at ss is met at 8.38 ps (11.75 ps before the measured gains, whose wider loop suppresses more of the ring's noise).

The two stretch rows miss. The supply-ripple row misses by far (256 to 713 ps peak to peak against 20 ps); C1 sits on vdda (`doc/failures.md`, loop_filter), and what is left comes from the replica bias and the buffers and was not traced further. The reference spur reads -38.5 dBc at tt against -40 dBc (-45.2 dBc on the schematic); the settling run at tt also settles with the largest offset at the PFD inputs (-31.0 ps, against -0.6 and -12.3 ps at ss and ff), while the offset deck of the blocks bench leaves only 1.4 ps at tt, and the difference was not traced. The power row is specified at tt only; the figures at ss and ff are shown in brackets.

The loop bench also prints the power at tt by block and supply, from a copy of the core with a 0 V source in each instance's supplies (`benches/pll/power.py`), in the plain transistor run's last five reference cycles:

| Block | vdda (mW) | vddd (mW) | Total (mW) |
|---|---|---|---|
| Phase buffers | 0.000 | 5.118 | 5.118 |
| Ring | 4.138 | 0.000 | 4.138 |
| Replica bias and second pump | 1.942 | 0.000 | 1.942 |
| Main pump | 0.285 | 0.000 | 0.285 |
| PFD and lock sampler | 0.000 | 0.062 | 0.062 |
| Divider | 0.000 | 0.037 | 0.037 |
| Divider clock dummies | 0.000 | 0.012 | 0.012 |
| Reference buffer | 0.000 | 0.008 | 0.008 |
| Loop filter and band inverters | 0.000 | 0.000 | 0.000 |
| Core | 6.366 | 5.238 | 11.604 |

The whole transistor loop from reset release is out of CI (`make loop-full CORNER=ss`); it was last run on the schematic before jitter attempt 3 and not again here; its figures are in `doc/datasheet.md`. The blocks' shortest benches at the crossings of the corners' ranges are in `doc/crossings.md` (schematic, commit 3782ffd), not run again on the extracted cells.

CPU time of each bench a corner, from its own log, in the whole `.ci/run` of commit 5c5b8ab (CPU-minutes). Every bench now runs one ngspice process at a time, so a bench's wall time on a free core is about its CPU; in this run each loop bench ended 0.9 minutes later than its CPU time from when signoff wrote its command files.

| Bench | tt | ss | ff | Line of the CPU table (architecture.md) |
|---|---|---|---|---|
| blocks, with the model, the pumps' gains, and the noise at ss | 8.2 | 12.0 | 7.9 | 7 a corner |
| loop: fit | 1.3 | 1.2 | 1.4 | |
| loop: settling run | 10.4 | 10.5 | 10.8 | |
| loop: the model's block deck and charge run | 0.6 | 0.6 | 0.7 | |
| loop: start run and three transistor runs | 13.6 | 11.3 | 17.0 | |
| loop, whole bench | 26.0 | 23.6 | 29.8 | 18 a corner, with the lock-flag run still to come |
| phases, 12 samples a corner (30 to 49 s a sample) | 6.7 | 6.7 | 8.7 | 4.2 a corner |
| logic | 0.2 | | | 5 with the flow |
| flow (synthesis to routing on two threads, and the timing at both Liberty corners) | 3.7 | | | (in the line above) |

That `.ci/run`, on a clean clone with an empty HOME and shared/ beside it, took 31.5 minutes on 8 cores and 136 CPU-minutes (user and system time of all its processes, from `/usr/bin/time`), and exited 0. `signoff/sylvan_tick.toml` ended in SIGNOFF OPEN: 38 of the 43 spec items passed, the lock and both faults (the circuit fault and the logic fault) passed, and every failed item stands in `signoff/pending`. `signoff/sylvan_tick_drawn.toml` ended in SIGNOFF PASS (drc, lvs, pex, its row, the lock and the layout fault). The loop bench at ff was the longest chain (30.7 minutes). On one quiet core of this machine the loop bench at tt took 24.5 CPU-minutes and 24.6 minutes, with the blocks bench at 9.2 CPU-minutes at tt as the machine's gauge. The loop bench is over its line at every corner, the blocks bench at every corner and the phases bench too; what was cut, what each cut moved and the next cuts are in `doc/attempts/ci_cpu.md`. ci_cpu stays pending: it is judged once the top level is built, on a whole CI run restricted to two cores.

## Drawn cells

The ring's delay cell and the replica bias are drawn in Magic by `layout/delay_cell.tcl` and `layout/replica_bias.tcl` with the kit's devices (`make layout`); `doc/delay_cell_layout.md` describes the delay cell's floorplan. `make layout` also extracts both cells for simulation: `layout/extract.tcl` has Magic extract the flattened cell, capacitance only with a 0.1 fF threshold, and `layout/netlist.py` merges the parallel fingers into one device with m (summing each node's junction areas), marks the transistors pre_layout=0 as the kit's models expect of an extracted netlist, and writes the ports in the schematic's order (`build/layout/CELL.pex.spice`). Both configurations give signoff these netlists as the cells' `extracted` netlists, and signoff checks that they match the schematics and hold Magic's capacitance. Every bench of `signoff/sylvan_tick.toml` simulates them; the other cells stay schematics.

Both cells pass drc, lvs and pex through `signoff run signoff/sylvan_tick_drawn.toml`, whose one row holds the layout margin: the drawn ring's top band at ss, with vctrl at 0.52 V (the preset at ss) and 36 fF a phase bounding the phase buffers' inputs (which load it as 34.4 fF), runs at 836.7 MHz against at least 800 MHz in the same `.ci/run` (extracted layout, with the estimated routes between the stages in `design/ring.spice`). Its fault (`tests/faults/delay_cell_switch_link.patch`) leaves out the metal2 link of the band switches' gates, and lvs catches it.

| Cell | Area | Extracted netlist | Extracted wiring |
|---|---|---|---|
| delay_cell | 67.75 x 18.27 um (1238 um²) | 66 transistors (200 fingers) | 39.0 fF on outp, 38.8 fF on outn, 205.7 fF in all |
| replica_bias | 183.5 x 184.8 um (33914 um²) | 173 transistors (512 fingers), 16 MIM and rppd | 117 fF on vbn, 273 fF on vbp, 137 fF on vctrl; 49.0, 49.0, 50.5 and 51.4 fF on up, upb, dn and dnb |

![Delay cell layout](doc/delay_cell.png)

## Set-up

Two commands do all the set-up on a machine with the EDA tools below. The first installs the Python packages and runs the loop bench at the typical corner, the second passes the tests:

```
python3 -m pip install -r requirements.txt && make loop
make test
```

`make loop` builds the netlists from the xschem sources and runs `signoff sim signoff/sylvan_tick.toml loop --corner tt`. `make test` builds the netlists and runs the unit tests of the measurement code, the bench modules, the model and the logic's model of the core. `.ci/run` checks the tools, installs the Python packages, calls `make test`, draws the layouts (`make layout`), prints `signoff/pending` and ends in `signoff run` on `signoff/sylvan_tick.toml` and `signoff/sylvan_tick_drawn.toml`, which start together and print their logs in that order. Other targets: `make blocks` (blocks bench at tt), `make logic`, `make loop-full CORNER=ss`, `make crossings`, `make tuning`, `make pump-ratio` (the main pump's N-select, the own check that the circuit fault in `tests/faults/` trips), `make flow` (the logic through OpenROAD into `build/flow`) and `make plots`.

Required tools: ngspice 45, xschem, Magic (with the kit's magicrc) for the layouts, Icarus Verilog 13 (iverilog and vvp) for the logic bench, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` (default `/opt/orfs/flow`) with openroad, Yosys (with read_slang) and KLayout on the PATH for the flow bench, GNU make, Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the ring and the analog core in SPICE |
| layout/ | Magic scripts that draw the delay cell and the replica bias, and their plot scripts |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the OpenROAD flow's settings, constraints, track and routing scripts, the script that runs it and the timing script |
| model/ | the phase-domain loop and noise model, and the model of the analog core that the logic bench runs |
| benches/ | `pll_bench.py` (blocks, loop, loop-full, phases, drawn, pump-ratio) with one module a block or run in `pll/`, `logic_bench.py` with its cocotb cases in `logic/`, `flow_bench.py` with its report readers in `flow_reports.py`, `crossings.py`, `tuning.py`, plots, behavioural stand-ins, measurement code |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| tests/ | unit tests, cases/ (inputs the project wrote), faults/ (planted circuit, logic and layout bugs) |
| doc/ | datasheet, design review table, design failures, attempts at missed rows, corner crossings, plots |
