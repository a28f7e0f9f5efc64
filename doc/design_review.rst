Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the specification and the plan and worked concrete cases by hand. A second
set of cases came from a later reading of the plan. This table keeps each
finding with the failing case, its severity, what the design does about it
and the run that shows it. "Open" means the run does not exist yet or shows
the case still failing; every open item is also a row of ``signoff/pending``.

Runs named ``rectifier``, ``bias``, ``comparator``, ``driver``,
``turn_on`` and ``rtl`` are benches of ``signoff/iroboost.toml`` and run in
CI at every corner that their rows name. Runs of the core "by hand" were
made with ``signoff sim`` on decks derived from ``benches/fixed_code.sp``
and are not in CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Gate charge missing from the VDDA budget
     - tt, 1.0 V, 3 kOhm: the charge switches need 1 to 2 pF of gate at
       30 Ohm, so C V f alone breaks the 60 uA limit
     - serious
     - Gate drive has its own budget line. The charge pair is sized for
       100 Ohm, which keeps each gate net near 0.6 pF.
     - ``rectifier`` prints ``iq_ua`` at tt (row iq_max). ``driver`` prints
       the VDDA current of one comparator driving its real gate load at
       13.56 MHz: 13.7 uA at tt (1.2 V), 22.1 uA at 1.56 V, 9.9 uA at
       slow_cold and 42.1 uA at fast_hot (1.8 V). Two comparators at tt's
       1.56 V draw about 44 uA, over the plan's 29 uA line, though iq_max
       is met. Open (gate_drive_budget).
   * - Passive start-up too weak for the bias
     - slow_cold, 0.9 V: with the gates at VDDA only body diodes conduct and
       VRECT stops at 0.4 to 0.7 V
     - serious
     - Start-up gate mode: while RSTN is low, transmission gates tie G1 to
       RFN and G2 to RFP. The bias, POR and latches use lvt devices.
     - ``rectifier`` prints ``vrect_release`` at every corner; ``bias``
       prints ``start_low_us`` from a 0.8 V ramp.
   * - Comparator chatter at early codes
     - tt, code 0: the turn-off level lies above the conduction drop, so the
       switch reopens and closes again
     - serious
     - The comparator holds a set-reset state. The trimmed level acts only
       after a blanking time that starts when X rises above VRECT, and the
       state is re-armed only by the other pump switch conducting.
     - ``comparator`` at every corner ramps X at codes 0, 8 and 15 and
       counts the gate edges of a half-cycle: one fall and one rise at
       every corner. X is an ideal source there, so the jump of X after
       the switch opens is seen only in ``rectifier``.
   * - VRECT above 1.8 V at fast_hot
     - fast_hot, 1.1 V, 6 kOhm: the lossless bound reaches 2.2 V
     - serious
     - Shunt limiter on VDDA.
     - ``rectifier`` at fast_hot, 1.1 V, 6 kOhm (row vrect_max), with
       ``vrect_peak`` printed for the start-up overshoot.
   * - Idle charge switch opens at pump turn-on
     - tt: X overshoots VRECT during the turn-on delay and an lvt charge
       switch conducts back to the coil
     - serious
     - The set level lies below VRECT and the charge pair is regular
       threshold.
     - ``rectifier`` prints ``x_overshoot_v``, the peak of X above VRECT.
   * - Delay budgeted for a step
     - fast_hot, +3 sigma: the turn-off ramp makes the delay twice the step
       figure
     - moderate
     - The trim is sized in volts (5 mV a step, 75 mV in all).
     - ``comparator`` at every corner. Open: on a 10 mV/ns ramp code 0
       opens the switch 1.9 ns after X crosses VRECT at tt, 4.4 ns at
       slow_cold and 5.8 ns at fast_hot, so the trim cannot reach the zero.
       The turn-off branch's offset sigma is 7.2 mV for its input pair and
       11.9 mV with its sinks (200 fixed-seed mismatch samples of the
       branch), not 2 mV (turn_off_timing, offset_budget).
   * - Sense latch settles before the current zero
     - any corner: X integrates the current over the strobe delay
     - moderate
     - The strobe follows the gate by about 1 ns and the latch reads the
       zero-offset sense branch.
     - ``make sweep`` runs the core at each code at tt; its plot is
       ``doc/fixed_code_sweep.png``. Open: every code opens the switch late
       (2.8 ns at codes 0 to 7, up to 5.8 ns at code 15), and LATE stays 0
       up to code 9, 4.4 ns after the zero (turn_off_timing).
   * - Logic current not simulated
     - tt: d_cosim draws nothing
     - moderate
     - ``iq_ua`` counts every transistor block. The flow reports the
       logic's own power beside it, and the logic is clock-gated after DONE.
     - ``flow`` prints ``logic_power_uw``.
   * - Clamp short of drive injects into the deep n-well
     - slow_cold, 1.0 V: the coil terminal falls below VSS before the clamp
       conducts
     - moderate
     - The bench prints the lowest coil terminal, which must stay above
       -0.25 V.
     - ``rectifier`` prints ``vrf_min`` at every corner.
   * - VRECT and PCE budgets disagree
     - tt: the listed losses and the coil current give different answers
     - moderate
     - VRECT and PCE are to come from one time-domain model.
     - Open: the model and the agreement bench are not built.
   * - Search before the comparators switch
     - tt, slow bias start: no strobes, so the latch's power-up state steers
       the search to code 15
     - serious
     - Each latch toggles a line on every strobe. A trial waits up to 27
       cycles for four strobes, and one that gets fewer, or an unknown LATE,
       clears its bit.
     - ``rtl`` (LATE stuck at 0, 1 and X, toggles frozen, no strobes for
       the first 30 cycles, row rtl_bench).
   * - Body diodes are substrate bipolars
     - start-up and code 0: PMOS body current goes to the substrate and the
       clamp drains act as NPN emitters
     - serious
     - Power devices are to get guard rings in layout.
     - Fixed-code core with pnp_05v5 at the pump and charge-switch
       diffusions and npn_05v5 at the clamp drains, start-up and code 0, at
       tt and 1.0 V and at slow_cold and 0.9 V: at most 0.36 uA through any
       bipolar (slow_cold, start-up), and VRECT within 22 mV of the same
       runs without them (``signoff sim`` of the core by hand).
   * - Discontinuous conduction makes the zero crossing steep
     - tt, 1.0 V, 3 kOhm: X falls at 9 to 13 mV/ns, not 1.3 to 2.7
     - serious
     - The trim is sized in volts from the simulated slope.
     - Fixed-code core at slow_cold and 1.0 V: 12.0% of reverse charge at
       code 0 (1.18 V, erratic pulses) and 22.6% at code 15 (1.20 V). At
       0.9 V both slide to 0.51 V after the handover (``signoff sim`` of the
       core by hand). Open with qrev_max.
   * - One whole-circuit run too slow
     - 200 cycles at 0.1 ns steps
     - moderate
     - The run is shortened to the cycles that the figures need, with a
       0.5 ns step limit.
     - The README records the CPU time of each whole-circuit run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Logic at 0.85 V is never checked
     - slow_cold, 0.9 V: the search may run near the POR's falling
       threshold, where sky130hd cells are near threshold
     - serious
     - None yet. The flow times the logic at 1.28 V only.
     - Open: a transistor-level run of the longest path and a flip-flop at
       slow_cold and 0.85 V.
   * - Code 0 cannot both cover the offset and keep the switch on
     - slow_cold with an early offset: reset follows blanking at once and
       VRECT decays below the POR's falling threshold
     - serious
     - Code 0 sits 75 mV above VRECT. The blanking starts when X first
       rises near VRECT, and a zero-level path ends any pulse whose current
       has reversed. The blanking lasts 26 ns at VDDA 1.2 V and 36 ns at
       1.56 V (``comparator``), longer than the 32 to 36 ns pulse at tt.
     - Fixed-code core at slow_cold, code 0, with 35.2 mV of early offset
       on each turn-off branch (3 sigma from 200 fixed-seed mismatch
       samples): 1.06 V, 54.4% and 7.9% of reverse charge at 1.0 V, many
       pulses only 5 ns long; at 0.9 V it slides to 0.51 V as it does
       without the offset (``signoff sim`` of the core by hand).
   * - Codes frozen at the POR threshold
     - EMF rising over 1 ms: the codes are set at 0.85 V and held at 1.8 V
     - moderate
     - None yet. A periodic re-trim after DONE would follow drift.
     - ``rectifier`` with the EMF held at 0.9 V for 8 us, past DONE, and
       then raised to 1.1 V (row qrev_after_rise): 12.2% of reverse charge
       at tt, 22.6% at slow_cold, 7.9% at fast_hot. Lowered from 1.1 to
       0.9 V (rows qrev_after_fall and vrect_after_fall): 5.8% at fast_hot,
       and VRECT collapses to 0.66 V at tt (``signoff run``). Open.
   * - Shunt limiter costs PCE at 1.1 V and 6 kOhm
     - fast_hot: the limiter burns about 0.3 mA, a PCE near 40%
     - serious
     - None yet. Pulse skipping above about 1.7 V would hold VRECT without
       the shunt.
     - Open: the model with the limiter, compared with the transistors at
       1.1 V and 6 kOhm.
   * - The extracted core is not in the rows that need it
     - a drawn core with 20 Ohm of wiring passes DRC and LVS while the rows
       stay green on the schematic
     - serious
     - vrect_min, pce_min and model_agreement stay pending until the
       rectifier bench runs the extracted core.
     - Open: the core is not drawn yet.

