Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan followed. Each
finding below is a case that was worked through step by step or in a rough transistor sketch, with its fix
and the run that now covers it. Where the part that a finding guards is not built yet, the finding is
held open in ``signoff/pending`` under the key given here.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At 50 mA the inductor current (34 mA at the rising edge, 66 mA at the falling one) changes
       bond wire in one step, because one segment can carry all of it. That step rings the 252 MHz
       bond-wire and decap tank harder than the gate charge does, so staggering alone leaves the
       bounce ratio near 0.85 to 1.07.
     - high
     - Each high-side segment passes through a clamped state set by a replica bias (``stage``,
       ``clamp_reference``), so the current moves in five steps.
     - ``bounce`` bench, each mode and edge, at 50 mA. The dead-time runs were made once outside
       the sign-off (``doc/crossings.rst``, schematic): 51.1 % with the dead time near 3 ns, and
       58.0 % at the shortest dead time reached, 1.36 / 1.25 ns. The 0.7 ns case was not reached, so
       it stays open (``bounce_dead_time_sweep``).
   * - 2
     - With VH - VL = 0.5 V and a 60 MHz amplifier, the amplifier's own loop inside the type-3
       network crosses near 1.4 MHz with about 38 degrees, and the converter oscillates.
     - high
     - VH - VL = 0.3 V, type-3 zeros near 60 kHz and poles near 3 and 6 MHz, C1 0.25 pF, and an
       amplifier GBW of 150 MHz or more.
     - ``ea_phase_margin`` at every corner. The converter loop gain by injection was run once
       outside the sign-off (``doc/crossings.rst``, schematic): 1.11 MHz with 71.2 degrees at
       ss_cold 3.3 V. At ff_hot 2.4 V both injected points were below 0 dB and the crossover below
       500 kHz was not run (``converter_loop_injection``).
   * - 3
     - With vlogic absent or late, the vlogic-to-vin shifter holds a random state, ``en`` can read
       high while the amplifier sits at a rail, and the stage runs at full duty.
     - high
     - The vin-domain enable reads low without vlogic. While disabled, ``dis`` clamps ``verr`` below
       VL and resets the network.
     - ``sequencing`` bench, ``lx_pulses`` held to 0 at every corner by a project row.
   * - 4
     - Keeping a bit only when the count is below 80 lets the search end below 9.7 MHz at ff_hot.
     - medium
     - A bit is kept when the count is 80 or less.
     - The controller is not built yet (``controller``). The ``efficiency`` bench applies the same
       rule in its own trim search.
   * - 5
     - A sawtooth that is dead, late or too fast is calibrated to a wrong code and enabled.
     - medium
     - Wait before the search, a saturating counter, and a failure on a count below 40 or a
       saturated one.
     - Not built yet (``controller``).
   * - 6
     - The loop bench has no DC path from ``verr`` to ``fb``, so a saturated amplifier is
       linearised.
     - medium
     - ``ea_loop`` closes DC through a bench-only averaged modulator and prints ``verr``. The deck
       exits with an error and no margin when ``verr`` lies outside VL to VH.
     - ``ea_loop`` at every corner.
   * - 7
     - A 2 us efficiency window that is not whole periods, with the output still drifting, reads 4
       to 5 points off.
     - medium
     - Figures are taken over whole switching periods, and the efficiency is corrected for the
       change in stored energy.
     - ``measure/tests/test_efficiency.py`` (85 % synthetic waveform, valley-to-peak window, 1 mV
       drift). ``steady`` prints the output slope.
   * - 8
     - The loop crossover spreads with supply and R·C, and rows at each corner's own supply show
       only the middle.
     - medium
     - The network poles are placed for the slow 3.3 V case, and a make target repeats the loop
       measurement at both supply ends.
     - Not built yet (``model``).
   * - 9
     - The simulation-time budget did not fit a 2-core machine.
     - high on 2 cores
     - A 4 us steady bench with an accurate precharge, and faults on short benches only.
     - The README records the CPU time of one steady run and the wall time of one CI run.
   * - 10
     - Discharging CF until the comparator releases it restarts the ramp 0.2 V below VL.
     - high
     - A fixed reset pulse clamps CF to a low-impedance copy of VL.
     - ``startup`` prints the ramp's bottom and top at every corner.
   * - 11
     - Efficiency at code 16 is measured at 8.5 or 12.8 MHz at the outer corners.
     - medium
     - The efficiency bench searches the code with the stage off, then measures.
     - ``efficiency`` prints ``fsw_mhz`` and the code.
   * - 12
     - A level shifter sized at typical may not flip at 1.08 V against 3.3 V at ss.
     - medium
     - The shifters are sized at that crossing.
     - ``vout`` at ss_cold, ``sequencing`` at every corner.
   * - 13
     - NMOS input pairs and PMOS-mirror trim switches can't work at 0.45 to 0.75 V from 1.2 V
       logic.
     - medium
     - PMOS input pairs in both comparators and the V-to-I amplifier, NMOS trim switches with
       grounded sources.
     - ``startup`` and ``steady`` at ss_cold.
   * - 14
     - The bounce row names the extracted stage and drivers, but only the stage was to be drawn.
     - medium
     - ``driver`` and ``stage`` are drawn together as one cell.
     - The cell ``power`` is drawn (``layout/power.py``) and ``signoff/power.toml`` passed DRC and
       LVS in the CI run of 5e1ef7a. Its extracted dead time misses 0.7 to 3 ns, so it does not
       replace the schematic in the converter benches yet (``stage_layout``).
   * - 15
     - The dead time had no reference points, and single-segment timing was open.
     - low
     - Dead time runs from the last segment's gate threshold to the first one's. In single-segment
       mode all segments turn on at the first tap and off at the last, so both modes have the same
       dead time.
     - ``driver`` prints the dead time per edge in both modes.
   * - 16
     - A restart with ``vref_ss`` already high, or a pre-biased output, is pulled down in forced PWM.
     - high
     - ``verr`` is clamped and the network reset while disabled, and the low side waits for the
       first high-side pulse.
     - ``sequencing`` (low side held off). The model's start-up cases are not built yet (``model``).
   * - 17
     - The shortest stagger and dead time come at ff, -20 C, 3.3 V, which no corner covers.
     - medium
     - That crossing is added for the driver, the bounce bench and the sawtooth.
     - Each block's shortest bench was run once outside the sign-off at the crossings
       (``doc/crossings.rst``, schematic). The driver misses its tap and dead-time rows at two of
       them, and the bounce and start-up benches were not run there (``crossings``).
   * - 18
     - Very narrow and very wide PWM pulses can turn into a full-cycle high-side on.
     - medium
     - The driver is checked over the whole pulse range.
     - Run once outside the sign-off at ss 85 C 2.4 V and ff -20 C 3.3 V (``doc/crossings.rst``,
       schematic). At ff -20 C 3.3 V a 5 ns pulse gives 0.53 ns of overlap (``driver_pulse_sweep``).
   * - 19
     - A change of ``stagger`` while running can collapse the dead time.
     - medium
     - ``stagger`` is retimed in the driver and changes only while both tap chains are idle.
     - ``sequencing`` toggles ``stagger`` and ``en`` against the PWM edges and prints the shortest
       dead time.
   * - 20
     - No row gates the converter's own phase margin.
     - low
     - Left ungated. The model prints the margin, and the planted model fault sits in the trim DAC.
     - Not built yet (``model``, ``fault_model``).
   * - 21
     - Reset, clock and count hazards in the controller logic pass weak checks.
     - medium
     - Asynchronous reset of ``en`` and ``ready``, ``saw_clk`` as its own clock, and the count read
       one reference cycle after the gate closes.
     - Not built yet (``controller``).
   * - 22
     - A bias without start-up starts on leakage in ngspice, and an operating point at full supply
       hides it. Body-diode carriers are not collected.
     - medium
     - The startup bench ramps the supply from 0 and prints the start-up branch current after
       settling. The layout adds guard rings.
     - ``startup`` at every corner. Rings not drawn yet (``stage_layout``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Failing case
     - Fix
     - Test or run
   * - R1
     - A 13 mA clamp moves the 34 mA rising-edge current in three steps, so that edge misses 70 %
       while the 66 mA falling edge sets a flattering ratio.
     - The turn-on clamp has its own level of about 7 mA per segment, and ``ratio_pct`` is the larger
       of the rising-edge and falling-edge ratios.
     - ``bounce`` prints both edge ratios, and ``measure/tests/test_bounce.py`` checks that the
       worse edge is taken in either order.
   * - R2
     - All five gates leave and enter full drive together, so most gate charge is not staggered.
     - Each segment's release to full drive and its drop into the turn-off clamp follow its own
       staggered input, and a segment leaves the turn-off clamp only after its clamp delay, which is
       longer than the four stagger steps.
     - ``bounce`` at typical.
   * - R3
     - A count taken while the sawtooth is starting can end the search at 12.6 MHz.
     - After the search, the final code is counted again, and unless the count is 78 to 81 the
       controller keeps ``en`` and ``ready`` low and restarts from its 20 us wait.
     - Not built yet (``controller``), to be tested with ``saw_clk`` starting mid-window.

Review of the first whole circuit
---------------------------------

These cases come from the landed netlists and waveforms and from short runs made at that review.
Rows whose repair is not built yet point at their key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - At 50 mA the five-segment edge current still moves in one hard step, because the clamped
       segments do not carry the edge current before the first release to full drive.
     - high
     - Each segment enters its turn-on clamp on its own tap with a replica a third of the switch,
       a sink large enough to slew the gate within about the stagger and a 150 fF kick from the
       inverted input. At turn-off all five enter the clamp on the first tap and each is released
       on its own tap about 2 ns later (``doc/notes/bounce-five-steps.md``).
     - ``bounce`` at every corner, rows ``bounce_ratio`` and ``bounce_rise_edge``, and
       ``doc/bounce_edges.png``.
   * - 24
     - The bounce bench measures the first period after the PWM starts, while the ring of the
       starting edges still adds about 30 mV.
     - medium
     - The edges are read in the fourth period. Each case first searches its pulse widening so
       that the mean inductor current in that period is within 1.5 mA of the load, because the
       open-loop PWM let the valley current drift from 34 to about 25 mA by then
       (``doc/notes/bounce-bench-inductor-drift.md``).
     - ``bounce`` and ``plain`` print the mean inductor current and the widening of every case.
   * - 25
     - The start-up bench resolves settling to 0.5 us only and stops near 50 us at tt.
     - medium
     - Settling from ``measure.startup`` at 0.1 us, the start-up branch current printed after
       settling, and a 0.15 ns step limit. The stop is a Newton run-away at a sawtooth reset event
       (``doc/notes/time-step-collapse.md``), and it also happens at full supply.
     - ``startup`` at every corner and ``measure/tests/test_startup.py``. The settling of 0 us
       was read against the waveform of the ss_cold run of the CI of a0a3774: at the end of the
       1 us ramp both bias currents are within 1.3 % of their final values, and the first
       sawtooth period after it is 119.3 ns against 120.9 ns.
   * - 26
     - The steady run at ff_hot and 3.3 V stops at 1.03 us with KLU.
     - medium
     - A 0.2 ns step limit in ``steady``. The operating points of the converter, start-up and
       bounce benches converge with the default solver at zero supply. The bounce, steady,
       efficiency and idle benches no longer use KLU, because with it runs stopped at node vref
       once the clamp reference was tied to that pin. A steady run then takes about twice the CPU
       time. The start-up bench dropped KLU too, once its runs had 45 minutes: without KLU the tt
       run took 27 minutes on a loaded machine and gave the same figures. The shorter steady
       runs of 3fb34f9 step at 0.15 ns in all three runs, after a mismatch sample stopped in the
       first run and ss_cold 3.3 V in the second at 0.2 ns (doc/notes/steady-bench-cost.md).
     - ``steady``, ``efficiency``, ``idle``, ``startup`` and ``bounce`` at every corner.
   * - 27
     - The Makefile checks the verdict line of ``signoff run`` itself.
     - low
     - ``make check`` now ends with the exit status of ``signoff run`` (0 for PASS and OPEN,
       1 for FAIL).
     - ``make check`` in ``.ci/run``.
   * - 28
     - A lower clamp helped the ratio only by making single-segment mode worse.
     - high
     - The ratio is set against the plain single-switch stage as well as against single-segment
       mode. A lower turn-on clamp also raises the single-segment figures, because the rest of the
       edge current then moves at the release of all five at once. The note gives both modes and the
       plain stage for each clamp level that was tried.
     - ``bounce`` at every corner, and ``plain`` at every corner through its rows
       ``bounce_plain_rise`` and ``bounce_plain_fall`` (row 49).
   * - 29
     - The steady figures drift by up to 10 mV per microsecond in a mismatch sample, because the
       precharge is not the sample's own equilibrium.
     - high
     - Start each run at its own equilibrium, or run until the drift is below 0.5 mV/us.
     - ``steady`` and ``efficiency`` at every corner. Each load is read from a run that starts
       at the operating point that a first run found, with verr and the amplifier input held
       until the sawtooth has settled (doc/notes/steady-start-tail.md). ``steady`` prints
       ``vout_drift_mv_per_us`` beside each figure. In the CI run of 4d124a2 the drift reached
       1.42 mV/us over the corners and 1.89 mV/us in a mismatch sample, and in ``make mismatch``
       (30 samples at tt and 3.0 V, run outside the sign-off on f55e39d) 2.78 mV/us, with every
       output between 1.1916 and 1.2093 V; still above 0.5, so it stays open
       (``steady_equilibrium``).
   * - 30
     - The five-segment figures are not set against a plain single-switch stage.
     - high
     - ``benches/plain.sp`` holds one 4200 um PMOS and one 1850 um NMOS with fast tapered drivers
       and no clamp, on the same board and with the same current search as the bounce bench.
     - ``plain`` at every corner, with its rows ``bounce_plain_rise`` and ``bounce_plain_fall``
       (row 49).
   * - 31
     - The clamp currents came from the constant-gm bias and spread from 5.8 to 18.4 mA over the
       corners.
     - high
     - The sink reference is vref over 30 kohm of rppd, buffered by an OTA in the stage and mirrored
       five times into a 10 um diode of the same finger as the sinks. rppd spreads by -8.5 % and
       +10 % at ss_cold and ff_hot, and a 1 um diode added about 10 % more against the 10 um
       fingers.
     - ``bounce`` at every corner, and the clamp currents in ``doc/notes/bounce-five-steps.md``.

Review of the clamp rework
--------------------------

The rework of the high-side clamp (rows 23, 24 and 31) was reviewed against the specification and
the architecture from its netlist, before it was built into the product. No run was made for the
review itself. The figures in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 32
     - A turn-off clamp below a fifth of the 66 mA edge moves the rest of the current at once,
       when all five segments enter the clamp together.
     - high
     - The turn-off sink was raised to 1 mA. The clamp then carries 1.02 to 1.15 of a fifth at tt,
       but its low end is 0.82 of a fifth at ss_cold and 0.83 at ff_hot
       (``doc/notes/bounce-five-steps.md``, schematic).
     - ``bounce`` at every corner. The low end stays open (``clamp_window``).
   * - 33
     - A turn-on clamp above 1.25 times a fifth lets four segments carry the whole edge current.
     - high
     - The turn-on sink was lowered to 1.7 mA (0.97 of a fifth at tt, up to 1.2 at ff_hot).
     - ``bounce`` at every corner.
   * - 34
     - The clamp current spreads by more than the reference, and the rising-edge target moves the
       other way with supply.
     - high
     - Not met. The turn-on clamp spreads from 0.57 to 1.2 of a fifth over the corners.
     - Open (``clamp_window``).
   * - 35
     - The replica current (about 2 mA in each of the five turn-on replicas) is one step in
       single-segment mode, which a plain stage does not have, so it can flatter the ratio.
     - high
     - The five-segment figures are also set against the plain single-switch stage.
     - ``plain`` at every corner, rows ``bounce_plain_rise`` and ``bounce_plain_fall``.
   * - 36
     - In single-segment mode all five segments enter the turn-off clamp at tap 5, so the modes
       no longer leave full drive at the same time, and a clamp below a fifth splits the
       single-segment edge into two steps.
     - high
     - The turn-off clamp is meant to stay at or above a fifth, so that single-segment mode moves
       its current at the release alone. It is 0.82 and 0.83 of a fifth at its low end at ss_cold
       and ff_hot (``doc/notes/bounce-five-steps.md``, schematic).
     - ``bounce`` at every corner. Open (``clamp_window``).
   * - 37
     - The clamp windows shrink at bcs passives and grow at wcs against the lx edges.
     - medium
     - Not run yet.
     - Open (``crossings``).
   * - 38
     - The OTA of the clamp reference may lose headroom at ss -20 C, and its stability and
       start-up are not shown.
     - medium
     - The headroom fix of row 46, and benches for the loop and the start-up.
     - Rows ``clamp_reference_phase_margin`` (bench ``clamp_reference_loop``, 89.8 / 90.4 /
       89.8 degrees at tt / ss_cold / ff_hot) and ``clamp_reference_startup`` (0.20 / 0.26 /
       0.16 us), schematic, CI run of 5e1ef7a.
   * - 39
     - vbn is kicked by the sinks at each edge, so later segments see the earlier ones' kicks.
     - medium
     - 10 pF on vbn and a 100 uA reference diode. vbn still moves by 40 to 70 mV at an edge.
     - Open (``clamp_window``).
   * - 40
     - The five clamps and delay chains mismatch.
     - medium
     - A project row holds ``bounce.ratio_pct`` in five mismatch samples at tt.
     - ``bounce_ratio_mismatch``.
   * - 41
     - The first tap drives five more gates, which slows it and shortens the first stagger.
     - medium
     - A buffer of its own in the stage takes the first tap to the five segments.
     - ``driver`` rows ``stagger_min`` and ``stagger_max``.
   * - 42
     - A pulse shorter than the clamp windows leaves a segment clamped or turns a late segment on
       after the first tap has fallen.
     - medium
     - Run once outside the sign-off (``doc/crossings.rst``, schematic). At ff -20 C 3.3 V a 5 ns
       pulse ends while the fifth high-side segment is still clamped, and the switches overlap by
       0.53 ns (row 47).
     - Open (``driver_pulse_sweep``).
   * - 43
     - The replicas, the longer clamped time and the always-on reference cost efficiency.
     - medium
     - Measured at the efficiency point.
     - ``efficiency`` at every corner.
   * - 44
     - Without avin or vref the clamps carry no current and the segments switch hard.
     - low
     - The controller of the architecture holds en low through its 20 us wait after reset.
     - ``reference_absent_dead_time`` at every corner (bench ``sequencing_reference``): with vref
       or avin at 0 every pulse still switches, through full drive at the end of the clamp time,
       the shortest dead time is 1.18 / 1.78 / 1.17 ns at tt / ss_cold / ff_hot and no overlap of
       the switches was seen.
   * - 45
     - The OTA's input pair couples the vin bounce into the vref pin, which the sawtooth shares. In
       the first CI run of the rework, the steady run at ff_hot and 3.3 V and the efficiency run at
       ff_hot stopped with a time step too small at node vref.
     - medium
     - 30 kohm of rppd and 2 pF between the vref pin and the OTA input, and 100 pF from the vref
       pin to board ground in the converter benches. Neither stopped the runs at vref: with both, a
       mismatch sample at tt and 3.3 V still stopped at 0.10 us. The stopping runs pass without KLU,
       so the converter benches now use the default solver (row 26).
     - ``steady`` and ``efficiency`` at every corner. In the CI run without KLU every steady run
       reached its end, but the efficiency run at tt still stopped at vref and the sequencing run at
       tt at xbond.nv. A log of the model's evaluations placed both run-aways away from the clamp
       reference, in the sawtooth's reset latch and in the clamp sinks' stacks, and vref is only the
       first node that ngspice checks (doc/notes/time-step-collapse.md). The efficiency run then
       stepped at 0.2 ns and the sequencing run at 0.25 ns, and the CI decks of a0a3774 with those
       steps reached their end at every corner. After the efficiency run at tt stopped again at
       0.2 ns in the CI run of 5e1ef7a, it steps at 0.15 ns.
   * - 46
     - The clamp reference's amplifier had no headroom. With the input pair's wells on its tail,
       the feedback device ran in triode, the loop gain at 10 Hz was -9.5 to -13.8 dB, and the
       sink current was set by the gap of two thresholds (83 uA at tt instead of 100 uA).
     - high
     - Pair wells on vin, a 40 um follower, and 36 kohm, which keeps the 83 uA that the sinks
       and the bounce figures were set with (doc/notes/clamp-reference-headroom.md).
     - ``clamp_reference_phase_margin`` and ``clamp_reference_startup`` at every corner; the
       loop bench fails when rtop misses vref by 30 mV.
   * - 47
     - At ff -20 C and 3.3 V a 5 ns PWM pulse ends before the last tap, so every high-side segment
       turns off from its clamp level. The gp5 sense trips while gp5 still sits at its turn-off
       clamp level, so the low side turns on with 0.53 ns of overlap.
     - high
     - Not mended yet. The sense must report the segment on at the turn-off clamp level at every
       corner, or the low side must wait for every segment's clamp to end.
     - Open (``driver_pulse_sweep``), run once in doc/crossings.rst.
   * - 48
     - At the crossings the driver's taps leave their window: 0.719 to 0.767 ns at ss 85 C and
       2.4 V, 0.383 to 0.393 ns at ff -20 C and 3.3 V, and the rising dead time reaches 3.25 ns at
       ss 85 C and 2.4 V.
     - medium
     - Not mended yet. The tap's inverters are slowest with slow transistors when hot and fastest
       with fast transistors when cold, and the locked corners pair slow with cold and fast with
       hot, so the tap was sized inside a narrower spread.
     - Open (``crossings``), run once in doc/crossings.rst.

Review of the clamped stage and the first drawn cell
----------------------------------------------------

These cases come from the landed netlists, waveforms, layout and records of the clamp rework and the
first drawn cell, and from the drawn cell's geometry. Rows whose repair is still to come point at
their key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 49
     - Single-segment mode feeds the same clamped segments and releases all five at once, so it
       bounces more than a plain switch of the same width (150 / 245 mV rising / falling at 50 mA
       and tt, against the plain stage's 136 / 184 mV). The falling ratio fell over the clamp rework
       only because single-segment mode got worse, and against the plain stage the five-segment
       falling edge is 73 % at tt and ff_hot.
     - high
     - Project rows ``bounce_plain_rise`` and ``bounce_plain_fall``: the five-segment figure over
       the plain stage's on that edge, at most 70 % at every corner, with the bounce and plain
       benches at one step cap and the plain stage not retuned.
     - ``bounce_plain_rise`` and ``bounce_plain_fall`` from the ``plain`` bench, which runs the
       converter's power path and the plain stage at one 0.1 ns cap with trtol 1, where halving the
       cap moves each figure by less than 2 mV (``doc/notes/bounce-bench-cost.md``). The falling
       row misses at tt (70.8 %) and ff_hot (78.4 %), schematic, commit 92552df, and stays open
       (``kolpa:spec:bounce_plain_fall``, ``falling_edge``).
   * - 50
     - At the falling edge lx falls its whole swing in 0.5 to 0.7 ns at segment 1's release, and
       about two fifths of the current moves in that one step, because the turn-off clamp current is
       read with the switch in triode and segments 2 to 5 surge through their gate-drain
       capacitance as lx falls.
     - high
     - A turn-off clamp that holds a fifth at the drain voltage after lx has fallen, or another
       means, so that the falling figure falls by itself. This changes the cell's circuit and comes
       with the power cell's final schematic.
     - Open (``falling_edge``), judged by ``bounce_plain_fall``.
   * - 51
     - Each 20 ns window carries the previous edge's ring, whose phase moves with the searched
       pulse width, and that width differs by mode.
     - medium
     - Record the ratio at tt with the width moved 1 ns either way in both modes, and run the
       bounce and plain benches at one step cap.
     - Run once outside the sign-off at tt (``doc/notes/bounce-bench-cost.md``, schematic, commit
       2065434): the bounce ratio is 47.3 / 55.8 %, 43.1 / 55.0 % and 39.0 / 58.3 % (rising /
       falling) at 1 ns less, the searched width and 1 ns more, and the plain falling ratio moves
       from 61.5 to 78.6 %. The 1.5 mA window allows about 0.4 ns, about 3 points of the plain
       falling ratio, which is left open.
   * - 52
     - ``layout/power.py`` is a general netlist-driven placer and router, and nothing that the
       layout must meet is written down in it.
     - high
     - A short explicit script, with slices drawn once and arrayed, switches as regular arrays and
       an explicit logic column.
     - Open (``stage_layout``).
   * - 53
     - The drawn cell cannot carry its current. Its vin, vss and lx straps are about 36 ohm of
       Metal2 with one via2 a slice, and capacitance-only extraction hides it.
     - high
     - Top-metal straps with via arrays and a pad landing at each strap's centre, and each
       segment's resistance and current-density margin computed from the drawn geometry.
     - Open (``stage_layout``).
   * - 54
     - The segments are not matched. The sensed fifth segments carry the sense devices and more
       wire, slice 1's chain input differs, the switches have no dummies and the clamp sinks sit
       far from their reference.
     - high
     - Regular switch arrays with end dummies, the same load on every slice and a local reference
       for the sinks.
     - Open (``segment_matching``, ``stage_layout``).
   * - 55
     - The drawn cell has no guard rings, while lx goes a diode below vss in every dead time.
     - high
     - Rings of both kinds around the switch arrays, with the drivers outside them.
     - Open (``stage_layout``).
   * - 56
     - ``signoff/power.toml`` judged only ``stagger_min``, the one driver figure that the drawn
       cell meets, so its sign-off passed while its extracted dead time missed.
     - high
     - Its one row is the rising dead time, and every driver row that the extracted cell misses
       stands in ``signoff/pending`` until the converter configuration judges the extracted cell.
     - ``signoff/power.toml`` judges ``dead_time_rise`` on Magic's netlist with parallel fingers
       merged (``flow/merge_fingers.py``). It misses at every corner (3.71 / 5.33 / 3.38 ns), so it
       stands open as ``power:spec:dead_time_rise`` with the other misses under ``stage_layout``.
   * - 57
     - ``cells/power.sp`` copies the driver and the stage and has drifted from them, so the drawn
       circuit is not the one that the converter signs off.
     - medium
     - One definition, ``power``, used by every bench.
     - Open (``power_one_definition``).
   * - 58
     - The sign-off took 103 to 104 minutes of CI's 120. The steady runs were half of the CPU, the
       start-up bench's fast-ramp copy idled through 99 of its 106.5 us, and the bounce bench ran
       no-load cases that feed no row.
     - high
     - Fewer simulated microseconds and fewer points a run, with every row, corner and sample
       kept, and a CPU table per bench in the README.
     - The bounce, plain, start-up and drawn-cell benches were cut (``doc/notes/bounce-bench-cost.md``,
       ``doc/notes/startup-bench-cost.md``, ``doc/notes/power-extraction-merge.md``). The shorter
       steady runs of ``doc/notes/steady-bench-cost.md``, stepped at 0.15 ns after runs stopped
       at 0.2 ns, ran to their end in all 16 runs of the fresh-clone ``.ci/run`` of 4d124a2, which
       took 67 minutes (522 run-minutes, 306 of them steady). The 30 minutes aimed at and CI's
       budget of 45 are not reached (``steady_run_time``). The fresh-clone ``.ci/run`` of fb6b94e,
       with the same benches, took 58 minutes (450 run-minutes, 260 of them steady, longest run 19
       minutes); that of 33c19ad, with the same benches, took 68 (532 run-minutes, longest run 25
       minutes), and the README's CPU table comes from it. On a machine about 1.5 times slower a
       run, the fresh-clone ``.ci/run`` of 9311ecb failed after 116 minutes, because every steady
       run and two start-up runs passed signoff's 30-minute time-out a run.
   * - 59
     - The bounce and plain benches never checked that their inductor-current search converged,
       and the crossover script skipped a run without figures.
     - medium
     - Each fails on it.
     - ``measure/bounce.py`` and ``measure/plain.py`` fail when the mean inductor current over the
       read period lies more than 1.5 mA from the load, and ``measure/loop_crossover.py`` fails on a
       run folder without ``post.log``, each with its test in ``measure/tests``.
   * - 60
     - Five picks of a worst value were not tested in both orders, and a one-line mutation of each
       left every test passing.
     - medium
     - A test each, with unequal values in both orders.
     - ``measure/tests/test_sequencing_reference.py`` (last and first gate, shortest over the
       absent cases), ``test_clamp_startup.py`` (later ramp), ``test_startup.py`` (later bias line and worse run) and
       ``test_bounce.py`` (worst over the edges). Each was checked to fail under its mutation.
   * - 61
     - Records were out of date: review rows that said "not run" for runs that were made, a
       datasheet that said nothing was drawn, plots that could not be remade, and pending rows that
       left out the turn-off clamp's low end and the crossings not run.
     - medium
     - Each record corrected to its run.
     - Rows 1, 2, 14, 17, 18, 28 to 30, 32, 35, 36, 38, 42, 45 and 47 above, the datasheet,
       ``signoff/pending`` and ``make plots``.
   * - 62
     - The start-up bench loaded the bias with about a tenth of its gate area in the converter and
       ``vsaw`` with one PMOS in place of the comparator pair and its wire.
     - medium
     - Both are loaded as in the converter.
     - ``startup`` holds one copy of the bias and the sawtooth, with the real PWM comparator and
       20 fF on ``vsaw`` and gates of the error amplifier and the clamp reference on the bias lines,
       and runs the 1 us and 100 us ramps in two transients (``doc/notes/startup-bench-cost.md``).
       Settling stays 0 us at every corner (schematic, commit 3dda793).
   * - 63
     - At ss 85 C 2.4 V the taps are 0.72 to 0.77 ns apart and the rising dead time is 3.25 ns; at
       ff -20 C 3.3 V five taps are 0.38 to 0.39 ns apart and a 5 ns pulse overlaps the switches by
       0.53 ns.
     - high
     - Taps and dead times that hold at both crossings, kept as rows in a configuration that CI
       runs.
     - Open (``crossings``, ``driver_pulse_sweep``); rows 47 and 48.
   * - 64
     - Device stress. In the steady runs at 3.3 V lx reaches 3.96 to 4.01 V at tt and ff_hot, 0.64
       to 0.69 V above the die's vin, at every rising edge, so each high-side drain junction is
       forward-biased and the switches see about 0.7 V more than the supply.
     - high
     - Print lx's excursions and each switch's largest drain-source and gate-source voltage
       against the kit's ratings, and bring the overshoot down with the turn-on clamp's margin.
     - Open (``device_stress``).
   * - 65
     - Records narrower than the circuit: the short-pulse overlap also occurs at ff_hot in both
       modes, no document named the ``vref_ss`` ramp, and an 8 us ramp overstresses the switches.
     - medium
     - The datasheet and ``signoff/pending`` state each.
     - Open (``driver_pulse_sweep``, ``device_stress``).
