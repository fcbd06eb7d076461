Design review
=============

The plan was reviewed before any design work by readers who had no part in it. They worked
concrete cases by hand and reported only faults they could show. The table keeps each finding
with its failing case, its severity, the fix, and the run or test that covers it now. Items whose
covering part is not built yet stand in ``signoff/pending`` under that part.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff and -40 °C band 0 reads 473 to 525 MHz, so N = 8 counts 38 to 42. At ss and 105 °C band 7
       reads about 500 MHz, so N = 12 counts 25 to 27. Both set cal_fail.
     - blocks the specification
     - Preset from a diode-connected replica load at a fixed overdrive. Band centres from 290 to 850 MHz
       at typical. Each band reaches 15% either side of its preset at every corner.
     - ``blocks`` bench at tt, ss and ff (range_low, range_high, band_overlap and the own row
       band_reach). The search runs in ``rtl/sylvan_tick_logic.sv``, tested by the ``logic`` bench
       (lock_n8, lock_n10, lock_n12, bands_all_miss).
   * - R2
     - Binary search ends on band 4 at 536 MHz for a 600 MHz target and sets cal_fail on a good part.
     - blocks the specification
     - Fourth trial on the neighbouring band, keep the smaller abs(count - 32), cal_fail beyond 4 counts.
     - ``logic`` bench, case ``neighbour_trial`` (and ``fast_ring_counts`` for the counts).
   * - R3
     - With the PFD running in SEARCH the second pump pulls the ring by up to 27%, so the search ends on
       band 2.
     - blocks the specification
     - pfd_en holds the PFD in reset through RESET, BIAS and SEARCH.
     - Own row ``pfd_disabled`` on the blocks bench: pfd_en low with both clocks running must leave UP
       and DN below 60 mV.
   * - R4
     - The band code stopped at the replica, so the pumps did not follow the band and the damping scaled
       with the band's frequency.
     - blocks the specification
     - Matching band slices in the vbp buffer replica and in both pumps.
     - Own row ``pump_follows_band`` (main pump ratio to I_D within 10% over the bands), with the second
       pump current and the vbp resistance per band printed by the blocks bench.
   * - R5
     - Lock was a frequency test, and WAIT_LOCK had no exit.
     - blocks the specification
     - Pulse-width lock sampler in the pfd, count difference for loss of lock, WAIT_LOCK time-out.
     - The lock sampler and its retiming to phase_ok are in ``design/pfd.sch``, with the sampler's
       early and late thresholds printed by the ``blocks`` bench at every corner. ``logic`` bench:
       ``phase_ok_only`` (lock comes from phase_ok, and WAIT_LOCK times out into cal_fail after 256
       cycles), ``lol_auto_relock``, ``lol_no_relock``, ``lol_threshold`` and ``lol_sticky_clear``.
   * - R6
     - Bypass and power-down were not fenced off from the sequencer.
     - blocks the specification
     - pd or bypass holds the sequencer in RESET, clearing both re-enters at BIAS.
     - ``logic`` bench: the hold cases (pd and bypass raised in each of BIAS, SEARCH, CLOSE, WAIT_LOCK
       and LOCKED must hold RESET) and the reset cases.
   * - R7
     - A TSPC stage can power up in a divide-by-2 loop, so N = 12 behaves as N = 4.
     - blocks the specification
     - Asynchronous reset held through RESET, BIAS and any RATIO change, released on ph0.
     - Own row ``divider_power_up``: the divider from 8 seeded power-up states at each ratio, reset and
       released, must count exactly N.
   * - R8
     - The first-cut loop constants did not fit the ring's power and gave zeta of about 0.5.
     - blocks the specification
     - C_B about 0.4 pF, C1 = 40 pF, x(12) about 1/110, y/b about 0.22.
     - ``blocks`` bench: K_VCO, I_D, g_m, C_B, x, y and the refitted f_n and zeta at each corner
       (1.13 MHz and 1.17 at tt).
   * - R9
     - A continuous-time model put the bandwidth at 2.50 MHz where the sampled loop gives 2.98 MHz.
     - costs margin
     - Reference-rate sampled model, fitted at f_n = 0.75 MHz and zeta = 1.2.
     - ``model/loop.py``, sampled at the reference rate, with tests of its continuous limit
       (``tests/test_model.py``). The ``blocks`` bench prints bandwidth and peaking from it at every
       corner.
   * - R10
     - The phase-spacing sigma was a 3-sigma budget against the worst of 288 draws.
     - blocks the specification
     - Ring sigma at most 1.5 ps, buffers at most 2 ps, systematic skew at most 3 ps.
     - Own rows ``stage_sigma`` and ``buffer_sigma``: 12 fixed-seed mismatch samples of a ring stage and
       a phase buffer at tt. The full phases bench is pending ``phases_bench``.
   * - R11
     - One 4 us loop run could not hold settling, a hold and the step response.
     - blocks the specification
     - Step at CLOSE + 3.5 us, 5.5 us run, CPU time recorded at typical.
     - The loop bench takes the two-run form (R13): the step comes in the ten-cycle transistor runs,
       and model_error_pct compares them and the settling run with the model. The whole loop from
       reset release is ``make loop-full``, out of CI, with its figures in the datasheet.
   * - R12
     - BIAS lasted 0.64 us against a 1 us start-up allowance.
     - costs margin
     - The bias starts within 0.5 us.
     - Own row ``bias_start``: from all nodes at zero to vbn within 1% (62 ns at tt).
   * - R13
     - A ten-cycle transistor run started from the settling run's vctrl measures the hand-off: a ring
       0.5% off its fit drifts 89 to 257 ps in four cycles, so a good loop reads 180 ps of phase error.
     - blocks the specification
     - phase_error_ps from the settling run's settled mean. The ten cycles run twice from one start, with
       and without the step, and their difference is the step response.
     - ``loop`` bench at tt, ss and ff: settle_us and phase_error_ps from the settling run,
       count_errors and correction_sign (own rows) and model_error_pct from the two transistor runs.
   * - R14
     - Equal slices give band steps of 28% at the bottom and 10% at the top, and a top band of 636 MHz
       at ss on the schematic falls to 286 to 509 MHz once drawn.
     - blocks the specification
     - Seven geometric thermometer slices (12 units, then 2, 4, 4, 6, 6, 8 and 8), floorplan wire loads
       on the ring, top band at 800 MHz or more at ss, divider checked at the top band's highest
       frequency.
     - ``blocks`` bench at tt, ss and ff (range_low, range_high, band_overlap, band_reach, the top band
       printed as range_high_mhz, the divider at 1.25 times it), all on the extracted ring and bias:
       range_high 2015, 1395 and 2843 MHz at tt, ss and ff. The drawn ring and bias run their top band at
       866 MHz at ss at vctrl 0.52 V (``drawn_top_band`` in ``signoff/sylvan_tick_drawn.toml``). The
       extracted ring runs about 25% faster than the schematic with its floorplan loads, so N = 8 locks
       on lower bands, where the damping misses (``doc/attempts/bandwidth.md``, attempt 4).
   * - R15
     - f_n = 0.75 MHz slows settling to about 2.97 us against 3 us, and 10% pump mismatch with a 600 ps
       reset pulse raises the static phase error to 105 ps.
     - blocks the specification
     - Refit to f_n of about 0.85 MHz and zeta of about 1.2. UP/DN mismatch at most 5% at the locked point.
     - ``blocks`` bench: the model's bandwidth and peaking at N = 8 and 12, the pump mismatch at the
       locked point (own row ``pump_mismatch``). ``loop`` bench: settle_us and phase_error_ps.
   * - R16
     - The bias amplifier stops tracking near 0.65 V, so the band picked cold needs the range above that
       ceiling when hot (-56% at ff).
     - blocks the specification
     - A second amplifier stage, so that vbn no longer depends on the input's common mode.
     - Own rows ``band_hold`` and ``band_reach`` on the ``blocks`` bench at tt, ss and ff.
   * - R17
     - CI had no CPU total and reached about 250 CPU-minutes before phases, layout, logic and flow.
     - blocks the specification
     - A CPU table of about 180 CPU-minutes, the two-run loop, faults aimed at short benches.
     - Each bench prints its CPU time a corner (blocks_cpu_min, loop_cpu_min). The totals are in the
       README.
   * - R18
     - The loop resistor took a volt on vbp as a volt on vctrl. K_vbp is 1.5 to 1.7 GHz/V against a K_VCO
       of 4.0 GHz/V, so zeta was about 0.47, not 1.17.
     - blocks the specification
     - Measure K_vbp, take R = I2 r_vbp K_vbp / (K_VCO I_pump), raise y, keep the kick where K_vbp holds.
     - ``blocks`` bench: K_vbp of the bands used at N = 8, 10 and 12 at every corner, fed to the
       model. K_vbp measured this way is 0.04 to 0.8 GHz/V at tt, because the bias amplifier holds the
       ring's swing, and the vbp kick alone gave zeta of 0.34 to 0.39. The second pump now also kicks
       vbn through the vbn filter resistor (``design/replica_bias.sch``), and the model takes both
       kicks with their gains and poles (``doc/attempts/bandwidth.md``).
   * - R19
     - Power-down leaves the eight phase buffers on (9.3 mA at tt, 13.7 mA at ff).
     - blocks the specification
     - Footers from NOR(pd, sel), outputs held low in power-down, pd gating the bypass select, and a
       footer for each side so that bypass leaves no static path (``design/phase_buffer.sch``).
     - Own row ``power_down_current`` (at most 50 uA): the blocks bench runs the core with pd high and the
       reference running, 11.3, 10.7 and 12.0 uA at tt, ss and ff. ``benches/phase_buffer_tb.sp`` reads
       8 to 142 nA in bypass.
   * - R20
     - The start-up takes 810 ns at ss, 1.14 V, -40 °C, past the 0.5 us row and the end of BIAS.
     - blocks the specification
     - A start-up that works until vbn is sensed high, run at both temperature ends of each corner.
     - Own row ``bias_start``: the blocks bench runs the start-up at -40 °C and 105 °C at the corner's
       process and supply and prints the worst. Also run at the crossings (``doc/crossings.md``).
   * - R21
     - The mismatch bench charged each sample's frequency shift to every stage, and the phase buffer is
       the real risk (13.8 ps of worst spacing in 8 samples).
     - blocks the specification
     - Sigma about each sample's own mean, and the matching work aimed at the phase buffer.
     - ``phases`` bench at tt: stage_sigma and buffer_sigma from each sample's measured run. stage_sigma
       is met. buffer_sigma misses after three attempts (``doc/attempts/mismatch_sigma.md``), and with it
       phase_spacing (pending).
   * - R22
     - ph0 leads ref_clk by about 157 ps at the pins, which phase_error_ps at the PFD inputs never saw.
     - blocks the specification
     - A delay in the reference path matched to the divider's clock-to-output. phase_error_ps from the
       ref_clk pin to ph0 at its buffer output. With the match alone the loop's own offset (fb 62 to 91 ps
       ahead at the PFD) reached the pins whole, 98 ps at ss; an offset delay on q_copy (19 fF MIM) now
       centres it.
     - ``loop`` bench: the path skew measured edge by edge in the transistor run is added to the
       settling run's offset in phase_error_ps at tt, ss and ff (1.4, 2.5 and 13.9 ps, commit a0d477f).
   * - R23
     - With reset state 101 the divider's first edge comes two ring cycles early at N = 12.
     - costs margin
     - Reset state 100. Pumps benched at N = 10. Divider benched at 1.25 times the top band.
     - ``blocks`` bench: divider_power_up (own row) at 1.25 times range_high_mhz with the first edge
       checked at N = 8, 10 and 12, and the pump sweeps at N = 8, 10 and 12.
   * - R24
     - The static phase error was centred by a fixed 19 fF delay in the reference path, cancelling about
       -198 aC a cycle that the pump's switches, driven by the flip-flops' Q and QN, left on vctrl.
     - blocks the specification
     - Each switch pair is driven from Q alone through matched true and complement paths (a buffer, then
       an inverter against an always-on transmission gate with a weak cross-coupled pair), with a dummy
       a21oi on the reset gate so that UP and DN see like loads. The trim capacitors and the offset delay
       are gone.
     - Own row ``static_offset`` (at most 25 ps) on the blocks bench at N = 8, 10 and 12: -0.7 to +6.7 ps
       at tt, ss and ff, against -115 to -10 ps before. Also run at the four crossings
       (``doc/crossings.md``). phase_error on the ``loop`` bench at every corner.
   * - R25
     - On the drawn replica bias the PFD's outputs, which also steer the main pump, carry 61 to 132 fF of
       unequal wiring, about -400 ps of offset.
     - blocks the specification
     - The second pump has output inverters of its own in the PFD (up2, up2b, dn2, dn2b), so its wiring
       never loads the main pump's switch nets. The replica bias and its ports are unchanged.
     - The static-offset deck with that wiring added on the second pump's nets reads -0.7 to +6.3 ps at
       tt and ss. The drawn replica bias now routes the four lines alike between supply shields (49.0 to
       51.4 fF each, no coupling above 0.85 fF to an analog net), and every bench simulates the extracted
       ring and bias: in the whole ``.ci/run`` of commit ca379df the own row ``static_offset`` on the blocks
       bench reads 1.4, 5.2 and 3.0 ps at tt, ss and ff, and phase_error on the ``loop`` bench 38.0, 15.7 and
       13.6 ps, against 146 and 240 ps at tt and ss in the first trial on the extracted cells.
   * - R26
     - The divided clock's count was captured on the reference edge on which the locked fb edge lands, so
       loss of lock came after one count of drift one way and two the other.
     - costs margin
     - The two synchroniser flip-flops of the Gray count run on the reference's falling edge, half a
       period from the locked fb edge (``rtl/sylvan_tick_logic.sv``).
     - ``logic`` bench, cases ``drift_ahead`` and ``drift_behind``: with the loop opened at lock, fb drifts
       0.004 counts a cycle each way, lock holds through one count of drift and lol sets at 1.50 counts
       either way, when the captured counts first stand two apart. With the old capture the same cases set
       lol at +2.0 and -1.0 counts.
   * - R27
     - CI took 286 CPU-minutes, the loop bench ran its fit, settling run and transistor runs in sequence,
       and the phases bench spent half of each sample in probe runs.
     - blocks the specification
     - The transistor runs start from the fit's lock point and run beside the settling run, with a third
       run for supply ripple. The phases bench runs the loop's band with at most one probe and gives the
       stage and buffer sigmas, in place of the mismatch bench. The two sign-off configurations run side
       by side in CI.
     - ``loop`` bench at N = 8, 10 and 12 at tt (fit 4 to 7, settling run 14 to 16 and transistor runs 23
       to 26 CPU-minutes on a loaded machine); ``phases`` bench at 43 to 74 CPU-seconds a sample
       (``doc/attempts/ci_cpu.md``). The extracted cells are Magic's fingers merged by
       ``layout/netlist.py`` (66 and 173 transistors, 98.5% of the delay cell's wiring capacitance). The
       whole ``.ci/run`` of commit ca379df, every bench on them, took 19 minutes and 134 CPU-minutes on 8
       cores: blocks 7.4 to 10.7 and loop 27.2 to 31.4 CPU-minutes a corner, phases 28 to 36 CPU-seconds
       a sample, against 264 CPU-minutes for the schematic's CI of commit 5f14e14. ``ci_cpu`` stays
       pending until the top level is built and a CI run on two cores judges it.
   * - R33
     - The blocks bench's model took the PFD's gain as 1, while the pumps deliver more charge than their
       current times the phase error: the main pump's switch lines grow 1.18 times the error and the
       second pump's 1.54 times at tt, so bandwidth_n12 was signed off at 2.16 to 3.03 MHz on a loop
       that the same model, given the gains, reads at 3.35 to 4.77 MHz.
     - blocks the specification
     - The blocks bench measures each kick path's small-error gain as charge at each ratio's locked point:
       the main pump's into a held vctrl, the second pump's into vbp and into vbn (each node free, its
       voltage less its operating point integrated over the cycle), as the slope through errors of both
       signs up to 25 ps over the path's current (or current times the node's resistance). The model
       carries a gain and a spread for each path, and the loop bench's model takes the same measurement
       through the same builder in place of its PFD deck. The circuit fix (the second pump's lines
       settled inside the pulse and a damping kick that tracks the ring) comes after it.
     - ``blocks`` bench (figures ``gain_main_nN``, ``gain_vbp_nN``, ``gain_vbn_nN`` and their spreads) and
       ``tests/test_gain.py`` (a gain of 1.5 reads 1.5 within 2% under an aligned charge three times the
       signal at 25 ps, a swapped sign or swapped errors fail). In the whole ``.ci/run`` of commit 5c5b8ab the
       gains read 1.36 to 2.51 (main pump), 2.23 to 2.77 (vbp) and 1.84 to 2.96 (vbn) over N = 8 to 12 and
       the three corners, and the model then reads bandwidth_n8 at 4.01 to 4.81 MHz and bandwidth_n12 at
       6.50 to 8.49 MHz, with both peaking rows met. The loop bench's model, with the gains of the same deck
       at its own settled point, meets the loop's step response within 3.7, 5.3 and 5.3% at tt, ss and ff in
       the same run, against 11.3, 13.8 and 5.9% with the PFD deck's pulse excess. Both bandwidth rows stand in ``signoff/pending``
       with these figures until the circuit fix is built.
   * - R34
     - Bypass gives no clock: the logic raises the core's pd in bypass and every phase buffer takes that
       pd, so the phases stay low, and nothing runs bypass at the core.
     - blocks the specification
     - The buffers take the register's pd alone; ring, bias, pumps and filter take pd or bypass. A run of
       the top level with the logic writes bypass through the registers and counts reference edges that
       miss the phases.
     - Not built yet: ``top_level`` in ``signoff/pending``.
   * - R35
     - The core model's pause() reopened the loop with the returning reference edge as a new edge 0, so
       a 0.4 ns pause read +15.15 ns of phase error where shift_reference(0.4 ns) reads -0.40 ns.
     - costs margin
     - A pause with no divided edge inside it shifts the reference on the running loop. A longer pause
       holds DN from the unmet divided edge and hands the loop back at the next reference edge.
     - ``tests/test_logic_core.py``: pause(d) equals shift_reference(d) to 1e-15 s for 0.4, 5 and 15 ns,
       with and without leakage, pauses in a row make one pause, and a pause across a period hands the
       loop back without a slip. The ``logic`` bench's cases run again on it: 34 cases, 0 failures, the
       ``reference_pause`` case relocking in 5.48 us.
   * - R36
     - 24 mV of 10 MHz on vdda moves the ring 293 MHz/V at tt, 449 ps peak to peak at ph0 against the
       20 ps stretch row, through the tails' channel-length modulation and a replica loop too slow to
       cancel it at 10 MHz.
     - costs margin (stretch row)
     - Tails with a high output resistance in the ring, the replica and the pumps' copies, or the ring on
       a regulated supply, and a replica loop well past 10 MHz. A deck in the blocks bench prints the
       ring's sensitivity to each supply at every corner.
     - ``loop`` bench, ripple run less the plain run (ripple_jitter_pp_ps, still missed). The sensitivity
       deck and the circuit fix are not built yet: ``supply_sensitivity`` in ``signoff/pending``.
   * - R37
     - The second pump's UP and DN kicks do not cancel at aligned edges (on vbn +15.8 against -18.5 mV ns
       a cycle at tt), which sets the reference spur at -38.5 dBc and leaves the loop 31 ps off at the
       PFD, while the static_offset row, on a held vctrl, cannot see it.
     - costs margin
     - The vbn UP source matched to the DN sink, the vbp legs idled on a node held at vbp, and the
       static_offset row counting the second pump's net kick.
     - Not built yet: ``kick_balance`` in ``signoff/pending``. The charge deck of the blocks bench now
       integrates vbp and vbn as well, which the row's new definition will read.
   * - R38
     - A clean-clone CI on a slower host ran the loop bench for 60 minutes at every corner without
       finishing, and on two cores its transistor runs were stopped at the time-out with seven ngspice
       processes sharing the cores, because the bench started four at once where signoff counts one.
     - blocks the specification
     - Every bench runs one ngspice process at a time (``in_turn`` in ``benches/pll/common.py``): the loop
       bench runs its fit, settling run, the model's block deck and charge run, and the start and
       transistor runs in sequence, and its runs were shortened where a study showed a figure within a
       tenth of its row's margin of a fine run.
     - ``loop`` bench CPU and wall time a corner, with the blocks bench's CPU at tt as the host's gauge,
       in ``doc/attempts/ci_cpu.md``. ``ci_cpu`` stays in ``signoff/pending`` until a whole CI run on two
       cores judges the built design.
   * - A1
     - A band chosen at -40 °C need not reach its target at 105 °C. SEARCH can leave the target 12% from
       the preset and a band need reach only 15%, so little is left for drift.
     - blocks the specification
     - A band chosen at any temperature and supply must hold its frequency over the full ranges. The
       usable control range is sized for this, and the band picked at each temperature extreme is swept
       at the other.
     - Own row ``band_hold`` on the blocks bench at every corner, after the second amplifier stage
       (R16) and the preset's move to the middle of the bands; see ``doc/attempts/band_hold.md``.
   * - A2
     - A RATIO write in BIAS, or loss of lock after the reference paused, restarts at SEARCH without
       BIAS, so the ring may never start.
     - blocks the specification
     - Every restart (RATIO or BAND write, loss of lock, exit from RESET) begins with a full BIAS
       period, with the preset on and the PFD off. Conditions that hold RESET keep priority.
     - ``logic`` bench, cases ``ratio_write_in_bias`` (a RATIO write early in BIAS restarts a full
       BIAS period) and ``reference_pause`` (a reference that pauses in LOCKED leads through loss of
       lock to a full BIAS period), with ``band_override`` for a BAND write.