Review of the first build
-------------------------

The first build was read at typical from its netlists and waveforms, and
against two reference runs: the bench coil on ideal diodes, and the power
stage driven by ideal comparators. The later cases came from a reading of
the revised plan for failures at limits and mode changes. ``stage`` is the
power stage under ideal gate timing (``benches/stage.sp``), and
``fixed_code`` is the core at a held trim code (``benches/fixed_code.sp``,
run by hand).

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - The switch control did not realise the doubler
     - tt, 1.0 V, 3 kOhm: VRECT 1.03 V and PCE 49.8% against 1.30 V and
       71.6% for the same stage on ideal comparators
     - serious
     - The stage bench gives the reference. The stage was resized on it
       (clamps 560 um, charge pair 480 um, pumps 80 um), which lifts the
       reference from 60.5% to 74.5% at slow_cold, 1.0 V.
     - ``stage`` at every corner (rows stage_pce and stage_ref);
       ``rectifier`` beside it.
   * - A comparator set cannot follow the turn-on edge
     - tt: X rises through VRECT at up to 0.8 V/ns in the dead interval
       and the set comes about 3 ns late, so X overshoots by 0.6 V
     - serious
     - Open. An armed set with a fresh-crossing arm was built and dropped
       (see the design notes). The ideal set of 0.5 ns in ``stage``
       leaves 0.26 to 0.29 V on the resized stage.
     - ``rectifier`` at every corner (row x_overshoot); ``stage`` prints
       the same figure.
   * - The calibration aimed at a reverse current
     - tt: the sense branch tripped 50 mV below VRECT, so LATE read 1 only
       above about 1.5 mA of reverse current
     - serious
     - The sense branch now trips at VRECT, so the latch judges against the
       current zero.
     - ``rectifier`` at every corner (rows qrev_max, qrev_mismatch).
   * - A lossy asymmetric mode
     - tt: RFP fell to -0.48 V and the two half-cycles differed
     - serious
     - Follows from the fixes above; the larger clamps hold the coil
       terminals.
     - ``rectifier`` at every corner (row vrf_low); qrev_mismatch.
   * - slow_cold never started
     - slow_cold, 1.0 V: the start-up mode stopped short of the POR release
     - serious
     - The larger stage lifts the start-up level, and the POR releases at
       0.80 V there, so at 1.0 V it releases during the EMF ramp and the IP
       reaches 1.33 V and 65.5%. At 0.9 V the comparators take over near
       0.93 V, lose to the start-up mode and the IP cycles through reset;
       that case is open.
     - ``rectifier`` at slow_cold (rows vrect_min, pce_min, cal_cycles,
       settle_cycles).
   * - A working stage exceeds 1.8 V at fast_hot, 1.1 V and 6 kOhm
     - ideal diodes give 1.83 V there
     - serious
     - Pulse skipping. The limiter block holds one reference, a skip
       comparator near 1.67 V and the shunt about 100 mV above it. SKIP
       withholds the next set of both comparators and never cuts a pulse.
     - ``limiter`` at every corner (rows skip_level, shunt_gap,
       limiter_iq); ``rectifier`` at fast_hot (row vrect_max, with
       pce_skipping printed beside it).
   * - ``make typ`` was slow, failed and printed nothing
     - a fresh clone: 5.6 minutes and a failing exit before any figure
     - moderate
     - One run at tt, 1.0 V and 3 kOhm straight through ngspice, which
       prints VRECT, PCE and VCR and fails only when the run fails.
     - ``make typ``.
   * - The bias bench could not see a slow start
     - bias: VDDA ramped over 10 us and timed from 90%, so it read 0
     - moderate
     - VDDA ramps in 1 us and the start is timed from VDDA crossing 0.8 V.
     - ``bias`` at every corner (row bias_start).
   * - Patches on patches in the comparator
     - arm latch, 30 ns blanking, second reset path and enable delay, each
       against one symptom
     - moderate
     - Open. Each path is still in the comparator; the rework that
       removed them lost the pulse at early codes (design notes).
     - A comparator bench is not built.
   * - Nothing turns a pump back on after both are held off
     - slow_cold, 0.9 V: the opposite terminal swings only about 0.43 V
     - serious
     - The set still comes from X crossing its own level, armed by the
       other switch; the arm on both gates high is not built. The ideal
       control of the stage bench, which arms on both gates high, restarts
       at once after a 10-cycle hold at fast_hot.
     - ``turn_on`` at every corner, and at slow_cold with VDDA 0.85 V
       (``--at vrect=0.85``): there the set fires, but the gate falls 38 ns
       after X crosses VRECT, longer than a half-period, because the
       regular-threshold driver stage is slow at that supply. With both
       gates held high for a cycle the set never fires at any corner. Open
       (armed_set, driver_low_supply). ``make hold`` runs the stage bench
       held and released.
   * - 50 mV of POR hysteresis is less than ripple and a missed half-cycle
     - slow_cold, 0.9 V: VRECT creeps through the release
     - serious
     - The POR releases at 0.80 to 0.83 V and falls at 0.59 to 0.67 V, at
       least 150 mV lower at every corner. RSTN low takes the gates back to
       the start-up mode at once, whatever the enable delay holds.
     - ``por`` at every corner (rows por_release, por_hysteresis, and
       por_ripple with 24 mV of ripple and one 50 mV, 37 ns dip).
   * - The idle charge switch sees more than 1.8 V
     - fast_hot, 1.1 V, 6 kOhm: X reaches the EMF peak plus VRECT/2
     - serious
     - The skip level sits near 1.67 V, and skipping only withholds a set.
       At fast_hot, 1.1 V and 3 kOhm the peak is still 2.11 V, because X
       overshoots VRECT at turn-on; open with the turn-on.
     - ``rectifier`` at every corner (row device_voltage). Open: ``make
       hold`` shows 2.21 to 2.31 V with both gates held high and 2.34 V
       after the release, but the stage bench has no limiter and sits at
       1.87 V.
   * - Skipping during the search clears trim bits
     - fast_hot, 1.1 V, 6 kOhm: 40% of pulses skipped during the low bits
     - moderate
     - Only comparator turn-offs toggle the latch, and a trial waits for
       four of them, up to 27 cycles, so DONE comes at most 140 cycles
       after reset release.
     - ``rtl`` (40% of pulses skipped from cycle 22, codes compared with
       the same cases without skipping, row rtl_bench).
   * - Skip and shunt levels 30 mV apart
     - fast_hot: the shunt becomes the regulator
     - moderate
     - Both levels come from one reference and one divider, about 100 mV
       apart.
     - ``limiter`` at every corner sweeps VRECT from 1.40 to 1.90 V and
       back (rows skip_level and shunt_gap). Skip trip and 10 uA shunt
       level: 1.669 and 1.761 V at fast_hot, 1.674 and 1.771 V at tt,
       1.678 and 1.777 V at slow_cold (``signoff sim`` limiter on 41c49e5).

