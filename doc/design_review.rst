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
       calibration at every N and corner; logic bench cases "cold start, N = 8 to 16" at tt, ss
       and ff, and "search with every band too fast"
   * - R5
     - Dividers held in reset while BAND and DAC count fb give zero counts and every cold start
       fails.
     - critical
     - The dividers run from POWER, and CLOSE holds them for one reference cycle.
     - logic bench cases "cold start, N = 8 to 16" (the band and DAC searches count fb from POWER)
   * - R6
     - A lead/lag flip-flop behind unmatched kit inverters has 20 to 100 ps of offset against a
       locked error of about 5 ps, so LOCKED never rises or chatters.
     - major
     - The PFD's ``near`` output (neither UP nor DN outlasts the reset delay by 150 ps) and 64
       consecutive cycles with an exact count.
     - dividers bench ``near_threshold_ps``; logic bench cases "cold start, N = 8 to 16" (lock
       after 64 cycles of ``near``) and "CLOSE timeout"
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
     - logic bench cases "new N in standby" and "CLOSE timeout"
   * - S2
     - The dividers are held for one reference cycle, so a reference edge sets UP with no fb
       edge to clear it. At release the pump runs with UP high until the first fb edge, and the
       PFD can read an 18 ns lag in place of a 2 ns lead.
     - major
     - The PFD flip-flops are held clear while ``arm`` is low. CLOSE releases the dividers on a
       reference edge with ``arm`` low and raises ``arm`` before the first fb edge. The pump is
       enabled from POWER, because its replica buffer needs time to settle.
     - PFD part: dividers bench (``arm`` clears the PFD) and the loop bench's release sequence.
       CLOSE itself: logic bench cases "cold start, N = 8 to 16" and "wake release against the
       model, N = 10 and 16"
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
     - logic bench case "reference lost in standby, with a wake pulse"

Review of the first closed loop
-------------------------------

