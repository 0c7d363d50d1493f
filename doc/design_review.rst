Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it. Each finding
below is a case that was worked through by hand, the fix taken into the design, and the run that
covers it. A finding whose part is not built yet is covered by a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 50 mV rail step at ss moves every inverter delay on the rail by 2.4 to 5.5 %, so the
       level shifter and three pre-drivers (320 to 420 ps) shift the grid edge by 10 to 23 ps
       before the ring adds anything. The coils do not filter this at 800 MHz.
     - critical
     - ``vclkf`` filters the rail for the level shifter and the pre-drivers (corner near 5 MHz).
       Only the final stage sits on the raw rail, and a kit resistor sets part of its output
       resistance. The crossing threshold is half the instantaneous rail.
     - sector bench ``edge_shift_pp_ps``; row ``deterministic_jitter`` (pending)
   * - R2
     - With the ring as load and a gate-dominant pole, a 30 MHz follower allows only about 11 pF
       on vreg, so rejection at 80 MHz is -13 to -25 dB and the ring adds 13 to 44 ps of
       deterministic jitter.
     - critical
     - About 300 pF on vreg as the dominant pole, a moderate-gain folded-cascode amplifier, the
       pass gate driven from a low-impedance node referred to the rail. The follower gain is
       measured at each corner and the range is measured through the regulator.
     - ring bench ``follower_gain`` and ``rejection_80mhz_db``; rows ``range_low`` and
       ``range_high``
   * - R3
     - With the zero at a fifth and the pole at six times the crossover, the margin is 49 to 54°
       at 2.6 to 3 MHz, and a coarse 3-bit pump cannot meet both the bandwidth and margin rows.
     - major
     - Zero at a sixth and pole at ten times the crossover (C1 near 115 pF, C2 near 2 pF), a
       4-bit pump code, the gain read over 16 codes, and a calibrated crossover of 1.8 to 2.4 MHz.
     - model bench rows ``bandwidth_low``, ``bandwidth_high`` and ``phase_margin`` at every N
   * - R4
     - At ss and N = 16 the search at DAC mid-code ends above band 7, and at ff and N = 8 below
       band 0, so FAIL is raised although the range rows pass.
     - critical
     - The search clamps to the end bands and FAIL is raised only when the DAC search saturates
       in an end band. The DAC spans 0.42 to 0.76 of the rail.
     - model ``calibrate`` with clamp tests (``tests/test_model.py``) and the model bench's
       calibration at every N and corner; logic bench cold starts (pending)
   * - R5
     - Dividers held in reset while BAND and DAC count fb give zero counts and every cold start
       fails.
     - critical
     - The dividers run from POWER, and CLOSE holds them for one reference cycle.
     - logic bench (pending)
   * - R6
     - A lead/lag flip-flop behind unmatched kit inverters has 20 to 100 ps of offset against a
       locked error of about 5 ps, so LOCKED never rises or chatters.
     - major
     - The PFD's ``near`` output (neither UP nor DN outlasts the reset delay by 150 ps) and 64
       consecutive cycles with an exact count.
     - dividers bench ``near_threshold_ps``; logic bench (pending)
   * - R7
     - A plain divide-by-2 prescaler gives only even N, so 450, 550, 650 and 750 MHz are refused.
     - major
     - The TSPC prescaler divides by 3 once per output cycle on a swallow request, N = 2M + s.
     - project row ``divider_count`` (dividers bench, N = 8, 9, 12, 15 and 16 at every corner)
   * - R8
     - With the reference lost in lock, DN stays high and a watchdog of 4N fb cycles drains
       56 pC, so vctrl falls about 0.75 V and the clock is lost.
     - major
     - A ``ref_lost`` flip-flop in the PFD, set by a second fb edge with no reference edge
       between, turns the pump off at once.
     - project row ``ref_lost_stops_pump`` (dividers bench); pump bench ``droop_mv``
   * - R9
     - Counting the sector buffer (11 to 12.5 mW in resonant mode at 800 MHz) puts PLL power near
       17 to 18 mW.
     - major
     - The sector buffer belongs to the clock sector (Uniform-phase uniform-amplitude
       resonant-load global clock distributions, Section II). Every cell has its own supply pin,
       and PLL power is every cell but the sector buffer, including the regulator's drop.
     - loop bench ``power_mw`` and ``power_with_sector_buffer_mw``: 2.42 mW and 21.96 mW at tt in
       the sign-off run (schematic)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - N = 16 written in standby after a lock at N = 8 wakes with the 400 MHz band and codes and
       goes straight to CLOSE. The ring tops out near 550 MHz, ``near`` never holds and CLOSE has
       no exit, so the PLL hangs.
     - critical
     - Any write of N clears the stored codes, so the next wake runs the full search. CLOSE has
       a timeout that returns to BAND.
     - not yet covered (logic not built; ``signoff/pending`` row ``review_new_n_in_standby``)
   * - S2
     - The dividers are held for one reference cycle, so a reference edge sets UP with no fb
       edge to clear it. At release the pump runs with UP high until the first fb edge, and the
       PFD can read an 18 ns lag in place of a 2 ns lead.
     - major
     - The PFD flip-flops are held clear while ``arm`` is low. CLOSE releases the dividers on a
       reference edge with ``arm`` low and raises ``arm`` before the first fb edge. The pump is
       enabled from POWER, because its replica buffer needs time to settle.
     - PFD part: dividers bench (``arm`` clears the PFD) and the loop bench's release sequence.
       CLOSE itself: not yet covered (``signoff/pending`` row ``review_pfd_release``)
   * - S3
     - Calibrated at 1.71 V, then the rail rises to 1.89 V while locked. After standby the stored
       DAC code presets 1.33 V, about 19 % fast, and relock takes about 2.3 us.
     - major
     - Before standby the logic compares vctrl with the DAC output and refreshes the stored
       code. Relock is also measured after the supply and temperature have moved.
     - not yet covered (``signoff/pending`` row ``review_stale_dac_code``)
   * - S4
     - A small stage sized for 90 % swing at 700 MHz gives only about 70 % at 800 MHz, where the
       uncancelled susceptance of the grid is about 23 mS.
     - major
     - The small stage is sized for 90 % swing from 600 to 800 MHz, and the sector bench checks
       600 and 800 MHz at every corner.
     - sector bench rows ``swing_resonant_600`` and ``swing_resonant_800``
   * - S5
     - A wake pulse that ends while the reference is stopped never reaches the reference-clocked
       synchroniser, so the PLL stays in standby when the reference returns.
     - major
     - The wake request sets an asynchronous flip-flop that is cleared once WAKE starts.
     - not yet covered (``signoff/pending`` row ``review_wake_pulse``)
