Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below is a concrete failing case,
worked by hand from the kit's model files. The table gives the fix that the
plan took, the test or run in this project that covers it, and its status at
the last run recorded in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - With a quarter of c1/c2 on segment A and the high range's gate load,
       the low range at slow_hot and 1.62 V has a loop gain of 0.4 to 0.85
       and never starts.
     - High
     - c1/c2 whole on segment A's source, sb joined to sa by a MIM of at
       least 5 c2, and a switched MIM shunt at rfout that lightens the gate
       load in the low range. Segment A is sized for loop gain 2 at typical.
     - Loopgain bench and the project's ``loopgain_low`` row: 1.685 at slow_hot, 2.156 at typical. Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - R2
     - With one shared load, the high range is swing-limited and the low
       range cannot swing much less, so the ranges lie only 4.5 to 7 dB apart
       and p_low exceeds -10 dBm at fast_cold.
     - High
     - The low range gets a lighter load as well as less current (the shunt
       of R1). Budgets of -3.5 dBm and -14 dBm at typical.
     - Power bench: -3.32 and -13.74 dBm at typical, 10.4 dB apart; p_low from -15.44 dBm (slow_hot) to -12.86 dBm (fast_cold). Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - R3
     - A yield bench of core and mirror alone sees a third of the real gate
       load, so it starts where the product does not, and is measured away
       from rfout.
     - High
     - The yield bench is the start-up bench's circuit with the transformer,
       range switch, detector tap and 50 ohm load, measured at rfout.
     - Yield bench, the start-up circuit with transformer, range switch, detector tap and 50 ohm, measured at rfout: 80 of 80 samples start, the slowest in 3.36 ns. Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - R4
     - A 110 to 120 mV gate swing gives a detector output of 30 to 60 mV,
       and the resistor corners with a 15 mV comparator offset leave no
       threshold that works at both slow_hot and fast_cold. A single low
       decision clears ready, which chatters.
     - High
     - Low-range gate swing of at least 0.25 V, tap ratio of at least 0.9,
       comparator offset sigma of at most 3 mV, 50 mV threshold, and ready
       clears on two low decisions.
     - Detector bench and the project's detector rows: signal margin 54.49 mV at slow_hot with the weakest carrier, quiet margin at least 27.01 mV in 40 samples at fast_cold, offset 3 sigma 13.25 mV; ``ready`` clears on two low decisions in ``rtl/mahos_ctrl.sv``. Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - R5
     - After a high-range burst and a 30 ns gap, the stale hold node sets
       ready about 40 ns into the next burst, before its carrier exists.
     - Medium
     - The hold node is pulled to the replica level while en is low, and
       decisions count only after en has been high for two clock cycles.
     - Carrier bench, third burst after the 30 ns gap, and the ``ready_lead`` row: ``ready`` is high at least 60.13 ns after half amplitude at every corner. Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - R6
     - An oscillator that never starts rings once at the enable edge, and a
       t90 taken against a near-zero final amplitude reads about 1 ns.
     - Medium
     - t90 is measured only when the final amplitude at rfout exceeds
       39.8 mV, and the final amplitude is printed.
     - Start-up, yield and carrier measurements print t90 only above 39.8 mV and print the final amplitude; the tests ``settle-weak``, ``no-start`` and ``start-ring`` cover it. The tests pass in the CI run of 2026-12-20 on commit c6d5c17.
   * - R7
     - A source-grounded fixture leaves the body effect out, the coil's real
       loss in position 3 is 1.5 to 1.8 times what the solver assumes, and
       the published case in position 3 passes B·Q > 0 only with a negative
       load.
     - Medium
     - The fixture biases the device as the oscillator does, the gate
       branch is the coil in parallel with lossless capacitance, and the
       solver rejects a non-positive load.
     - Synthesis report (common-drain fixture with the oscillator's bias, see S3), and the solver tests ``reject_negative_bq`` and ``reject_non_positive_load``. The tests pass in the CI run of 2026-12-20 on commit c6d5c17.
   * - R8
     - MIM and junction corners leave only ±1.7% of the frequency window,
       and a 20 pF decoupling capacitor in the coil's return path moves f by
       3.7 to 5.2% with the bench's supply inductance.
     - Medium
     - The tank returns to vdd, tank MIM sides are at least 20 um, and the
       remaining window is budgeted.
     - Power bench: 2.2538 to 2.5429 GHz over the corners, inside 2.2 to 2.6 GHz; the ``freq_pull`` row, at most 0.222% when the supply inductance doubles; ``make synth-check`` holds the tank MIM sides at 20 um or more. Met in the CI run of 2026-12-20 on commit c6d5c17. The corners' spread of the MIMs is not budgeted separately yet.
   * - R9
     - A 1.6 us carrier run with a few hundred BSIM4 devices takes 10 to 50
       CPU-minutes per corner, and faults and the extracted configuration
       push CI toward its 120-minute limit.
     - Medium
     - Each bench is timed at typical and budgeted, the carrier record is at
       most 1.2 us, and faults aim at the shortest bench.
     - README, CPU time of each bench: the carrier record is 1.2 us and takes 221 to 247 s a run; the whole CI run took 1348 s. No planted fault is built yet (listed in ``signoff/pending``). Met in the CI run of 2026-12-20 on commit c6d5c17.

Second review
-------------

A second reading of the plan and the specification gave three more cases.
Each was run in the shortest simulation that shows it, and all three held.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Held
     - Fix
     - Covered by, status
   * - S1
     - ``ready`` clears only through the two-flop synchroniser, so it stays
       high into the first 29 ns of a burst after a 30 ns gap, and 47 ns
       after a 10 ns gap that no clock edge sees (Icarus, clock edges every
       20 ns). The carrier row checks only that ``ready`` rises after half
       amplitude, so it passes.
     - Yes
     - The decision history, the en-high count and ``ready`` clear
       asynchronously while ``en`` is low, and are released through the
       synchroniser.
     - Carrier bench, ``ready_lead_ns`` from half amplitude to the first
       moment that ``ready`` is high, held at 0 or more by the project's
       ``ready_lead`` row at every corner. Met in the CI run of 2026-12-20 on commit c6d5c17.
   * - S2
     - With a coil Q of 10, the lossless Aopt has too small an angle for an
       inductive gate-drain branch with a positive load: Im A must exceed
       (1 - Re A)/Q. All eight L/C choices are rejected, so there is no
       embedding to simulate before the swarm.
     - Yes
     - Both particles start above that line with a positive load, and the
       better start is the pre-swarm embedding. The report gives the
       lossless Aopt and its eight rejected choices separately.
     - Synthesis report, step 4 (lossless Aopt -1.969-0.056j against a
       bound of 0.297, every choice rejected) and step 5. Done; the report is rebuilt by ``make synth`` and checked by ``make synth-check`` in CI.
   * - S3
     - With the bulk at vss and the source at RF ground, the fixture has no
       RF voltage between bulk and source, so Y22 misses gmb, and the loss
       that it stands for is assigned to the load.
     - Yes
     - The fixture takes the device in common drain, with drain and bulk
       both at RF ground, and the report converts it to source-referred
       Y-parameters through the indefinite admittance matrix.
     - Synthesis report, step 2: Re y22 with the bulk moving with the
       drain against the bulk at the source's RF ground. Done; 4.110 mS against 8.103 mS in the report.

Review of the first landing
---------------------------

The first landing's netlists, benches and waveforms were read, and four
runs were made on a copy of it. Each finding below is a case from those
runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - At fast_cold the bench's 0.5 nH supply inductance carries 13.5 mA
       peak to peak at the carrier in the high range and 14.6 mA in the low
       range, and vdd ripples by 105 to 114 mV. The load current and
       cl_low's current return to vdd through the package, because the
       20 pF decoupling resonates with it near 1.6 GHz.
     - High
     - 131 pF of decoupling inside mahos_core: 102 pF of MOS capacitors
       with 2 um gates under 29 pF of MIM. cl_low keeps its NMOS switch
       (G3).
     - Power bench, ``supply_carrier_ma``, held at 1 mA by the project's
       ``supply_carrier`` row at every corner. Met on the extracted core in the CI run of 2026-12-21 on commit cef675c: at most 0.750 mA (typical), against 13.5 and 14.6 mA peak to peak in the first cut; the frequency pull fell from 0.222% to 0.003%.
   * - F2
     - The pad and seven wire estimates are ideal capacitors inside the
       cells that are to be drawn, which LVS refuses, and the pad is no
       part of the core.
     - Medium
     - The pad moved to ``mahos`` and the benches, the wire estimates to
       the synthesis input ``synth/estimates.txt``, and the drawn cell's
       schematic holds kit devices only.
     - LVS of mahos_core in ``signoff/mahos_core.toml``, and
       ``make synth-check``, which fails a cell that holds an estimate
       capacitor. Done: LVS passes in the CI run of 2026-12-21 on commit cef675c.
   * - F3
     - cab (61.12 um), cl_low (53.04 um) and the decoupling MIM (70 um)
       exceed the 30 um side that the MIM generator draws.
     - Medium
     - Arrays of equal units of at most 30 um, listed the same way in the
       schematic.
     - ``make synth-check`` compares each array's total with the report
       and requires equal units of at most 30 um; LVS. Done: cab, cl_low, c1 and the decoupling MIM are arrays of 6, 4, 2 and 16 equal units; ``make synth-check`` and LVS pass in the CI run of 2026-12-21 on commit cef675c.
   * - F4
     - The first landing's signoff run used 166 CPU-minutes, about
       85 minutes on two cores before any extraction or fault.
     - Medium
     - The detector's 40 quiet samples run in their own bench; the yield
       run stops at 40 ns once a start is shown and reruns 200 ns only
       where it is not; the power and start-up bursts are 150 ns; the
       extracted core merges parallel fingers, which leaves 81 devices
       instead of 1586.
     - The README's table of CPU time per bench. Met: about 72 CPU-minutes of benches and checks in the CI run of 2026-12-21 on commit cef675c, 804 s of wall time on eight cores.
   * - F5
     - The high range overshoots its final amplitude by 3.7 dB at typical
       and settles in about 100 ns, and t90 takes the first crossing, so a
       receiver sees the power move early in each burst.
     - Low
     - The start-up bench prints the overshoot and the time to settle
       within 1 dB in both ranges, and every power measurement fails when
       its window opens before the envelope has settled.
     - Start-up bench (``overshoot_db``, ``settle_ns``); the tests
       ``core-overshoot`` and the settling tests of the power bench.
       Done: the high range overshoots by 3.15 to 3.65 dB and settles in 18 to 28 ns at 1.62 V (the CI run of 2026-12-21 on commit cef675c); every power window opens after it.
   * - F6
     - The schematic leaves 0.82 dB above -6 dBm at slow_hot and 2.4% of
       the frequency window, and drawn wiring lowers both.
     - Medium
     - The RF cluster is drawn compact and symmetric, and where the
       extracted figure misses, the circuit is mended.
     - ``core_p_high`` in ``signoff/mahos_core.toml``, and p_high and
       frequency on the extracted core. p_high met on the extracted core in the CI run of 2026-12-21 on commit cef675c: -5.10 dBm at slow_hot, ``core_p_high`` -5.09 dBm; the frequency spans 2.2552 to 2.5123 GHz. The first drawing lost 4.6% of frequency and 1.14 dB, mostly to Magic's plate fringe of the MIMs, so the synthesis now takes the extraction's node capacitance and fringe from its input. The carrier row at slow_hot is missed by the low range (38.97 mV against 39.8 mV) and stays in ``signoff/pending``.

Review of plan revision 3
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - G1
     - The kit's MOS models have no channel or gate resistance, so a MOS
       decoupling with 8 um gates passes the supply row in simulation and
       lets 1.5 to 1.7 mA reach the package in silicon.
     - High
     - Gates of 2 um (about 0.1 ohm of channel), fixed in the schematic so
       that LVS holds them; no damping is claimed from the channel. The
       package resonance near 0.7 GHz is left undamped, because a hand
       estimate puts an enable edge's ring at about 12 mV (6 mA into
       2 ohm), decaying in about 5 ns; no bench measures it. Return straps are drawn wide
       and their resistance is stated in ``layout/README.md``.
     - LVS of the decoupling's gate length; ``supply_carrier``. Met: 2 um gates in ``spice/mahos_core.spice`` and in the drawing, LVS passes, and ``supply_carrier`` is at most 0.750 mA in the CI run of 2026-12-21 on commit cef675c. The straps' resistance, 0.5 to 1.6 ohm on each path, is stated in ``layout/README.md``.
   * - G2
     - A short power window inside the high range's overshoot passes an
       extracted core that fails ``core_p_high``.
     - High
     - Power is measured only on the settled envelope, and a window that
       opens before it has settled within 1 dB fails the bench. The core
       bench carries the pad.
     - Core and power benches; the test ``core-overshoot``. Done: the power and core windows open 90 and 60 ns after the edge, after settling at 18 to 28 ns (the CI run of 2026-12-21 on commit cef675c). The model bench measures its transistor bursts on the same 90 to 148 ns window, and each level of its driven runs is held 25 ns, about three time constants of the source node's dc level, before the last 5 ns are measured.
   * - G3
     - Moving the pad out of cap_match breaks the synthesis and its check,
       and a PMOS return of cl_low would add 150 to 260 fF at rfout, which
       the check never compares.
     - Medium
     - Pad and wire estimates in one synthesis input; the check compares
       the range switch's model, width and length with the report; cl_low
       keeps its NMOS switch.
     - ``make synth-check`` in CI and the tests of ``tests/embedding.test``.
       Done: ``make synth-check`` passes in the CI run of 2026-12-21 on commit cef675c.
   * - G4
     - The model's error row cannot catch a leg's finger count, and the
       extracted core's blocks cannot be simulated apart.
     - Medium
     - Own rows on the model's figures, and parameters from runs at the
       extracted core's ports.
     - The model bench and the fault ``reference_one_side``. Done: the
       model bench takes the tank, the describing function, the legs'
       currents and the trip point from runs at the extracted core's ports,
       and the rows ``model_p_high``, ``model_p_low`` and ``model_current``
       are met in the CI run of 2026-12-21 on commit 096c251. The mirror's
       reference drawn on one side doubles the legs, and ``model_current``
       fails it (13.66 mA) in the same run.

