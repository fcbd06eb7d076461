# sylvan-tick

sylvan-tick is a self-biased ring PLL for the PHY of a wide stacked-memory interface, on IHP SG13G2 with sg13_lv devices at 1.2 V. From a 50 MHz reference it makes 400, 500 or 600 MHz (N = 8, 10 or 12) and hands eight phases at 45 degrees to the PHY's serializers. The ring has four Maneatis symmetric-load stages. One replica-feedback bias generator sets the ring's tail current, the second pump that stands in for the loop resistor and the main pump, so the damping and the ratio of loop bandwidth to reference hold over process, supply and temperature.

```
 ref_clk -> ref_buffer -+---------------------------------------> control logic (not built yet)
                        v
                   +---------+ up/dn +-------------+
        fb ------->|   pfd   |------>| charge_pump |--> vctrl --+ loop_filter (C1, preset)
        ^          +---------+   |   +-------------+            |
        |                        |   +--------------+           v
        |                        +-->| replica_bias |<-- vctrl
        |                            | + 2nd pump   |-- vbp, vbn --> ring: 4 x delay_cell --> p[7:0]
        |                            +--------------+
   tspc_divider <-- ph0 <-- phase_buffer x 8 <-- p[7:0]          ph[7:0] --> serializers
   (/8, /10, /12)
```

## Results

The whole loop runs on transistors at the typical corner (tt, 1.2 V, 27 °C): every analog block as its schematic with the kit's junction areas and estimated wire loads, the kit's standard cells in the PFD, the divider clock input and the dummies, and each phase buffer loaded by its serializer input. The bench drives the control lines in the sequencer's order (RESET for 2 reference cycles, BIAS for 32 with the start-up enabled, then CLOSE with the band override), because the control logic is not built yet. The reference comes through 50 ohm with 100 ps edges. Nothing here is from an extracted layout or from the phase-domain model.

| Figure | Limit | Value | Run (view) |
|---|---|---|---|
| Settling time from CLOSE, N = 12 (lock_typical) | at most 3 us | 1.88 us | loop, tt (schematic) |
| Static phase error | at most 100 ps | 22.9 ps | loop, tt (schematic) |
| Power at 600 MHz, buffers loaded | at most 14 mW | 11.2 mW | loop, tt (schematic) |
| Reference spur (stretch) | at most -40 dBc | -37.0 dBc, missed | loop, tt (schematic) |
| Lowest frequency in the usable control range | at most 400 MHz | 162, 123, 272 MHz | blocks, tt, ss, ff (schematic) |
| Highest frequency in the usable control range | at least 600 MHz | 1350, 932, 1920 MHz | blocks, tt, ss, ff (schematic) |
| Least overlap of adjacent bands | at least 15% | 91, 91, 92% | blocks, tt, ss, ff (schematic) |
| CPU time of the loop run | | 71.8 min | loop, tt |

The loop run is `make loop` (`signoff sim signoff/sylvan_tick.toml loop --corner tt`). It first sweeps the ring and picks band 6, whose preset frequency lies nearest 600 MHz, then simulates 4.2 us from reset release with trap at 50 steps a cycle. settle_us runs from CLOSE to the last time the phase error at the PFD inputs leaves a band of 20 ps either side of its mean over the 10 reference cycles before CLOSE + 3.5 us. Its CPU time of 72 minutes is over the 30 minutes a corner that CI aims at, so CI runs the whole loop at tt only. The other corners, the bandwidth, peaking, lock-time and jitter rows of the model, the logic and the layout are listed in `signoff/pending` with their reasons. The block figures are in `doc/datasheet.md`.

![Lock transient](doc/lock_tt.png) ![Tuning curves](doc/tuning_tt.png)

The project's own rows from the design review run on the same benches. At tt, ss and ff the PFD stays off while pfd_en is low, the pumps follow the band within 4%, the divider counts right from 24 seeded power-up states and the bias starts within 0.1 us. Three own rows miss and stand in `signoff/pending` with their attempts in `doc/attempts/`: the band picked at one temperature extreme does not hold 600 MHz at the other at tt and ff, a band reaches only 6% below its preset at ff, and the 12-sample mismatch run gives a stage sigma of 3.2 ps and a buffer sigma of 4.5 ps at tt.

The loop was first closed on behavioural stand-ins for every analog block (`benches/behavioural/blocks.spice`, run by `benches/pll_bench.py loop --band 4 --behavioural ring,replica_bias,charge_pump,loop_filter,pfd,tspc_divider,phase_buffer,ref_buffer`), which settled in 2.4 us with 2.8 ps of static error. The blocks were then swapped for their transistors. The stand-ins stay as a bench and never enter the IP.

The two plots are made by `make plots` (`benches/plots.py`) from the loop and blocks runs at tt.

## Set-up

Two commands do all the set-up on a machine with the EDA tools below. The first runs the whole transistor loop at the typical corner, the second passes the tests:

```
python3 -m pip install -r requirements.txt && make loop
make test
```

`make loop` builds the netlists from the xschem sources and runs `signoff sim signoff/sylvan_tick.toml loop --corner tt`. `make test` builds the netlists and runs the measurement tests. `.ci/run` installs the Python packages, calls `make test` and ends in `signoff run signoff/sylvan_tick.toml`.

Required tools: ngspice 45, xschem, GNU make, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off command. The last line that `signoff run` prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| design/ | xschem leaf cells, the ring and the analog core in SPICE |
| benches/ | the blocks and loop bench script, block testbenches, behavioural stand-ins, measurement code |
| signoff/ | sign-off configuration, the locked limits copy, the pending list |
| tests/ | unit tests of the measurement code, cases/ |
| doc/ | design review table, design failures, attempts |
