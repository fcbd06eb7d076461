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

Every analog figure below is from the schematic: xschem leaf cells and SPICE levels with the kit's junction areas and wire loads estimated from a floorplan of the stage (cap_cpara). Only the drawn-cell figures under Drawn cells are from an extracted layout. A model row is computed by the phase-domain model (`model/`) from constants that the same blocks run measured at that corner. A loop row comes from the loop bench: a settling run with the ring and divider replaced by a behavioural stand-in fitted by the bench's own sweep and every other block on transistors, and beside it three ten-cycle runs of the whole transistor loop from the fit's lock point (plain, with a 0.5 ns reference step, and with 24 mV of 10 MHz sine on vdda and vddd). Every figure in the tables is from the whole `.ci/run` of commit 5f14e14 on a clean clone (commit 1d30882, the same design, printed the same figures) (`signoff run signoff/sylvan_tick.toml`, which runs each bench at each corner, one command at a time for each corner and sample); the corners are tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, wcs passives) and ff (1.26 V, -40 °C, bcs passives).

| Row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| Lowest frequency in the usable range (range_low) | at most 400 MHz | 89 | 86 | 77 | blocks (schematic) |
| Highest frequency in the usable range (range_high) | at least 600 MHz | 1791 | 1233 | 2539 | blocks (schematic) |
| Least overlap of adjacent bands (band_overlap) | at least 15% | 96% | 96% | 99.8% | blocks (schematic) |
| Closed-loop bandwidth, N = 8 (bandwidth_n8) | 1.875 to 3.125 MHz | 2.27 | 2.07 | 2.65 | blocks (model) |
| Closed-loop bandwidth, N = 12 (bandwidth_n12) | 1.875 to 3.125 MHz | 2.88 | 2.49 | 3.53, missed | blocks (model) |
| Peaking, N = 8 (peaking_n8) | at most 1.5 dB | 1.35 | 1.54, missed | 1.09 | blocks (model) |
| Peaking, N = 12 (peaking_n12) | at most 1.5 dB | 0.82 | 1.01 | 0.64 | blocks (model) |
| Lock time from reset release, worst of N = 8, 10, 12 (lock_time) | at most 10 us | 6.30 | 5.70 | 6.28 | blocks (RTL in Icarus against the model) |
| Integrated jitter at 600 MHz, 10 kHz to 25 MHz (jitter), an estimate from simulated sensitivities and device noise | at most 12 ps | | 11.21 | | blocks (model with ISF and .noise of the schematic) |
| Settling time from CLOSE (lock_typical at tt, lock_corners) | at most 3 us | 2.28 | 2.24 | 2.16 | loop, settling run (schematic, fitted ring and divider) |
| Static phase error, ref_clk pin to ph0 (phase_error) | at most 100 ps | 24.2 | 24.0 | 14.9 | loop, settling run offset plus the transistor runs' path skew (schematic) |
| Power at 600 MHz, buffers loaded (power, tt only) | at most 14 mW | 12.16 | (9.33) | (16.16) | loop, transistor runs (schematic) |
| Model against the loop's step response (model_agreement) | at most 20% | 4.1% | 3.1% | 4.4% | loop, both runs against the model |
| Reference spur (stretch) | at most -40 dBc | -45.2 | -43.3 | -49.1 | loop, settling run (schematic, fitted ring) |
| Supply-ripple jitter, 24 mV at 10 MHz (stretch) | at most 20 ps | 374, missed | 639, missed | 255, missed | loop, ripple run less the plain run (schematic) |
| Lock-flag time against the co-simulated loop (lock_flag_timing) | at most 100 ns | not built | not built | not built | pending (behavioural model) |
| Phase spacing, worst of 12 mismatch samples (phase_spacing) | at most 15 ps | 12.4 | 14.3 | 13.1 | phases, on the loop's band at 600 MHz (schematic ring, bias and buffers) |

Own rows of the design review, on the same runs:

