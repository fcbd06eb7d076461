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

RESULTS_TABLE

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
