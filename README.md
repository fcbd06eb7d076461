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

Every analog figure below is from the schematic: xschem leaf cells and SPICE levels with the kit's junction areas and wire loads estimated from a floorplan of the stage (cap_cpara). Only the drawn-cell figures under Drawn cells are from an extracted layout. A model row is computed by the phase-domain model (`model/`) from constants that the same blocks run measured at that corner; a loop row comes from the loop bench's two runs (a settling run with the ring and divider replaced by a behavioural stand-in fitted by the bench's own sweep, every other block on transistors, and ten-cycle runs of the whole transistor loop with and without a reference step). The blocks rows are from the blocks bench of the CI run on commit 55c8688, on the replica bias of jitter attempt 3 (the CI run on e22a7f1 gave the same figures). The mismatch rows are from the same CI run. The loop rows are from loop bench runs of commit a0d477f at tt, ss and ff, made outside CI with four benches side by side. The runs are `signoff sim signoff/sylvan_tick.toml BENCH --corner C`, one bench at one corner; the corners are tt (1.2 V, 27 °C), ss (1.14 V, 105 °C, wcs passives) and ff (1.26 V, -40 °C, bcs passives).

| Row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| Lowest frequency in the usable range (range_low) | at most 400 MHz | 89 | 86 | 77 | blocks (schematic) |
| Highest frequency in the usable range (range_high) | at least 600 MHz | 1791 | 1233 | 2539 | blocks (schematic) |
| Least overlap of adjacent bands (band_overlap) | at least 15% | 96% | 96% | 99.8% | blocks (schematic) |
| Closed-loop bandwidth, N = 8 (bandwidth_n8) | 1.875 to 3.125 MHz | 2.27 | 2.07 | 2.65 | blocks (model) |
| Closed-loop bandwidth, N = 12 (bandwidth_n12) | 1.875 to 3.125 MHz | 2.88 | 2.49 | 3.53 | blocks (model) |
| Peaking, N = 8 (peaking_n8) | at most 1.5 dB | 1.35 | 1.54 | 1.09 | blocks (model) |
| Peaking, N = 12 (peaking_n12) | at most 1.5 dB | 0.82 | 1.01 | 0.64 | blocks (model) |
| Lock time from reset release, worst of N = 8, 10, 12 (lock_time) | at most 10 us | 6.26 | 5.70 | 6.28 | blocks (RTL in Icarus against the model) |
| Integrated jitter at 600 MHz, 10 kHz to 25 MHz (jitter), an estimate from simulated sensitivities and device noise | at most 12 ps | | 11.26 | | blocks (model with ISF and .noise of the schematic) |
| Settling time from CLOSE (lock_typical at tt, lock_corners) | at most 3 us | 2.22 | 2.36 | 2.32 | loop, settling run (schematic, fitted ring and divider) |
| Static phase error, ref_clk pin to ph0 (phase_error) | at most 100 ps | 1.4 | 2.5 | 13.9 | loop, settling run offset plus the transistor runs' path skew (schematic) |
| Power at 600 MHz, buffers loaded (power, tt only) | at most 14 mW | 13.5 | (10.2) | (18.7) | loop, transistor runs (schematic) |
| Model against the loop's step response (model_agreement) | at most 20% | 2.3% | 1.0% | 4.2% | loop, both runs against the model |
| Reference spur (stretch) | at most -40 dBc | -36.3 | -33.8 | -40.9 | loop, settling run (schematic, fitted ring) |
| Lock-flag time against the co-simulated loop (lock_flag_timing) | at most 100 ns | not built | not built | not built | pending (behavioural model) |
| Phase spacing, worst of 12 mismatch samples (phase_spacing) | at most 15 ps | 18.7 | 15.9 | 27.1 | phases, band 4 at 600 MHz (schematic ring, bias and buffers, CI on dc7f28a; `doc/attempts/phase_spacing.md`) |

Own rows of the design review, on the same runs:

| Own row | Limit | tt | ss | ff | Run (view) |
|---|---|---|---|---|---|
| count_errors, ring cycles a divided period off N | at most 0 | 0 | 0 | 0 | loop, transistor runs |
| correction_sign, the step corrected the right way | at least 1 | 1 | 1 | 1 | loop, transistor runs |
| band_reach, least reach of a band about its preset | at least 15% | 66% | 57% | 64% | blocks (schematic) |
| band_hold, band picked at one temperature end holds 600 MHz at the other | at least 0% | 80% | 80% | 82% | blocks (schematic) |
| bias_start, worst of -40 and 105 °C | at most 0.5 us | 0.096 | 0.091 | 0.079 | blocks (schematic) |
| pfd_reset_pulse | 250 to 600 ps | 402 | 576 | 287 | blocks (schematic) |
| vbp_pole, least of the eight bands | at least 40 MHz | 137 | 107 | 167 | blocks (schematic) |
| pump_mismatch, UP/DN at the locked point, worst N | at most 5% | 0.32% | 0.15% | 0.45% | blocks (schematic) |
| pump_follows_band, main pump ratio to I_D over the bands | at most 10% | 3.9% | 3.8% | 3.5% | blocks (schematic) |
| divider_power_up, miscounts from seeded states at 1.25 times range_high | at most 0 | 0 | 0 | 0 | blocks (schematic) |
| pfd_disabled, UP and DN with pfd_en low | at most 60 mV | 0.4 | 0.3 | 0.3 | blocks (schematic) |
| stage_sigma, a stage's delay less its sample's mean, 12 fixed-seed samples, band 4 | at most 1.5 ps | 1.31 | | | mismatch (schematic, CI on dc7f28a) |
| buffer_sigma, a buffer's delay less its sample's mean, 12 fixed-seed samples, band 4 | at most 2 ps | 3.87, missed | | | mismatch (schematic, CI on dc7f28a) |

The logic rows come from `signoff sim signoff/sylvan_tick.toml logic`, which runs the RTL in Icarus under cocotb with the phase-domain model (`model/core.py`) standing in for the analog core: 32 cases, 0 failures, 3 cases in which calibration must fail and says so, and 0 unknown output bits after reset (logic_failures, logic_cases, logic_calibration_failure and logic_reset, all met). The flow rows wait for the OpenROAD flow script.

Two rows of the specification miss and stand in `signoff/pending` with their attempts in `doc/attempts/`: the bandwidth at N = 12 at ff (3.53 MHz against 3.125 MHz) and the peaking at N = 8 at ss (1.54 dB against 1.5 dB), because the vbn kick that damps the loop spreads over the corners. The jitter estimate at ss is met at 11.26 ps after the replica bias's low-noise first stage (attempts 2 and 3 in `doc/attempts/jitter.md`). Taken on each delay less its sample's mean (R21), stage_sigma is met and buffer_sigma misses, and with it phase_spacing at every corner; a reworked phase buffer on branch pb meets phase_spacing (11.6, 14.9 and 10.3 ps) and the power-down row, but is not merged, because the loop bench's fit at ff failed on it and CI on it took 195 CPU-minutes (`signoff/pending`: power_down). The reference spur, a stretch row, misses at tt and ss (-36.3 and -33.8 dBc against -40 dBc). The static phase error is centred by an offset delay in the reference path (`design/ref_buffer.sch`): without it ph0 led ref_clk by 64, 98 and 34 ps at tt, ss and ff, because fb settles 62 to 91 ps ahead of the PFD's reference, mostly from how the PFD's outputs steer the main pump's switches at zero error (`doc/failures.md`). The power row is specified at tt only; the figures at ss and ff are shown in brackets.

The whole transistor loop from reset release is out of CI (`make loop-full CORNER=ss`, 83 CPU-minutes at ss and 112 at ff); it locked at both corners (settled 2.28 and 2.38 us after CLOSE, 83.8 and 13.9 ps of static phase error at the pins) on the design before jitter attempt 3 and the reference path's offset delay, and was not run again since; its figures are in `doc/datasheet.md`. The blocks' shortest benches at the crossings of the corners' ranges (slow and cold, fast and hot at low supply, and passives against transistors) are in `doc/crossings.md`; every figure there is met.

CPU time of each bench a corner, from its own log, in the whole `.ci/run` of commit dc7f28a (CPU-minutes):

| Bench | tt | ss | ff | Line of the CPU table (architecture.md) |
|---|---|---|---|---|
| blocks, with the model, and the noise at ss | 8.2 | 10.0 | 7.5 | 8 a corner, 24 in all |
| loop: fit, settling run, transistor runs | 23.8 | 22.2 | 24.4 | 18 a corner, 54 in all |
| mismatch, 12 samples | 8.2 | | | |
| phases, 12 samples a corner | 15.5 | 22.9 | 22.1 | 1 a sample, 36 in all |
| logic | 0.1 | | | 10 with the flow |

That `.ci/run`, on a clean clone with an empty HOME, took 23 minutes 11 seconds on 8 cores and 169 CPU-minutes (10120 s of user and system time), and exited 0. `signoff/sylvan_tick.toml` ended in SIGNOFF OPEN: 28 of the 39 spec items passed, the lock and the circuit fault passed, and every failed item stands in `signoff/pending`. `signoff/sylvan_tick_drawn.toml` ended in SIGNOFF PASS (drc, lvs, its row and the layout fault). The same benches take less CPU when fewer run at once: in the `.ci/run` of commit 55c8688, which had no phases bench, the blocks bench took 7.4, 9.0 and 6.7 CPU-minutes and the loop bench 18.3, 17.4 and 18.7. The whole of CI is within its 180 CPU-minutes, but the blocks, loop and phases benches are over their lines, and the phases, ripple, flow and drawn-cell lines still have to fit (`signoff/pending`: ci_cpu). How the loop bench came down from 37 to 42 CPU-minutes a corner is in `doc/attempts/ci_cpu.md`.

## Drawn cells

The ring's delay cell and the replica bias are drawn in Magic by `layout/delay_cell.tcl` and `layout/replica_bias.tcl` with the kit's devices (`make layout`); `doc/delay_cell_layout.md` describes the delay cell's floorplan. Both pass drc and lvs through `signoff run signoff/sylvan_tick_drawn.toml`, whose one row holds the layout margin: the drawn ring's top band at ss, with vctrl at 0.52 V (the preset at ss) and 25 fF a phase for the phase buffers, runs at 816 MHz against at least 800 MHz (extracted layout; the schematic with its estimated wire loads gives 728 MHz). Its fault (`tests/faults/delay_cell_switch_link.patch`) leaves out the metal2 link of the band switches' gates, and lvs catches it. The other benches still simulate the schematics of both cells (`signoff/pending`: layout).

| Cell | Area | Extracted wiring |
|---|---|---|
| delay_cell | 67.75 x 18.27 um (1238 um²) | 39.5 fF on each output, against 26 to 29 fF estimated a phase for the wires between stages |
| replica_bias | 170.5 x 174.3 um (29730 um²) | 118 fF on vbn, 273 fF on vbp, 137 fF on vctrl |

![Delay cell layout](doc/delay_cell.png)

## Set-up

Two commands do all the set-up on a machine with the EDA tools below. The first installs the Python packages and runs the loop bench at the typical corner, the second passes the tests:

```
python3 -m pip install -r requirements.txt && make loop
make test
```

`make loop` builds the netlists from the xschem sources and runs `signoff sim signoff/sylvan_tick.toml loop --corner tt`. `make test` builds the netlists and runs the unit tests of the measurement code, the bench modules, the model and the logic's model of the core. `.ci/run` checks the tools, installs the Python packages, calls `make test`, draws the layouts (`make layout`), prints `signoff/pending` and ends in `signoff run` on `signoff/sylvan_tick.toml` and `signoff/sylvan_tick_drawn.toml`. Other targets: `make blocks` (blocks bench at tt), `make logic`, `make loop-full CORNER=ss`, `make crossings`, `make tuning`, `make pump-ratio` (the main pump's N-select, the own check that the circuit fault in `tests/faults/` trips) and `make plots`.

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