| Own row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| count_errors, ring cycles a divided period off N | at most 0 | 0 | 0 | 0 | loop, transistor runs |
| correction_sign, the step corrected the right way | at least 1 | 1 | 1 | 1 | loop, transistor runs |
| band_reach, least reach of a band about its preset | at least 15% | 66% | 57% | 64% | blocks (schematic) |
| band_hold, band picked at one temperature end holds 600 MHz at the other | at least 0% | 80% | 80% | 82% | blocks (schematic) |
| bias_start, worst of -40 and 105 °C | at most 0.5 us | 0.118 | 0.162 | 0.109 | blocks (schematic) |
| pfd_reset_pulse | 250 to 600 ps | 375 | 523 | 269 | blocks (schematic) |
| vbp_pole, least of the eight bands | at least 40 MHz | 137 | 107 | 167 | blocks (schematic) |
| pump_mismatch, UP/DN at the locked point, worst N | at most 5% | 0.32% | 0.15% | 0.45% | blocks (schematic) |
| pump_follows_band, main pump ratio to I_D over the bands | at most 10% | 3.9% | 3.8% | 3.5% | blocks (schematic) |
| divider_power_up, miscounts from seeded states at 1.25 times range_high | at most 0 | 0 | 0 | 0 | blocks (schematic) |
| pfd_disabled, UP and DN with pfd_en low | at most 60 mV | 0.001 | 0.001 | 0.001 | blocks (schematic) |
| static_offset, charge left on a held vctrl at aligned edges over the UP current, worst of N = 8, 10, 12 | at most 25 ps | 1.9 | 6.7 | 2.2 | blocks (schematic) |
| power_down_current, vdda and vddd with pd high and the reference running | at most 50 uA | 10.1 | 9.5 | 11.0 | blocks (schematic) |
| stage_sigma, a stage's delay less its sample's mean, 12 fixed-seed samples | at most 1.5 ps | 1.21 | | | phases (schematic) |
| buffer_sigma, a buffer's delay less its sample's mean, 12 fixed-seed samples | at most 2 ps | 3.44, missed | | | phases (schematic) |

The logic rows come from `signoff sim signoff/sylvan_tick.toml logic`, which runs the RTL in Icarus under cocotb with the phase-domain model (`model/core.py`) standing in for the analog core: 34 cases, 0 failures, 3 cases in which calibration must fail and says so, and 0 unknown output bits after reset (logic_failures, logic_cases, logic_calibration_failure and logic_reset, all met). Two of the cases open the loop at lock and drift fb by 0.004 counts a cycle each way: lock holds through one count of drift and loss of lock sets at 1.50 counts either way, because the divided clock's count is captured on the reference's falling edge, half a period from the locked fb edge. The flow rows wait for the OpenROAD flow script.

Two rows of the specification miss and stand in `signoff/pending` with their attempts in `doc/attempts/`: the bandwidth at N = 12 at ff (3.53 MHz against 3.125 MHz) and the peaking at N = 8 at ss (1.54 dB against 1.5 dB), because the vbn kick that damps the loop spreads over the corners. The jitter estimate at ss is met at 11.21 ps (`doc/attempts/jitter.md`).

The static phase error is no longer centred by a tuned delay. The PFD drives each pump's switch pair from Q alone through matched true and complement paths, and the second pump has output drivers of its own, so the pumps leave 1.9, 6.7 and 2.2 ps of static offset at worst at tt, ss and ff where they left up to 73, 115 and 25 ps, and the 19 fF offset delay in the reference path is gone (`doc/failures.md`, pfd). The phase buffer now has a power-down (R19): its footers follow NOR(pd, sel) and its output is held low, which takes the core's supply current in power-down from about 9 mA to 10 uA, and the PLL's power at tt from 13.54 to 12.16 mW. Its matching was tried twice more and buffer_sigma still misses (3.44 ps against 2 ps, `doc/attempts/mismatch_sigma.md`), but with the lighter buffer and the loop's own band at each corner the worst phase spacing on the schematic is 12.4, 14.3 and 13.1 ps against 15 ps. The specification judges phase spacing on the extracted ring, which the benches do not simulate yet (`signoff/pending`: layout).

The supply-ripple row, a stretch row, misses by far: 24 mV of 10 MHz sine on both supplies moves ph0 by 255 to 639 ps peak to peak against 20 ps. With C1 on vss it moved ph0 by 5.6 ns at tt, N = 8, because vctrl held still while the ring's loads moved with vdda; C1 now sits on vdda (`doc/failures.md`, loop_filter). What is left comes from the replica bias and the buffers and was not traced further. The power row is specified at tt only; the figures at ss and ff are shown in brackets.

The loop bench runs at N = 8, 10 and 12 (`python3 benches/pll_bench.py loop --corner tt --ratio N`). Outside CI at tt, on the C1 and PFD of before R24, the three ratios settled in 1.26, 2.38 and 2.22 us with 8.0, 11.5 and 0.4 ps of static phase error. The whole transistor loop from reset release is out of CI (`make loop-full CORNER=ss`); it was last run on the design before jitter attempt 3 and is not run again here; its figures are in `doc/datasheet.md`. The blocks' shortest benches at the crossings of the corners' ranges (slow and cold, fast and hot at low supply, and passives against transistors) are in `doc/crossings.md`, run again for the PFD and pumps with the new switch drivers; every figure there is met.

CPU time of each bench a corner, from its own log, in the whole `.ci/run` of commit 5f14e14 (CPU-minutes):