Review of the drawn core, the model and the logic
-------------------------------------------------

The landings of the drawn core, the model and the logic were read, and
runs on copies of them, each one bench at one corner, gave the failing
cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - H1
     - The decoupling's MOS gates reached the vdd plane through one via
       stack at the right end of each row, so a row was a lossy line of
       about 50 ohm over 12.75 pF. With that feed modelled, the power bench
       at typical gave 2.14 mA of carrier current in the supply.
     - High
     - Every gate bar is fed from the vdd plane at both ends and at every
       gap between MIM columns, through vdd islands in the gaps (columns on
       a 34.1 um pitch). The feed's resistance is estimated from the
       drawing in ``layout/README.md``.
     - ``supply_carrier`` in CI, and ``make feed-check``, which inserts the
       estimated feed into a copy of the merged extraction. ``make feed-check`` of 2026-12-21 on commit a0abd48 (the split device in its isolated p-well) gave 0.772 mA at typical and 0.728 mA at fast_cold with the estimated feed inserted (1.5 to 1.6 ohm a row, 0.196 ohm for the eight rows), against 0.743 and 0.696 mA without it (CI run of 2026-12-21 on commit d98340b). Met.
   * - H2
     - The carrier bench's step was bounded only by its 1 ns print step,
       about 7.5 points a carrier cycle, which read the bursts 0.2 to
       0.3 dB low, their t90 0.3 to 0.4 ns late and the frequency about 5%
       low.
     - Medium
     - The carrier bench bounds its step at 15 ps, chosen against a 5 ps
       run (within 0.04 dB and 0.4% at typical and fast_cold), and prints
       each burst's settled power and frequency. Its bursts are 160 ns.
       Every other transient that carries the carrier was already bounded
       at 5 or 10 ps; the detector bench's 20 ps bound moved its margin by
       0.01 mV against 10 ps.
     - Carrier bench against the power bench at the same corner. On the present design at typical the carrier bench read -13.25, -1.37 and -13.26 dBm against the power bench's -13.22 and -1.34 dBm, and 2.3871, 2.3764 and 2.3847 GHz against 2.3936 and 2.3854 GHz; at slow_hot -14.42, -2.39 and -14.43 dBm against -14.38 and -2.35 dBm (CI run of 2026-12-21 on commit d98340b). Met: within 0.05 dB and 0.4%. Leg A was judged again on the corrected benches: at 3.0 mA the low range settled under its floor at slow_hot with 90 uA, so it stays at 3.5 mA (design failures, leg A judged again on the corrected benches).
   * - H3
     - With iref 10% low, p_high at slow_hot fell to -5.94 dBm and the low
       range's carrier bursts under the 39.8 mV floor.
     - Medium
     - iref is 100 uA ± 10%, and the benches take it as a parameter. The margin comes from the held switch gates of H9. Leg B at 4.5 and 4.0 mA was tried with the embedding synthesized again and not kept (design failures, leg B raised for the reference's low end).
     - Rows ``p_high_iref_low``, ``p_low_iref_low``, ``carrier_iref_low``,
       ``p_low_iref_high`` and ``supply_current_iref_high``, and
       ``make reference-ends`` for the start-up, yield and detector rows.
       On the present design at slow_hot with 90 uA, p_high -3.15 dBm, p_low -15.15 dBm and low-range bursts of 55.5 mV against the 39.8 mV floor; p_low at fast_cold with 110 uA -12.46 dBm; supply current at typical with 110 uA 7.802 mA (CI run of 2026-12-21 on commit d98340b). ``make reference-ends`` of 2026-12-21 on commit a0abd48 met every start-up, yield and detector row at both ends. Met.
   * - H4
     - A coil of Q 7.5 (a metal coil's resistance rises by about a third
       from 30 to 125 C) left p_high at -8.27 dBm at slow_hot and the low
       range under its floor.
     - Medium
     - The rows keep Q = 10, as the specification states it. The datasheet
       states that the coil must hold Q of at least 10 at 125 C and gives
       both ranges' power against Q.
     - ``make coil-quality`` and its record ``doc/coil_quality.md``. ``make coil-quality`` of 2026-12-21 on commit a149475 (the split device in its isolated p-well) gave p_high -4.33, -3.36, -2.35 and -1.49 dBm for Q 7.5, 8.5, 10 and 12, and both ranges started at every Q. Recorded.
   * - H5
     - A fresh clone's ``make`` stopped at once, ``make layout`` with a
       wrong kit path or a garbled script ended in a Python traceback
       because Magic exits 0 after a Tcl error, a failed ``make layout``
       deleted the last good build, and PDK_ROOT had no default.
     - Medium
     - ``make`` builds the layout as a file target; both Magic scripts run
       under ``layout/run.tcl``, which exits 1 with the script's line and
       error; the build goes to a new folder that replaces
       ``build/layout`` only on success; PDK_ROOT defaults to /opt/pdk.
     - ``tests/layout.test`` (kit path ``nokit``, a garbled line in a copy
       of the drawing script). Passing in CI; ``make`` in a fresh clone of commit 5882742 with PDK_ROOT unset and an empty HOME drew the core and printed the typical figures (2026-12-21, 173 s). Met.
   * - H6
     - The deliverable is mahos_core alone: the datasheet's pins belong to
       ``mahos``, which has no drawing or LEF.
     - Medium
     - Mahos drawn as one macro with its LEF, in the next step of the
       work. The datasheet's ports table now gives iref's tolerance and
       pin voltage, the current with ``en`` low and the low range's
       current.
     - Not built yet: ``signoff/pending`` lists the macro.
   * - H7
     - The crossings were run on the design with leg A at 3.0 mA.
     - Low
     - ``make crossings`` again on the present design.
     - ``doc/crossings.md``. ``make crossings`` of 2026-12-21 on commit a0abd48: every row that the benches print was met at the four crossings. Done.
   * - H8
     - The model's supply warning never fired for a supply given in a
       declaration.
     - Low
     - The check also runs once at time zero.
     - Two Icarus tests in ``tests/model.test`` (1.62 V declared on the
       1.8 V file must warn, 1.8 V must not). Passing in CI.
   * - H9
     - The benches drove ``on_a``, ``on_b`` and ``low_on`` with an inv_4,
       an and2_4 and an inv_4, while the product drives them from the
       logic's buf_2, nor2_1 and inv_1. The leg switches' gates followed
       the source's swing through their gate-drain capacitance, and with
       the product's cells p_high at slow_hot fell from -4.86 to
       -5.52 dBm.
     - High
     - The tail mirror holds its switch gates itself: a small input
       inverter and a strong output inverter for each leg, and a MOS
       capacitor of 1 pF (leg A) and 2 pF (leg B) at each gate, so the
       logic sees about 5 fF. Every bench drives the control inputs with
       the logic's own cells.
     - ``tests/drive.test`` holds the benches' cells to the logic netlist;
       ``make drive-margin``. ``make drive-margin`` of 2026-12-21 on commit a0abd48: 0.00 dB in both ranges with an inv_1 on every control input. Met.

Review of plan revision 4
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - I1
     - The coil pin's capacitance was in no bench. About 115 fF more at
       ``coil`` crossed 2.2 GHz at slow_cold, and the gate swings to
       vdd + 1.3 V in the overshoot, so a pad diode to vdd would clamp it.
     - High
     - A 50 fF estimate of the coil connection (``pad_coil``) in the
       synthesis input beside the rfout pad, carried by every bench with
       the coil and by the synthesis. The datasheet gives the largest
       capacitance that the pin may carry and says that it takes no diode
       to vdd.
     - ``tests/pads.test`` holds the benches to the synthesis input;
       ``make coil-pin`` and its record ``doc/coil_pin.md``. ``make coil-pin`` of 2026-12-21 on commit a149475 at slow_cold and power runs at slow_hot on commit a0abd48, where the carrier now sits lowest, with the whole p-well junction's further 0.4% at slow_hot (Drawn core, The junction run) counted: up to 100 fF beyond the estimate keeps every row (2.2162 GHz at slow_hot with 90 uA, 2.207 GHz with the junction, p_high -3.47 dBm there), and 125 fF takes the high range under 2.2 GHz (2.2040 GHz, 2.195 GHz with the junction). An earlier allowance of 125 fF left the junction out. Done.
   * - I2
     - No vdd stack fitted in the gaps between decoupling MIM columns, and
       end feeds alone left about 1.2 mA in the supply.
     - High
     - The columns moved apart to a 34.1 um pitch. The kit keeps unrelated
       metal 3 1.34 um from a MIM's top plate, so each gap needed about
       1.6 um more rather than 1 um.
     - As H1.
   * - I3
     - The bounded step and the tolerance rows would bring signoff to
       about 128 to 150 CPU-minutes and CI to 34 to 40 minutes.
     - High
     - The two configurations run side by side once the layout and the
       flow are built, and the carrier bench's bursts are 160 ns with a
       15 ps bound.
     - The README's CPU table and the fresh-clone CI time. The CI run of 2026-12-21 on commit d98340b took 577 s of wall time, and its benches and checks about 42 CPU-minutes. Met.

Review of the margins landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - J1
     - With the split device's body at vss, its threshold at the source's
       1 V is 0.15 to 0.2 V higher, and at 1.62 V the tail legs ran out of
       room at the source's troughs. p_high at slow_hot was -4.43 dBm, and
       -5.46 dBm with iref at 90 uA.
     - High
     - Both segments in one isolated p-well inside a deep n-well on vdd,
       tapped to sa on every side. The synthesis fixture biases the device
       with its body on its source, and the embedding was synthesized again.
       The project's aim is p_high at slow_hot of at least -4 dBm, and
       -5 dBm with iref at 90 uA.
     - Rows ``p_high`` and ``p_high_iref_low`` in CI, and
       ``make well-junction`` with the junction inserted. In the CI run of
       2026-12-21 on commit d98340b, p_high at slow_hot is -2.35 dBm and
       -3.15 dBm with iref at 90 uA (2.08 and 2.31 dB better than the body
       at vss), p_low -14.38 and -15.15 dBm, and every row is met at every
       corner; both configurations end SIGNOFF PASS. With the well junction
       inserted (``make well-junction`` of 2026-12-21 on commit a149475)
       p_high at slow_hot is -2.51 and -3.33 dBm. DRC and LVS are clean
       with the p-well as its own net, and ``make well-stack`` shows no
       junction conducting. The aim of -4 and -5 dBm is met with 1.65 and
       1.85 dB to spare in CI. It was not spent on efficiency, because less
       leg current lowers efficiency: the legs scale with iref, and in the
       same run efficiency is 4.75% at slow_hot with 90 uA against 5.16%
       with 100 uA, and 5.88% at typical with 110 uA against 5.74% with
       100 uA. Done.
   * - J2
     - Returning the coil below vdd, the lever that revision 4 proposed for
       efficiency, lowered p_high and efficiency.
     - Medium
     - The coil stays returned to vdd, and the room is won at the source by
       the body tie of J1.
     - The coil stays returned to vdd in every bench and in the datasheet;
       the body tie of J1 gave the margin instead. Done.
   * - J3
     - The flow's constraints still load ``on_a`` and ``on_b`` with 0.1 and
       0.2 pF, sized for switch gates that the core now holds itself.
     - Low
     - The flow's output loads follow what the core presents, plus the
       macro's straps.
     - Open, with the macro.
   * - J4
     - The quiet bench (supply current with ``en`` low) has no row, so
       ``signoff run`` never runs it.
     - Low
     - An own row on the quiet bench.
     - Open, with the macro.
   * - J5
     - The carrier bench drives ``clk`` through an inv_2 and an inv_4, while
       the other benches use two inv_2, and ``tests/drive.test`` does not
       cover ``clk``.
     - Low
     - One driver file for every bench's inputs, covered by the test.
     - Open, with the macro.
   * - J6
     - The coil's inductance tolerance is stated nowhere. About ±5% is all
       that the frequency window leaves.
     - Medium
     - The datasheet gives the largest inductance error that keeps both
       ranges in the window, from a recorded sweep.
     - Open, with the macro.

Review of plan revision 5
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - K1
     - The p-well to deep n-well junction reaches the extraction at about a
       quarter of its value and with none of its loss. Its Q is 4 to 8.
     - Medium
     - The p-well is kept no wider than the device ring and tapped on every
       side. The synthesis input carries the capacitance that Magic does not
       extract (``well_sa``), and ``make well-junction`` inserts the kit's
       junction model with the drawn area and perimeter and the estimated
       series resistance into a copy of the extraction.
     - ``make well-junction`` of 2026-12-21 on commit a149475 (drawn p-well
       172.27 um2 and 63.22 um, 84.8 and 62.3 ohm of p-well and deep n-well
       at typical): p_high at slow_hot -2.51 dBm with iref at 100 uA and
       -3.33 dBm at 90 uA, 0.16 to 0.18 dB under the same bench without the
       junction, p_low -14.63 and -15.45 dBm, low-range loop gain at least
       1.93. ``make well-stack`` on the same drawing: no junction of the
       well stack forward biased by more than 0.185 V (p-well to sb, in the
       high range's overshoot at slow_hot and 1.98 V), against its 0.3 V
       limit (``doc/well_stack.md``). Done.
   * - K2
     - In the macro, a missing vss strap between mahos_ctrl and mahos_core
       would still match in LVS, because Magic merges every substrate tap.
     - Medium
     - The macro script draws the substrate-cut marker over the routed
       block, and the macro's planted layout fault removes the strap.
     - Open, with the macro.
   * - K3
     - The coil pin's allowance is measured at the core's port, but the
       macro adds 6 to 15 fF of strap to the boundary.
     - Low
     - The allowance is stated at the macro's pin, from a sweep on the
       extracted macro at slow_cold.
     - Open, with the macro. With the body on sa the carrier sits lowest
       at slow_hot, not at slow_cold: 150 fF added at the core's pin took
       the high range to 2.1920 GHz at slow_hot with iref at 90 uA, and
       2.2047 GHz at slow_cold (power runs of 2026-12-21, datasheet, the
       coil), so the macro's sweep needs slow_hot as well.
   * - K4
     - The plan's efficiency paragraph said that the coil takes about half
       the tank's power. At Q = 10 it is about 60%.
     - Low
     - Reworded.
     - The efficiency reason in ``signoff/pending`` says about 60%. Done.
