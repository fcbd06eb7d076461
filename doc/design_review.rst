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
       band_reach). The search itself waits for the control logic (pending ``control_logic``).
   * - R2
     - Binary search ends on band 4 at 536 MHz for a 600 MHz target and sets cal_fail on a good part.
     - blocks the specification
     - Fourth trial on the neighbouring band, keep the smaller abs(count - 32), cal_fail beyond 4 counts.
     - Pending ``control_logic``.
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
     - Pending ``lock_sampler`` and ``control_logic``.
   * - R6
     - Bypass and power-down were not fenced off from the sequencer.
     - blocks the specification
     - pd or bypass holds the sequencer in RESET, clearing both re-enters at BIAS.
     - Pending ``control_logic``.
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
     - Pending ``phase_model``.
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
     - ``loop`` bench prints loop_cpu_min (71.8 min at tt, in the README). The step and the model
       comparison are pending ``phase_model``.
   * - R12
     - BIAS lasted 0.64 us against a 1 us start-up allowance.
     - costs margin
     - The bias starts within 0.5 us.
     - Own row ``bias_start``: from all nodes at zero to vbn within 1% (62 ns at tt).
   * - A1
     - A band chosen at -40 °C need not reach its target at 105 °C. SEARCH can leave the target 12% from
       the preset and a band need reach only 15%, so little is left for drift.
     - blocks the specification
     - A band chosen at any temperature and supply must hold its frequency over the full ranges. The
       usable control range is sized for this, and the band picked at each temperature extreme is swept
       at the other.
     - Own row ``band_hold`` on the blocks bench at every corner. It misses at tt (the band picked at
       -40 °C spans 697 to 1131 MHz at 105 °C) and stands in ``signoff/pending``; see
       ``doc/attempts/band_hold.md``.
   * - A2
     - A RATIO write in BIAS, or loss of lock after the reference paused, restarts at SEARCH without
       BIAS, so the ring may never start.
     - blocks the specification
     - Every restart (RATIO or BAND write, loss of lock, exit from RESET) begins with a full BIAS
       period, with the preset on and the PFD off. Conditions that hold RESET keep priority.
     - Pending ``control_logic`` (rule ``restart_bias``).