Review of the control build
---------------------------

The control build was read from its comparator and sense latch netlists,
its notes and pending list, its sign-off figures and the stage under ideal
timing. The later cases (37 to 41) came from a reading of the revised
comparator plan. "pump_comparator" is the comparator of the next build
(``cells/pump_comparator.sp``), which has its block benches but is not
yet the IP's comparator (design notes, the next comparator in the whole
IP).

.. list-table::
   :header-rows: 1
   :widths: 18 30 8 26 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29. LATE is read from a slow continuous branch
     - tt: LATE reads 0 at code 9 with the switch opening 4.4 ns late; the
       calibrated codes move by up to eight steps with the run
     - serious
     - ``late_latch``: a StrongARM comparator of X against VRECT, strobed
       through an RC about 1 ns after G rises, no static current.
     - ``late_latch`` rows at every corner. Open: offset -35 to 41 mV at
       3 sigma (5 samples), strobe 1.80 ns at slow_cold. ``make sweep``
       at three corners, run with the present sense latch because the late
       latch is not in the IP yet: LATE flips at code 10 against the least
       reverse charge at 7 at tt, and at 0 against 2 at slow_cold (open,
       design notes, the held-code sweep at three corners).
   * - 30. The trimmed branch is degenerated by its own trim
     - code 0 opens 1.9, 4.4 and 5.8 ns late at tt, slow_cold and
       fast_hot on a 10 mV/ns ramp
     - serious
     - ``turn_off``: no source resistor, trim by reference width and an
       offset current, 20 uA after the blanking.
     - ``turn_off`` rows turn_off_lag, turn_off_step, turn_off_early and
       turn_off_late, met at every corner; ``comparator`` (on
       pump_comparator) rows off_lag, off_span_early and off_span_late.
   * - 31. The blanking outlasts the pulse
     - 26, 36 and 51 ns at VDDA 1.2, 1.56 and 1.8 V
     - serious
     - A 1 uA ramp read against a PMOS threshold below VDDA.
     - ``turn_off`` row turn_off_blanking at VDDA 0.85, 1.2 and 1.8 V.
       In the whole IP this blanking ends in the current's valley after
       the ring at fast_hot, where the current falls to about zero and a
       second set would be needed (open, design notes, what the current
       does in the fast_hot valley).
   * - 32. A late turn-off holds off the other pump's set
     - mismatch sample 4 at tt settles at 0.88 V with 26% PCE
     - serious
     - The set is armed at the other gate's rise, and the prime follows X
       below VRECT at any time.
     - Row samples_settle (all five samples above 1.2 V) on the present
       comparator; the next comparator's whole-IP runs are in the design
       notes.
   * - 33. Turn-on 1.8 ns after the crossing
     - tt: 85% of the reverse charge flows just after turn-on; 0.64 V of
       overshoot at fast_hot
     - serious
     - ``gate_driver``: set branch biased up while armed, straight into NA
       and NG.
     - ``turn_on`` rows set_delay, set_delay_slow_cold and
       set_delay_fast_slope. With the trip moved to VRECT the delay is
       0.58 ns at tt (open). In the whole IP the overshoot at turn-on fell
       to 0.11 V at tt (design notes).
   * - 34. The drivers use the current that fast branches need
     - 22.1 uA a driver at 1.56 V
     - serious
     - Enable-delay mirror cut once ENI is high, a direct OFF path.
     - ``driver`` rows driver_ua (16.4 uA at tt and 1.5 V, open) and
       gate_cap.
   * - 35. The handover fails at slow_cold and 0.9 V
     - the gate falls 38 ns after X crosses VRECT at VDDA 0.85 V
     - serious
     - lvt gate path of the next comparator.
     - ``turn_on`` row turn_on_low_supply: 1.2 ns at slow_cold and 0.85 V.
       cal_cycles at slow_cold and 0.9 V still rests on the present
       comparator.
   * - 36. The stage reference's reverse charge depends on the step
     - 2.7, 6.7 and 14.2% at tt for three steps
     - moderate
     - Smooth ideal control, figures from saved vectors, Gear.
     - ``stage`` with ``--at tmax=0.2n`` and ``0.05n``: 2.42 and 2.53% at
       tt, 3.48 and 3.70% at slow_cold, 1.86 and 2.05% at fast_hot; the
       timing table is redone in the design notes.
   * - 37. An arm a few ns after the other gate rises is still too late
     - fast_hot, a trial 3.6 ns late: X reaches VRECT 2.5 ns after G2 rises
     - serious
     - Armed at GO's rise with no added delay, set branch at a standby bias.
     - ``turn_on`` row set_delay on the case set_delay_late_ns (GO rising
       2 ns before the crossing): 0.47 to 0.58 ns at tt.
   * - 38. Early trial codes put more than 1.95 V on the idle charge switch
     - fast_hot, 1.1 V, 6 kOhm: V(X2,RFP) 2.0 to 2.2 V during the search
     - serious
     - Skip level near 1.4 V until DONE, from a reference branch of its
       own; the device-voltage figure covers the run from reset release.
     - ``limiter`` row skip_calibration (1.36 to 1.41 V); ``rectifier``
       row device_voltage. Open: the top level holds DONE at VDDA until
       the next comparator is in.
   * - 39. The VDDA budget used a 0.8 pF gate bound
     - 16.9 uA a gate before driver loss
     - serious
     - Gate nets bounded at 0.6 pF.
     - ``driver`` row gate_cap: 0.42 to 0.48 pF; iq_max.
   * - 40. The output budget exceeded its own reference
     - the budget asked 801 uW of a stage that gives 769 uW
     - moderate
     - Budget from the stage less the control's losses.
     - ``stage`` and ``rectifier`` at tt.
   * - 41. A skip that ends mid-window fires a late set
     - fast_hot, 1.1 V, 6 kOhm: a set with X already above VRECT
     - moderate
     - The prime latch is cleared by SKIP and set only by X below VRECT.
     - ``turn_on`` row skip_set: no set fires at every corner.
   * - 42. The shunt loop rings at moderate current
     - slow_cold, 2 mA into 500 pF: 81 mV at 23 MHz
     - moderate
     - Open. Smaller mirror gates damp it but need a tail that turns the
       shunt on in slow_cold restarts.
     - ``limiter`` row shunt_ring, at most 1 mV.
   * - 43. The settle count restarts at each reset release
     - slow_cold, 0.9 V: the POR fires again and again, and the count reads 0
     - moderate
     - Open: given as not met, with cal_cycles.
     - ``rectifier``, slow_cold, 0.9 V (.ci/run on 8a72f14).