The first closed loop was reviewed from its netlists, benches, model, tests and documents, with
single benches run at single corners and the ring and sector benches run at crossings that CI does
not run (ss at -40 C, ff at 125 C and 1.71 V, sf, fs). A further reading of the fixes corrected
R11, R14 and R17.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The loop locks with a standing phase offset, -59 to -71 ps at tt and near -110 ps at ss,
       where about 0.2 uA flows into vctrl at 125 C. The PMOS steering switches carry 4.7 times
       the NMOS gate area and switch in phase, UP and its complement are skewed by 13 ps at ss
       and ff, and leakage on vctrl was never measured.
     - critical
     - The pump bench measures net charge per reference cycle against phase offset from -50 to
       +50 ps and the leakage on vctrl at every corner. The switches and the current mismatch
       are balanced for a static offset within 10 ps, and the measured characteristic goes into
       the model.
     - pump bench ``charge_m50ps_fc`` to ``charge_50ps_fc``, ``leakage_na`` and project row
       ``static_offset`` at every corner (met at tt, pending at ss and ff); the charge table in
       the model bench; rows ``lock`` and ``model_agreement``
   * - R11
     - The whole transistor loop took 3679 CPU-s at tt and 3111 at ss and never ran at ff, and
       CI took 270 CPU-minutes, so a 2-core machine would pass CI's 120 minutes.
     - critical
     - Two runs take the place of the whole loop at every corner: a settling run with the
       oscillator and dividers as one behavioural block fitted at that corner, and ten
       reference cycles on transistors started in lock with a reference phase step. The ripple
       is a third run from lock. The whole transistor run at tt is a make target. The dividers
       bench is cut.
     - loop bench settling run (row ``lock``), step run (rows ``model_agreement``,
       ``loop_count`` and ``loop_correction``) and ripple run (row ``deterministic_jitter``) at
       tt, ss and ff; ``make loop-whole`` for the whole transistor run at tt; dividers bench
       ``cpu_s``; CI time in the README
   * - R12
     - The regulator's output only sources current. With the ring stopped vreg idles near 1.62 V
       and falls 4 mV/ns after a start, so the ring bench fails at fs and at ff, 125 C, 1.71 V,
       where vreg also settles 64 mV above vctrl. The model took a rise time, not the loop-gain
       crossover, as the regulator's bandwidth.
     - major
     - A sinking path on vreg, and the regulator's AC loop-gain crossover in the model.
     - ring bench at every corner and at the fs and ff 125 C 1.71 V crossings
       (``follower_offset_mv``, ``follower_gain``, ``rejection_80mhz_db``); model bench
       ``regulator_crossover_mhz``. The follower at ff 125 C 1.71 V reads a gain of 1.16 and
       40.5 MHz with the regular-threshold pass device (``make crossings``, ``doc/crossings.md``)
   * - R13
     - The model's relock starts after a fixed 0.3 us with vreg at its final value, no leakage
       and 1.5 ns of assumed latency. The margin at ss is 0.34 us and the latency alone is worth
       8 degrees of phase margin.
     - major
     - A wake bench on transistors gives the start delay and vreg's trajectory at each corner,
       the latency comes from the ring and divider decks and the leakage from the pump bench.
     - model bench wake deck (``wake_start_ns``, ``latency_ns``, ``pump_leakage_na``) feeding
       rows ``relock`` and ``phase_margin``; project row ``relock_stale``
   * - R14
     - A 50 mV rail step moves the grid edge 6.0, 7.6 and 4.3 ps at tt, ss and ff, 3.4 to 3.9 ps
       of it at the pre-drivers against 1.5 ps, and the edges still drift before the step at ss
       and -40 C.
     - major
     - Fewer stages on vclk or more capacitance on ``vclkf`` with its resistor kept near
       31 Ohm, the bench settled before its step, the bypass drop on vclk as a row, then the
       ripple run on the loop.
     - sector bench rows ``sector_edge_shift``, ``sector_edge_shift_drivers``,
       ``sector_edge_drift`` and ``vclk_drop_bypass`` at every corner; model bench
       ``wake_edge_shift_ps``; row ``deterministic_jitter``. The ss -40 C crossing misses
       (``signoff/pending`` row ``sector_cold_edge_shift``)
   * - R15
     - The ring reaches 1920 MHz at ff in band 0, but the prescaler is checked only at 800 MHz
       and 1 GHz, so a miscount during the search or a wake could drive the loop the wrong way.
     - major
     - The dividers bench measures the highest input frequency counted correctly at every
       corner against the ring's fastest.
     - dividers bench project row ``divider_speed_margin`` at every corner
   * - R16
     - With the buffer stopped the coils hold the grid at the midrail, where the local buffers
       and the fb tap draw crossover current and the tap can chatter into div23.
     - major
     - The tap is gated while the buffer is stopped. The grid is held at ground only with the
       buffer stopped and the coil switches open, because the coils are a DC path from the
       midrail.
     - sector bench rows ``tap_quiet_stopped``, ``grid_held_standby`` and
       ``coil_current_open``; logic bench monitor of every mode change and standby entry
   * - R17
     - The ring's normalised gain at 800 MHz is 2.11 per volt at tt and successive bands overlap
       by 81 to 97 %, so the bank is only a trim and a planted exchange of two weights cannot
       fail the overlap row.
     - major
     - The bank is re-planned on the schematic for 10 to 50 % overlap and 1.5 per volt or less,
       before the fits, the noise estimate and the logic bench's parameters are built on it.
     - ring bench rows ``band_overlap``, ``band_overlap_max`` and ``kvco_norm`` and the range
       rows on the extracted ring at every corner and at the ss -40 C and ff 125 C 1.71 V
       crossings. The largest overlap misses (``signoff/pending`` row ``band_overlap_max``), and
       the gain misses at ss -40 C (1.57 per volt). The band-weight fault is caught by the
       ``band_order`` row of ``signoff/ring.toml``, because bands that span 2 to 1 still overlap
       by 47 % with two weights exchanged
   * - R18
     - The bandwidth rows bind the open-loop crossover (1.96 MHz at N = 16, tt), while the
       closed-loop bandwidth is 2.6 to 3.6 MHz.
     - minor
     - The datasheet gives the crossover, the closed-loop bandwidth and the peaking for every N.
     - model bench ``closed_loop_bw_nN_mhz`` and ``peaking_nN_db`` for every N, in the loop
       dynamics table of the datasheet that ``doc/results.py`` generates from the sign-off run
   * - R19
     - The filter and pump resistors are 1 um wide, outside the kit's characterised widths, the
       bias start-up PMOS sits in a bin that BSIM4 rejects, and the coils were simulated at a Q
       of 11 only.
     - minor
     - Characterised widths, a valid bin, and the sector bench at Q 10 and 12.
     - resistors at 0.35 to 5.73 um in ``lpf``, ``cp``, ``dac`` and ``reg``; bias start-up in a
       valid bin (``doc/notes/bias-startup-bin.md``); sector swing rows as the worst of Q 10,
       11 and 12
   * - R20
     - The spur runs held a capacitor in place of the idle DAC, ``ref_lost`` was judged inside
       the script, the model comparison paired edges by order, and several worst-case functions
       had no tests.
     - minor
     - The real DAC in the spur runs, ``ref_lost`` delay and levels as printed figures with rows,
       pairing by reference-edge index with an unpaired cycle failing, and the missing tests.
     - pump bench with the disabled DAC on dacout; rows ``ref_lost_delay``,
       ``ref_lost_up_level`` and ``ref_lost_dn_level``; loop bench pairing by reference-edge
       index (``indexed_errors``); tests in ``tests/test_pump.py``, ``tests/test_dividers.py``,
       ``tests/test_sector.py`` and ``tests/test_measure.py``
   * - R21
     - In bypass mode each coil stays on the grid through its 75 Ohm damping resistor, which
       dissipates several milliwatts and flatters the resonant-to-bypass ratio.
     - minor
     - The coil branches' power is printed in both modes and the damping stops the ringing
       without a standing loss in bypass.
     - sector bench ``coil_power_resonant_mw`` and ``coil_power_bypass_mw``. The loss in bypass
       is reduced, not removed (``signoff/pending`` row ``sector_bypass_coil_loss``)