| Bench | tt | ss | ff | Line of the CPU table (architecture.md, on two cores) |
|---|---|---|---|---|
| blocks, with the model, and the noise at ss | 15.7 | 21.9 | 14.5 | 12 a corner |
| loop: fit | 6.5 | 6.4 | 6.6 | 4 |
| loop: settling run and the model's block deck | 20.6 | 20.2 | 20.7 | 10 |
| loop: start run and three transistor runs | 27.6 | 27.4 | 32.2 | 15 |
| loop, whole bench | 54.8 | 54.1 | 59.5 | 29 a corner |
| phases, 12 samples a corner (52 to 95 s a sample) | 11.9 | 12.8 | 13.6 | 1 a sample |
| logic | 0.2 | | | 10 with the flow |

That `.ci/run`, on a clean clone with an empty HOME and shared/ beside it, took 35 minutes on 8 cores and 264 CPU-minutes (user and system time of all its processes), and exited 0. `signoff/sylvan_tick.toml` ended in SIGNOFF OPEN: 31 of the 41 spec items passed, the lock and the circuit fault passed, and every failed item stands in `signoff/pending`. `signoff/sylvan_tick_drawn.toml` ended in SIGNOFF PASS (drc, lvs, pex, its row at 816 MHz, the lock and the layout fault). Its design is that of commit 1d30882, whose whole `.ci/run` printed the same figures and failed on one item only, the pending row of phase_spacing, which the phases bench now meets on the schematic; that row was removed. signoff starts one command a core, but the loop bench runs up to four ngspice processes at once, so the load reached 20 on the 8 cores and each run's CPU time grew with it (a transistor run took 4.0 CPU-minutes in a quiet run of an earlier design and 7 to 8.5 here). In 5f14e14 the start and transistor runs give way (nice 10) to the settling run, which took the loop bench's chain of fit and settling run at each corner from 39 minutes (1d30882) to 27, against 25, and the whole run from 41 to 35 minutes, against 30. The CPU is over the table's lines and its 190 in all, so ci_cpu stays pending; it is judged once the top level is built, on a whole CI run restricted to two cores (`doc/attempts/ci_cpu.md`).

## Drawn cells

The ring's delay cell and the replica bias are drawn in Magic by `layout/delay_cell.tcl` and `layout/replica_bias.tcl` with the kit's devices (`make layout`); `doc/delay_cell_layout.md` describes the delay cell's floorplan. `make layout` also extracts both cells for simulation: `layout/extract.tcl` has Magic extract the flattened cell, capacitance only with a 0.1 fF threshold, and `layout/netlist.py` merges the parallel fingers into one device with m (summing each node's junction areas), marks the transistors pre_layout=0 as the kit's models expect of an extracted netlist, and writes the ports in the schematic's order (`build/layout/CELL.pex.spice`). Both configurations give signoff these netlists as the cells' `extracted` netlists, and signoff checks that they match the schematics and hold Magic's capacitance. Every bench of `signoff/sylvan_tick.toml` simulates them; the other cells stay schematics.

Both cells pass drc, lvs and pex through `signoff run signoff/sylvan_tick_drawn.toml`, whose one row holds the layout margin: the drawn ring's top band at ss, with vctrl at 0.52 V (the preset at ss) and 25 fF a phase for the phase buffers, runs at 866 MHz against at least 800 MHz (extracted layout, with the estimated routes between the stages in `design/ring.spice`). Its fault (`tests/faults/delay_cell_switch_link.patch`) leaves out the metal2 link of the band switches' gates, and lvs catches it.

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

`make loop` builds the netlists from the xschem sources and runs `signoff sim signoff/sylvan_tick.toml loop --corner tt`. `make test` builds the netlists and runs the unit tests of the measurement code, the bench modules, the model and the logic's model of the core. `.ci/run` checks the tools, installs the Python packages, calls `make test`, draws the layouts (`make layout`), prints `signoff/pending` and ends in `signoff run` on `signoff/sylvan_tick.toml` and `signoff/sylvan_tick_drawn.toml`, which start together and print their logs in that order. Other targets: `make blocks` (blocks bench at tt), `make logic`, `make loop-full CORNER=ss`, `make crossings`, `make tuning`, `make pump-ratio` (the main pump's N-select, the own check that the circuit fault in `tests/faults/` trips) and `make plots`.

Required tools: ngspice 45, xschem, Magic (with the kit's magicrc) for the layouts, Icarus Verilog 13 (iverilog and vvp) for the logic bench, GNU make, Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the ring and the analog core in SPICE |
| layout/ | Magic scripts that draw the delay cell and the replica bias, and their plot scripts |
| rtl/ | the control logic in SystemVerilog |
| model/ | the phase-domain loop and noise model, and the model of the analog core that the logic bench runs |
| benches/ | `pll_bench.py` (blocks, loop, loop-full, phases, drawn, pump-ratio) with one module a block or run in `pll/`, `logic_bench.py` with its cocotb cases in `logic/`, `crossings.py`, `tuning.py`, plots, behavioural stand-ins, measurement code |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| tests/ | unit tests, cases/ (inputs the project wrote), faults/ (planted circuit and layout bugs) |
| doc/ | datasheet, design review table, design failures, attempts at missed rows, corner crossings, plots |