Review of the logic, the corners and the drawn ring
---------------------------------------------------

The figures below are from the loop bench (``signoff sim signoff/dorac.toml loop --corner X``,
transistors with the extracted ring) at tt, ss and ff in the clean-clone run of ``.ci/run`` on
commit bdd54d5, which adds the rail filters, the ring's gate drivers and the settled start.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The step and ripple runs started from a 27 C solution with the pump's bias unsettled, so
       the pump delivered 1.5 to 1.9 times its steady charge at ss.
     - critical
     - The lock start is solved at the corner's temperature with the 27 C solution and every kit
       cell output as nodesets, and the dividers' mean current drawn from their rail; no fall-back.
       The pump's supply current and the drift of vreg and each filtered rail are printed. The
       model's pump table is taken at the chosen code and locking vctrl.
     - ``model_agreement`` 12.0, 12.2 and 11.9 % (met); printed settling figures, the pump's own
       current within 0.4 % and vreg and every filtered rail under 0.1 mV a reference period before
       the step and the ripple at every corner (loop document, "Settled start")
   * - R23
     - The ripple run counted the loop's own pull-in as deterministic jitter.
     - critical
     - A ripple-free control from the same restart over the same window, printed as
       ``ripple_free_dj_ps`` and held by the project row ``ripple_free_jitter``.
     - ``ripple_free_jitter`` 0.88 ps at tt (met), 1.69 and 2.44 ps at ss and ff (pending,
       ``doc/notes/loop-ripple-free-walk.md``)
   * - R24
     - The ripple reached the grid mainly through the pump's and the dividers' supplies.
     - critical
     - ``vcpf`` (67 Ohm, 1.5 nF) feeds the pump and its V/R reference, ``vdivf`` (120 Ohm,
       0.4 nF) the PFD, dividers and fb tap. ``make ripple-split`` splits the ripple by group.
     - ``deterministic_jitter`` 5.1, 6.2 and 6.0 ps (met); ``make ripple-split`` at ss
       (``doc/ripple_split.md``): pump 0.21 ps and PFD, dividers and tap 0.24 ps against 1 ps
   * - R25
     - The ring's NMOS band switches and enables took their gates from the logic's rail.
     - major
     - Every band and enable gate is driven from inverters on vreg, with the bank switched at its
       upper plate, in the schematic and ``layout/ring.tcl``.
     - ``signoff run signoff/ring.toml`` SIGNOFF PASS with both faults caught; 0.000 % change for
       a 50 mV rise of the band bits (``doc/oscillator.md``)
   * - R26
     - The model's tuning table was read before vreg settled, its window missed slow bands, and
       the loop latency was short by the ring-to-tap chain.
     - major
     - Each level waits until vreg moves under 0.1 mV or the run fails, the window holds two
       periods, the gain at lock comes from points 25 mV either side, the latency is taken stage
       by stage.
     - model bench at tt, ss, ff and ss_cold; ``tests/test_loop.py`` latency case
   * - R27
     - The relock model released the dividers 200 to 240 ns after a wake, while the logic's WAKE
       released them 425 to 685 ns after it, which left the 2 us relock row 1 % of margin at ss.
     - major
     - WAKE enables the blocks and sets the coils on the edge that takes the synchronised wake;
       the dividers stay held from STANDBY and are released on CLOSE entry, 280 ns (bypass) or
       300 ns (resonant) after the pin at most. ``model.wake_close_s`` takes the logic's counts,
       and each N relocks on the pump table of its own code.
     - logic case "wake release against the model, N = 10 and 16"; ``relock`` 1.28, 1.56 and
       1.16 us at tt, ss and ff on commit d813fb1, within the 1.6 us budget
       (``doc/notes/model-relock-code-tables.md``);
       ``relock_stretch`` out of reach at ss (``doc/notes/relock-stretch-ss.md``)
   * - R28
     - A wake within a cycle of the standby write was lost, requests stayed set until a later
       state took them, a standby in FAIL was never taken, and CLOSE could loop forever.
     - major
     - ``wake_held`` is cleared only when STANDBY takes the wake, requests the state cannot take
       are cleared, standby in FAIL runs the stop sequence, and the third CLOSE time-out raises
       FAIL.
     - logic cases "wake 0, 1, 2 and 3 cycles after the standby write", "wake written while
       locked", "standby in FAIL", "retry written early", "CLOSE timeout", "search with every
       band too fast" and "gain read that fails"
   * - R29
     - Reset cleared ``coil_on`` and ``en_sbuf`` together with no synchroniser, and ``near`` and
       ``ref_lost`` entered through one falling-edge flip-flop.
     - major
     - Reset asserts asynchronously and releases through a two-flop synchroniser on ``ref``;
       ``rst_n`` is for power-up and a stopped sector, and a running sector is stopped with the
       control register's disable first. ``near`` and ``ref_lost`` pass two flip-flops each. The
       flow and the timing script time reset recovery and removal.
     - logic case "reset after disable, N = 16"; project row ``logic_reset_values``; flow bench
       timing rows
   * - R30
     - At the crossings the phase margin fell to 50.7 and 51.7 deg, relock at ss and -40 C took
       3.38 us, and the static offset reached 50.7 ps.
     - major
     - The pass device and its diode are regular-threshold, so the fold and output cascode keep
       their headroom hot at 1.71 V, and the loop bench's lock start walks to the corner in 25 C
       steps. Each N relocks on the pump table of its own code. The steering switches are not
       rebalanced: eleven changes were tried and none holds both temperatures.
     - ``make crossings`` on 1221922 (``doc/crossings.md``): phase margin 57.7 deg and more and
       relock 1.69 us at most at every crossing, every bench run with no crash;
       ``crossing_static_offset`` (+51.7, -54.5 and +30.2 ps) stays in ``signoff/pending``
       (``doc/notes/crossing-static-offset.md``)
   * - R31
     - Documents, labels and small bench gaps.
     - minor
     - The deck helpers are in ``dorac/decks.py``, the loop's first run is the lead-in run, the
       settling deck's level-shifter load has junction areas, ``ring_out`` carries a 15 fF wire
       estimate, the labels of the results tables say what each deck holds, PLL power is given
       with the logic's estimate, and S1, S2, S5 and R4 to R6 name their logic cases.
     - reading of this table, the README and ``doc/logic.md``
   * - R32
     - A ring start in resonant mode drove the grid through the decoupling resonance near
       186 MHz with the strong leg on.
     - major
     - In resonant mode a ring start keeps ``strong`` low and starts ``en_sbuf`` 11 reference
       cycles (220 ns) after ``en_ring``, above the wake deck's start delay at every corner and
       at ss and -40 C (205.6 ns).
     - wake grid deck at ss: 14.3 mA peak a coil and a midrail of 0.70 to 0.93 V, against
       55.2 mA and 0.00 to 1.20 V with the buffer and strong leg at once; logic case "ring start
       order, N = 10 and 16"

Review of the settled loop, the flow and the operating range
------------------------------------------------------------

This review ran the benches away from the signed-off corners (the crossings and the skewed
processes sf and fs), the whole transistor loop from its presets, and the ripple-free control
run extended to 1 us. Its first three findings concern where the transistor loop locks and how
fast it gets there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The ripple-free control run at ss, extended to 1 us, settled near -25 ps where the pump
       bench put the zero-charge offset at -11.9 ps, and the step, ripple and control runs
       restarted at zero phase error, so the judged window was taken while the loop walked
       0.23 ps a cycle. The pump bench drove fb from a kit inverter on an ideal rail.
     - critical
     - The pump bench builds fb as divm does (a ``dfrtp_2`` and a ``clkbuf_4`` on the PFD's
       filtered rail, 20 fF of wire), draws the dividers' and fb tap's current from that rail,
       takes the core's wire loads and reads the offset at the PFD's inputs. The fb edge
       (110 ps) is slower than the reference's (31 ps), which explains the shift (-36.0 ps at
       ss, code 8). The step, ripple and control runs restart at the zero-charge offset of the
       bench's own charge table, the loop bench prints the judged window's mean period against
       N times the reference, and the settling deck has the filtered rails and the core's fb
       stage.
     - ``make loop-long`` (``doc/loop_long.md``): within 5 ps at tt and ff, 6.4 ps at ss (row
       ``long_restart_at_lock``); rows ``static_offset`` and ``ripple_free_jitter``
       (``signoff/pending``); notes "Pump bench drives the PFD as the core does" and "Restart
       at the charge table's zero-charge offset"
   * - R34
     - At fs, 1.71 V and 125 C the pump put +8.04 fC into vctrl at zero offset, a static
       offset of -301.5 ps with the charge nearly flat against offset.
     - critical
     - The disabled current units leaked 0.27 uA each into ``nup`` through their cascodes at
       fs and 125 C, which made UP 10 % stronger than DN and lifted the replica 16 mV above
       vctrl. Turning a disabled unit's cascode off took fs_hot from -217.2 to -142.7 ps with
       both sides conducting, but stopped the whole deck's lead-in run at ss and ff, so it is not
       in the pump yet. A longer reset overlap and pfet-only switches did not balance the pump.
       The rest follows the process skew through the transmission gates' injected charge and
       the core's slower fb edge.
     - ``make crossings`` (``doc/crossings.md``): the pump bench's lock runs at the four
       crossings and the four skewed corners, with the charge at -10 and +10 ps, no crash (note
       "Pump balance at the skewed corners"); rows ``static_offset`` and
       ``crossing_static_offset`` (``signoff/pending``), unmet
   * - R35
     - From its presets at N = 16 the whole transistor loop stayed within 100 ps from cycle 50
       at tt and 82 at ss, where the model fed the same start said 34 and 57.
     - major
     - Two causes were found and put into the model with figures measured at each corner. The
       dac's switch-off lifts ``dacout`` above the rail and the low-threshold preset switches
       leak it into C1 for microseconds (259 fC in 3 us at tt), and pulses of 1 to 2 ns
       deliver 0.79 to 0.87 of the pump's static current. The PFD's reset and the latency do
       not change at large errors. The dac itself is not changed yet.
     - ``make loop-whole`` (``doc/loop_whole.md``): the model within 20 % of the transistors on
       the cycle from which the error stays within 100 ps at tt, ss and ff (7.0, 5.9 and 0.0 %
       on 082e3f2); rows
       ``relock_budget_ss`` and ``dac_bleed`` (``signoff/pending``)
   * - R36
     - Benches sized in nanoseconds crashed away from tt, ss and ff: the model bench's settle
       check on fixed waits at six of eight crossings and skewed corners, the pump bench's 7 ns
       band survey window at ss and -40 C (one period of band 7), the ring bench's regulator
       step at fs and 125 C with vreg still settling, and the loop's 3 ns restart probe in
       ``make modes-loop`` at ss at N = 8, 11 and 12.
     - major
     - A frequency read needs two whole periods of what it reads and is repeated with its window
       doubled, then quadrupled, while it holds fewer. A wait is repeated longer while vreg
       still moves across the read, with a bounded count and a failure that names the count
       that ran out. The loop decks' restart lead, rail and frequency probes, settled window and
       fit read are counted in grid periods, and their lead-in and release waits in reference
       periods. ``make crossings`` runs the ring, sector, dividers, pump and model benches at
       the four crossings and the four skewed corners, and the loop bench at ss_cold and fs_hot.
     - the ring, sector, dividers and model benches at sf_hot, fs_hot, sf_cold and fs_cold and
       the loop bench at fs_hot on 0d6f843 ran to their end; the block benches by count at
       ss_cold and fs_hot (note "Block benches: read windows and waits by count"); ``make crossings`` on one
       commit not yet run (``crossings`` in ``signoff/pending``)
   * - R37
     - At ss and -40 C the ring started 205.6 ns after its enable, after the 10 reference cycles
       at which the logic started the sector buffer; at 11 cycles the margin was 1.5 ns.
     - major
     - vreg's dead start came from the bias cell's start-up kick letting go early, 1.2 pF of
       mirror gates on the regulator's bias node charged by 13 uA, and a slow ``vpb``. The
       kick is stronger, the mirrors are shorter and fed 40 uA, every current ratio kept. The
       slowest start is 157.6 ns at ss_cold, 28.4 % inside the 11 cycles. The start did not
       slow the relock at ss, the dac's bleed into C1 and the pump's standing charge did, so a
       fast lock (control bit 6, set by reset) triples the pump current and puts R/sqrt(3) in
       the filter for 100 reference cycles from each release, holding the zero and pole at the
       same ratio to the crossover.
     - the wake deck's start delay at tt, ss, ff and every crossing and skewed corner
       (``doc/logic.md``), row ``ring_start_margin``, logic cases ``ring_start_count`` and
       ``fast_lock_after_each_release``; model bench ``relock`` within 1.6 us at tt, ss, ff,
       ss_cold and ff_hot_low (note "Fast lock for the relock"); rows
       ``dorac:spec:relock_stale`` and ``crossing_relock_stale`` (``signoff/pending``)
   * - R38
     - ``coil_on`` came straight from a flip-flop timed for 20 fF and carried both 5000 um
       switches and the damping gates, about 15 pF, with the grid coupling into it: 2.33 V
       behind a buf_2 and -0.4 to +0.6 V in bypass mode behind a buf_8 of the benches' own.
     - major
     - The sector holds a gate driver (``coildrv``) on ``vdd_coilsw``. Its final stage is sized
       for the 4.3 pC that the grid couples into each switch gate in a half cycle, its edge is
       slowed to about 10 ns so that the switches' channel charge does not kick the coils, and
       the damping gates have their own inverter. ``coil_on`` sees 6.3 fF, the flow's load on
       the pin. The gates now stay within 0.07 V of the rails in both modes. The bypass swing
       came from the switches' own gate-drain capacitance, and with the gate held the coil
       end's dips below ground still turn the open switch on.
     - sector bench gate levels at tt, ss and ff; flow bench timing rows; rows
       ``sector_bypass_coil_on_swing`` and ``sector_bypass_coil_loss`` (``signoff/pending``)
   * - R39
     - A wake on the pin while the PLL was locked stayed held, because only STANDBY cleared it,
       and turned the next standby into STANDBY, WAKE, CLOSE.
     - major
     - Every state but STANDBY clears a held wake once it has passed the synchroniser. LOCKED
       and FAIL take a standby request a cycle after its write, before a wake that rises with the
       write is synchronised, so a wake from the standby write on is still kept.
     - logic bench cases "wake pin pulsed while locked" (fails on the former logic) and "wake 0,
       1, 2 and 3 cycles after the standby write"
   * - R40
     - ``doc/modes_loop.md`` came from a design before the rail filters, missed ``dj_pp_ps`` at
       every N, mode and corner unlisted, and ``make modes-loop`` no longer ran at ss.
     - major
     - The restart probe and the loop decks' windows are counted in grid periods (R36). The
       datasheet and the README say that the table predates the rail filters and the coil
       driver.
     - ``make modes-loop`` on the present design, not yet run (``modes_loop`` in
       ``signoff/pending``)
   * - R41
     - At sf, 1.89 V and -40 C ``kvco_norm`` read 1.609 per volt and the pre-drivers' edge
       shift 1.75 ps, and at fs, 1.89 V and -40 C the dividers had no speed margin over the
       ring's fastest frequency.
     - minor
     - The dividers keep 272.6 to 425.2 MHz over the ring's fastest frequency at the four
       skewed corners, with the rail filters in place. The gain and edge-shift misses at sf_cold
       are listed with their figures. 800 MHz falls in band 1 at 1.06 V there, where the tuning
       curve is steepest.
     - dividers bench at the skewed corners on 0d6f843; rows ``crossing_kvco_norm``,
       ``crossing_sector_edge_shift_drivers`` and ``crossing_band_overlap_max``
       (``signoff/pending``)
   * - R42
     - The fast-lock switch's opening put its channel charge on vctrl, a 105 to 145 ps step
       (relock 2.38 us at ss).
     - major
     - Switch moved to C1's node, with trims. The model carries its charge on both nodes.
     - ``fast_switch_kick``, ``make relock-whole``
