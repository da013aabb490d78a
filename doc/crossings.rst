Kolpa at the crossings
======================

The sign-off corners pair slow transistors with cold, low supply and worst-case passives, and fast
transistors with hot, high supply and best-case passives. The specification's ranges also allow the
crossings between them: slow and hot, fast and hot at low supply, fast and cold at high supply, and
transistors against the opposite passive corner. This page records one run of each block's shortest
testbench at those crossings, outside CI, together with three longer runs that CI does not make: the
converter's loop gain by injection, a sweep of the PWM pulse width through the driver, and the ground
bounce at a short and a long dead time.

Every figure on this page comes from the schematic (transistor level with estimated wire loads). None
comes from the model or from an extracted layout. The runs use their own configuration,
``benches/crossings.toml``, which holds the cases below, the same cells and simulator options as the
sign-off configuration, the sign-off benches that these runs use and the new ones below, and rows with
exactly the limits of the sign-off rows that they copy. The
sign-off corners and rows are unchanged. Run folders are under ``build/crossings/`` and are not kept.

Cases
-----

The standard-cell rail ``vlogic`` follows the transistor corner (1.08 V slow, 1.32 V fast).

.. list-table::
   :header-rows: 1

   * - Case
     - MOS
     - Passives (res, cap)
     - vdd (V)
     - Temperature (C)
   * - ss_hot_2v4
     - ss
     - wcs
     - 2.4
     - 85
   * - ss_hot_3v3
     - ss
     - wcs
     - 3.3
     - 85
   * - ff_hot_2v4
     - ff
     - bcs
     - 2.4
     - 85
   * - ff_cold_3v3
     - ff
     - bcs
     - 3.3
     - -20
   * - ss_cold_bcs
     - ss
     - bcs
     - 2.4
     - -20
   * - ff_hot_wcs
     - ff
     - wcs
     - 3.3
     - 85
   * - ss_cold_3v3
     - ss
     - wcs
     - 3.3
     - -20
   * - tt
     - tt
     - typical
     - 3.0
     - 27

ss_cold_3v3 is the sign-off corner ss_cold at the other end of the supply range, and ff_hot_2v4 is
ff_hot at 2.4 V. Both are used for the loop injection.

Blocks at the crossings
-----------------------

Each block is run through its shortest testbench: ``ea_loop`` for the error amplifier with the type-3
network and the PWM comparator as its load, ``iref_loop`` for the sawtooth's reference-current loop,
``driver`` for the driver and the power stage, and ``idle`` for the controller current with the whole
converter switching. To repeat the first three, run::

    signoff sim benches/crossings.toml ea_loop iref_loop driver \
        --corner ss_hot_2v4,ss_hot_3v3,ff_hot_2v4,ff_cold_3v3,ss_cold_bcs,ff_hot_wcs -j 1 --out build/crossings/blocks

These ran on commit d61aef0. The idle runs ran on commit 3484c6e, three cases a command::

    signoff sim benches/crossings.toml idle --corner ss_hot_2v4,ss_hot_3v3,ss_cold_bcs -j 1 --out build/crossings/idle_ss
    signoff sim benches/crossings.toml idle --corner ff_hot_2v4,ff_cold_3v3,ff_hot_wcs -j 1 --out build/crossings/idle_ff

The limits are those of the sign-off rows. A figure outside its limit is marked "missed". The
controller current row holds at typical and 3.3 V in the specification, so the crossings print it for
comparison at each case's own supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_2v4
     - ss_hot_3v3
     - ff_hot_2v4
     - ff_cold_3v3
     - ss_cold_bcs
     - ff_hot_wcs
   * - Error amplifier loop phase margin (deg)
     - at least 60
     - 97.8
     - 101.3
     - 98.8
     - 101.0
     - 96.6
     - 102.1
   * - Error amplifier loop unity gain (MHz)
     -
     - 3.93
     - 4.20
     - 6.02
     - 6.42
     - 5.87
     - 4.27
   * - Error amplifier GBW (MHz)
     -
     - 163
     - 173
     - 249
     - 263
     - 243
     - 175
   * - verr at the operating point (V)
     - 0.45 to 0.75 (bench gate)
     - 0.600
     - 0.559
     - 0.600
     - 0.559
     - 0.600
     - 0.559
   * - Reference-current loop phase margin (deg)
     - at least 60
     - 88.0
     - 87.8
     - 87.2
     - 86.8
     - 87.3
     - 87.6
   * - Reference-current loop unity gain (MHz)
     -
     - 6.01
     - 6.48
     - 9.16
     - 10.74
     - 9.29
     - 6.82
   * - Shortest tap spacing (ns)
     - at least 0.4
     - 0.719
     - 0.577
     - 0.523
     - 0.383 (missed)
     - 0.546
     - 0.518
   * - Longest tap spacing (ns)
     - at most 0.7
     - 0.767 (missed)
     - 0.631
     - 0.570
     - 0.419
     - 0.588
     - 0.566
   * - Dead time, rising edge (ns)
     - 0.7 to 3
     - 3.25 (missed)
     - 1.98
     - 2.47
     - 1.26
     - 2.40
     - 1.65
   * - Dead time, falling edge (ns)
     - 0.7 to 3
     - 2.54
     - 1.70
     - 1.96
     - 1.02
     - 1.91
     - 1.40
   * - Driver supply current (uA)
     -
     - 49.8
     - 83.4
     - 53.9
     - 93.4
     - 47.2
     - 95.7
   * - Controller current, no load, at the case's own supply (mA)
     - at most 1 (at 3.3 V, tt)
     - 0.607
     - 0.671
     - 0.807
     - 0.698 (0.2 ns step cap, see below)
     - 0.625
     - 0.660

The error amplifier, its network and the reference-current loop keep more than 25 degrees above their
limit in every case, and ``verr`` sits inside the ramp. The controller current stays below 1 mA in every
idle run that reached its end, at most 0.807 mA at ff_hot_2v4. The ff_cold_3v3 idle run stopped short
of its end and was repeated with a smaller step cap (see the failed runs). The driver misses three rows, at the two ends
of its speed range. These are listed here to be mended in the driver, and the cell is unchanged:

- ss_hot_2v4, tap spacing and rising dead time. The printed tap times show every one of the 16
  spacings (four per edge) between 0.719 and 0.767 ns, so the whole chain is slow rather than one tap.
  The sign-off corner ss_cold (same transistors, passives and supply at -20 C) gave 0.646 to 0.693 ns
  in the sign-off run of e6e759d,
  so the heat adds about 0.07 ns to each tap and pushes it past 0.7 ns. The rising-edge dead time is
  3.25 ns against at most 3 ns (falling 2.54 ns, single-segment mode 3.50 and 2.79 ns). The delay from
  pwm to the first gate is 9.0 ns on the rising edge and 6.2 ns on the falling edge.
- ff_cold_3v3, tap spacing. Five of the 16 spacings lie below 0.4 ns (0.383 to 0.393 ns), on the
  low-side turn-off and the high-side turn-off, and one sits at 0.400 ns. The high-side turn-on and the
  low-side turn-on taps stay at 0.407 to 0.420 ns. Both dead times hold (1.26 and 1.02 ns).

The tap delay is set by 5 kohm of rppd into 40 fF of cap_cmim followed by two hv inverters, and the
dead-time delay by the same kind of RC after ``xh_go`` and ``xl_go``. The sign-off corners pair the
slow transistors with the cold, where they are quicker, and the fast transistors with the heat, where
they are slower. The two crossings remove that relief, and the tap chain has no margin left for it.

Converter loop gain by injection
--------------------------------

The testbench ``loop_injection`` runs the whole converter on transistors, on the board model, at
30 mA and trim code 16, from a precharged output as the steady testbench does. A 2 mV sine source
in series with the sense line (between the output capacitor node ``vout`` and the ``fb`` pin, node
``sense``) starts at 0.4 us. The sense line drives the divider and C3, kilohms at 1 MHz, against
milliohms at the output, so the voltage ratio alone gives the loop gain, T = -V(vout)/V(sense).
``measure.loop_injection`` takes both voltages over the last whole injection periods inside the last
4 us of the 6 us run (from 2 us on), fits an offset, a drift and the tone together with a Hann weight,
and prints the gain, the phase and the phase margin (180 degrees plus the phase of T).
``measure.loop_crossover`` then interpolates the crossover and the margin between the two
frequencies that bracket 0 dB, in log frequency. The runs were made by these commands, the first
one before the step cap of the testbench was lowered from 0.2 to 0.15 ns (see the failed runs
below). Its folder was then renamed ``build/crossings/injection_0p2``::

    signoff sim benches/crossings.toml loop_injection --corner ss_cold_3v3,ff_hot_2v4 \
        --at finj=0.5e6,0.75e6,1e6,1.5e6,2e6 -j 2 --out build/crossings/injection
    signoff sim benches/crossings.toml loop_injection --corner ss_cold_3v3 --at finj=1e6,1.5e6,2e6 -j 1 --out build/crossings/injection_ss
    signoff sim benches/crossings.toml loop_injection --corner ff_hot_2v4 --at finj=0.5e6,0.75e6,1e6 -j 1 --out build/crossings/injection_ff
    signoff sim benches/crossings.toml loop_injection --corner ff_hot_2v4 --at finj=0.5e6 -j 1 --out build/crossings/injection_ff3
    python3 -m measure.loop_crossover build/crossings/injection_0p2 build/crossings/injection_ss \
        build/crossings/injection_ff build/crossings/injection_ff3

The 2 mV amplitude gives a ``verr`` tone of 10 to 35 mV up to 1 MHz, against the 0.3 V ramp. The
printed low and high ``verr`` include the switching ripple. Each run also prints the mean output and
its drift over the window, so you can see how far the converter has settled.

.. list-table:: Loop gain by injection, 30 mA (schematic)
   :header-rows: 1

   * - Case
     - Injection (kHz)
     - Gain (dB)
     - Phase of T (deg)
     - Margin (deg)
     - verr tone (mV)
     - verr low / high (V)
     - Output mean (V), drift (mV/us)
     - Step cap, commit
   * - ss_cold_3v3
     - 500
     - 4.52
     - -72.1
     - 107.9
     - 10.3
     - 0.503 / 0.631
     - 1.1954, 0.12
     - 0.2 ns, d61aef0
   * - ss_cold_3v3
     - 750
     - 2.74
     - -85.9
     - 94.1
     - 20.7
     - 0.497 / 0.641
     - 1.1957, 0.33
     - 0.2 ns, d61aef0
   * - ss_cold_3v3
     - 1000
     - 0.83
     - -100.5
     - 79.5
     - 34.8
     - 0.484 / 0.656
     - 1.1958, -0.01
     - 0.15 ns, c6598ac
   * - ss_cold_3v3
     - 1500
     - -2.36
     - -132.2
     - 47.8
     - 87.3
     - 0.426 / 0.707
     - 1.1953, 0.35
     - 0.15 ns, c6598ac
   * - ff_hot_2v4
     - 500
     - -3.11
     - -76.1
     - 103.9
     - 10.4
     - 0.570 / 0.682
     - 1.1906, 0.69
     - 0.15 ns, 3484c6e
   * - ff_hot_2v4
     - 750
     - -2.09
     - -84.6
     - 95.5
     - 18.9
     - 0.559 / 0.689
     - 1.1907, 0.94
     - 0.15 ns, c6598ac

.. list-table:: Crossover and margin, interpolated by measure.loop_crossover (schematic)
   :header-rows: 1

   * - Case
     - Crossover (kHz)
     - Phase margin (deg)
     - Between (kHz)
   * - ss_cold_3v3
     - 1112
     - 71.2
     - 1000 and 1500
   * - ff_hot_2v4
     - below 500, not found
     -
     - neither

At ff_hot_2v4 the loop gain is already below 0 dB at both frequencies run (-3.11 dB at 500 kHz and
-2.09 dB at 750 kHz, with 103.9 and 95.5 degrees to spare), so its crossover lies below 500 kHz and
was not measured. ``measure.loop_crossover`` fails for that case, as it must. The gain rises by 1 dB
from 500 to 750 kHz, which a loop with this network should not do, and the output was still drifting
in both runs (0.69 and 0.94 mV/us), so these two points need a repeat with a longer settling time as
well as a run near 250 kHz before the crossover at this case can be given.

The specification gives no limit for the converter's own loop, and the sign-off rows
``loop_crossover`` and ``loop_phase_margin`` are printed from the model, which is not built yet.
The architecture's hand calculation expects the crossover to spread from 0.6 MHz (fast, 2.4 V) to
1.3 MHz (slow, 3.3 V), and the margin to fall to about 28 degrees in the worst case (slow passives,
3.3 V, 40 ns of comparator and driver delay). The transistors keep far more margin than that at
ss_cold_3v3, and the crossover there (1.1 MHz) lies inside the expected spread. The ``ea_loop`` testbench gives 96.6 to 102.1 degrees at the crossings and 100.0 at tt,
but that is the amplifier's own loop, closed by the type-3 network with an averaged modulator, and
its unity gain lies at 4 to 6 MHz. The converter's loop adds the output filter's double pole and the
delay of the comparator, the driver and the stage, so its margin is lower and its crossover a
decade lower.

Note these limits of the measurement:

- At 1.5 MHz the ``verr`` tone reaches 87 mV, and with the switching ripple ``verr`` dips to 0.426 V,
  below the sawtooth valley (0.437 V at ss_cold and 2.4 V in the sign-off start-up run). The
  modulator may then skip part of a pulse, so that point is at the edge of small-signal operation. A
  run at 1 mV was not made.
- The phase falls by 32 degrees between 1.0 and 1.5 MHz at ss_cold_3v3, so the interpolated margin
  carries a few degrees of uncertainty.
- The output still drifts by 0.94 mV/us at ff_hot_2v4 in the 750 kHz run. The fit removes a straight
  drift, but a settling tail that is not straight over the window remains in the figure.

Driver against the PWM pulse width
----------------------------------

The testbench ``pulse_sweep`` is the driver testbench with one five-segment copy of the driver and
the stage, 30 mA drawn out of lx, and a PWM input that carries a new width in every 100 ns period:
0.5, 0.75, 1, 1.5, 2, 3, 5, 10, 50, 90, 95, 97, 98, 99, 99.25 and 99.5 ns, then a 50 ns pulse that
closes the last 0.5 ns gap. A width is taken at vdd/2 between 0.5 ns edges, through the bench's 200 ohm
source. ``measure.pulse_sweep`` counts a high-side segment as on while its gate is more than 0.6 V
below vin and a low-side segment while its gate is above 0.6 V, the thresholds of the dead-time rows.
For each width it prints how many segments of each switch turned on, how long each switch was on, and
how long lx stayed above vdd/2. It also prints the total time that both switches were on together and
the shortest dead time over every edge, negative where they overlapped. Run::

    signoff sim benches/crossings.toml pulse_sweep --corner ss_hot_2v4,ff_cold_3v3 -j 1 --out build/crossings/pulse_sweep

This ran on commit 3484c6e. The row ``pulse_sweep_dead_time`` copies the limit of the sign-off row
``sequencing_dead_time`` (at least 0.7 ns).

.. list-table:: Sweep summary (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot_2v4
     - ff_cold_3v3
   * - Shortest dead time over the sweep (ns)
     - at least 0.7
     - 2.40
     - -0.53 (missed, overlap)
   * - Both switches on together, whole sweep (ns)
     -
     - 0
     - 0.53
   * - Widths with only some of the five segments switching
     -
     - 0
     - 0
   * - Longest PWM pulse swallowed whole by the high side (ns)
     -
     - 5
     - 3
   * - Shortest PWM pulse that takes lx above vdd/2 (ns)
     -
     - 50
     - 5 (0.07 ns above vdd/2)
   * - Longest low gap swallowed whole by the low side (ns)
     -
     - 10
     - 5

For each width, the high-side columns give the number of segments that turned on inside the 100 ns
period, the time that any of them was on and the time that lx spent above vdd/2. The low-side columns
give the segments that turned on between the end of this pulse and the end of the next, and the time
that the low side was on in that window. A count of 5 with the low side on for the whole window means
that it turned off at the pulse and straight back on, because the high side swallowed the pulse. A
high-side on-time of 100 ns with no segment counted means that the high side stayed on through the gap.

.. list-table:: Each width (schematic)
   :header-rows: 1

   * - Width (ns)
     - ss_hot_2v4 high: segments, on (ns), lx high (ns)
     - ss_hot_2v4 low after: segments, on (ns)
     - ff_cold_3v3 high: segments, on (ns), lx high (ns)
     - ff_cold_3v3 low after: segments, on (ns)
   * - 0.5
     - 0, 0.00, 0.00
     - 0, 100.30
     - 0, 0.00, 0.00
     - 0, 100.30
   * - 0.75
     - 0, 0.00, 0.00
     - 0, 100.30
     - 0, 0.00, 0.00
     - 5, 100.30
   * - 1
     - 0, 0.00, 0.00
     - 0, 100.50
     - 0, 0.00, 0.00
     - 5, 100.50
   * - 1.5
     - 0, 0.00, 0.00
     - 5, 100.50
     - 0, 0.00, 0.00
     - 5, 100.50
   * - 2
     - 0, 0.00, 0.00
     - 5, 101.00
     - 0, 0.00, 0.00
     - 5, 100.90
   * - 3
     - 0, 0.00, 0.00
     - 5, 102.00
     - 0, 0.00, 0.00
     - 5, 98.98
   * - 5
     - 0, 0.00, 0.00
     - 5, 99.50
     - 5, 5.02, 0.07
     - 5, 94.24
   * - 10
     - 5, 9.87, 0.00
     - 5, 84.49
     - 5, 10.44, 7.05
     - 5, 87.27
   * - 50
     - 5, 50.09, 42.80
     - 5, 44.25
     - 5, 50.45, 47.10
     - 5, 47.26
   * - 90
     - 5, 90.12, 82.80
     - 0, 0.00
     - 5, 90.45, 87.10
     - 5, 7.25
   * - 95
     - 5, 96.81, 92.13
     - 0, 0.00
     - 5, 95.45, 92.06
     - 0, 0.00
   * - 97
     - 5, 100.00, 96.89
     - 0, 0.00
     - 5, 98.48, 95.80
     - 0, 0.00
   * - 98
     - 0, 100.00, 100.00
     - 0, 0.00
     - 5, 100.00, 98.53
     - 0, 0.00
   * - 99
     - 0, 100.00, 100.00
     - 0, 0.00
     - 5, 100.00, 100.00
     - 0, 0.00
   * - 99.25
     - 0, 100.00, 100.00
     - 0, 0.00
     - 0, 100.00, 100.00
     - 0, 0.00
   * - 99.5
     - 0, 100.00, 100.00
     - 0, 0.00
     - 0, 100.00, 100.00
     - 0, 0.00

Short pulses are either passed to all five segments or swallowed by all five, at both cases, and no
segment switched alone. lx follows the high side, late by the time that the clamped segments need to
take the 30 mA. At ss_hot_2v4 a 10 ns pulse turns on all five high-side segments for 9.87 ns, but
their gates only reach 1.27 V (1.13 V below vin) and lx stays on the low-side body diode at -0.82 V, so
the shortest pulse that moves lx lies between 10 and 50 ns there. Low gaps of 10 ns and shorter are
swallowed at ss_hot_2v4, and lx then sits on the body diode for the gap.

Of the two cases swept, only ff_cold_3v3 misses the dead-time row, with a 5 ns pulse. The high-side
gates cross their threshold one tap after another from 804.39 ns, but pwm falls at 805.3 ns, before
the last tap (``gp5`` crosses at 806.04 ns), so every segment turns off from its clamp level. ``gp5``
sits between 2.29 and 2.48 V (0.8 to 1.0 V below vin) from 806.3 to 809.2 ns. The low-side gate
``gn1`` rises through 0.6 V at 808.89 ns, and ``gp5`` only rises above vin - 0.6 V at 809.41 ns, so
the two switches overlap for 0.53 ns by the thresholds of the dead-time rows. lx climbs from -0.44 to
-0.07 V while the low side turns on. The low side starts once the high-side sense on ``gp5``
(``xsp_p``, ``xsp_n``) reports the segment off, so at this corner the sense trips while ``gp5`` still
sits at its turn-off clamp level. With the 40 ns pulse of the driver testbench the falling dead time
at the same corner is 1.02 ns, and the 10 ns pulse of the sweep does not overlap either, so the
overlap needs a pulse that ends while the taps are still turning on. The sweep saved no currents, so
the overlap current was not measured. The sweep was not run at ff_hot or in single-segment mode; the
overlap that occurs there is listed under ``driver_pulse_sweep`` in ``signoff/pending``.

Ground bounce against dead time
-------------------------------

The bounce testbench was run at tt with a patched copy of the driver, to see how the bounce ratio
depends on the dead time. The copy lives in the run folder (a copy of ``cells/`` with ``driver.sp``
changed), and the configuration's ``cells`` variable points the cell library at it::

    signoff sim benches/crossings.toml driver --corner tt -D cells=build/crossings/dead_long2/cells -j 1 --out build/crossings/driver_dead_long2
    signoff sim benches/crossings.toml bounce --corner tt --samples 0 -D cells=build/crossings/dead_long2/cells -j 1 --out build/crossings/bounce_dead_long
    signoff sim benches/crossings.toml driver --corner tt -D cells=build/crossings/dead_short_b/cells -j 1 --out build/crossings/driver_dead_short_b
    signoff sim benches/crossings.toml bounce --corner tt --samples 0 -D cells=build/crossings/dead_short_b/cells -j 1 --out build/crossings/bounce_dead_short

The product's driver is unchanged. Each dead time below is the driver testbench's figure at tt with the
same patched cell, and the unpatched figures are those of the sign-off run of e6e759d, whose driver,
stage and bounce testbench are unchanged since.

The long case lengthens the delay resistors after ``xh_go`` and ``xl_go`` (``xh_dr`` from 8 to 85 um,
``xl_dr`` from 8 to 100 um, rppd 0.5 um wide). A dead time of about 0.7 ns could not be reached
without an overlap. The delay RC is only a small part of the dead time, so even a one-square resistor
shortens it by 0.07 ns. The rest comes from the gate-sense inverters and the gates between them and the
switches. Moving the low-side sense (``xsn``) to trip early gains another 0.3 ns on the rising edge.
On the falling edge every change to the high-side sense (``xsp``) beyond a 1.5 times wider NMOS made
the sense trip while the high-side gate still sat at its clamp level, so both switches conducted. The
short case is therefore the shortest dead time without an overlap that was found.

.. list-table:: Driver patches tried at tt (driver testbench, schematic)
   :header-rows: 1

   * - Patch to the copy of the driver
     - Dead time, rising / falling (ns)
     - Used
   * - none
     - 1.74 / 1.44
     - sign-off run
   * - ``xh_dr`` and ``xl_dr`` 0.5 um long
     - 1.68 / 1.38
     -
   * - as above, ``xsn_n`` 1.2/0.45 um, ``xsn_p`` 8/0.4 um
     - 1.37 / 1.38
     -
   * - as above, ``xsp_n`` 0.6/0.8 um
     - 1.36 / 1.25
     - short case
   * - RC 0.5 um, ``xsn`` as in the short case, ``xsp_n`` 1.3/0.45 um
     - 1.37 / -0.82 (overlap)
     -
   * - RC 0.5 um, ``xsn_n`` 2/0.45 um, ``xsn_p`` 4/0.4 um, ``xsp_p`` 4/0.4 um, ``xsp_n`` 2/0.45 um
     - 1.40 / -1.40 (overlap)
     -
   * - RC 0.5 um, ``xsn`` as in the short case, ``xsp_p`` 2/0.4 um, ``xsp_n`` 4/0.45 um
     - 1.37 / -1.46 (overlap)
     -
   * - ``xh_dr`` and ``xl_dr`` 50 um long
     - 2.43 / 2.17
     -
   * - ``xh_dr`` 85 um, ``xl_dr`` 100 um long
     - 3.03 / 3.08
     - long case

.. list-table:: Bounce at tt, 50 mA unless marked (schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - Short case
     - Unpatched (sign-off run of e6e759d)
     - Long case
   * - Dead time, rising / falling edge (ns)
     - 0.7 to 3
     - 1.36 / 1.25
     - 1.74 / 1.44
     - 3.03 / 3.08
   * - Bounce ratio, worse edge (%)
     - at most 70
     - 58.0
     - 54.1
     - 51.1
   * - Bounce ratio, rising / falling edge (%)
     - rising at most 70
     - 44.7 / 58.0
     - 40.7 / 54.1
     - 31.0 / 51.1
   * - Die ground, five-segment mode, rising / falling (mV)
     -
     - 64.0 / 137.1
     - 60.9 / 134.4
     - 44.7 / 120.7
   * - Die ground, single-segment mode, rising / falling (mV)
     -
     - 143.2 / 236.4
     - 149.5 / 248.4
     - 144.2 / 236.1
   * - Bounce ratio at no load, rising / falling (%)
     -
     - 73.3 / 94.7
     - 64.2 / 71.0
     - 37.1 / 47.2
   * - Pulse widening found by the testbench, five / single-segment, 50 mA (ns)
     -
     - 9.61 / 7.20
     -
     - 12.32 / 9.63

The short case ran on commit 3484c6e and the long case on 70cba99, with the same testbench and
configuration. Both meet the bounce rows. A longer dead time lowers the bounce in five-segment mode,
mostly on the rising edge (60.9 to 44.7 mV), while single-segment mode moves less (149.5 to 144.2 mV),
so the ratio improves from 54.1 to 51.1 %. A shorter one raises it to 58.0 %. At no load the short
case gives 94.7 % on the falling edge (72.6 mV in five-segment mode against 76.7 mV in single-segment
mode), where the sign-off run gives 71.0 %. No-load ratios have no row. The testbench widens the pulse
to hold the inductor at the load current, and the long case needs 2.7 ns more of it than the short
case, because lx sits a diode drop below ground for the longer dead time.

Failed and skipped runs
-----------------------

.. list-table::
   :header-rows: 1

   * - Run
     - What happened
   * - ``loop_injection`` at ss_cold_3v3, 1000 and 1500 kHz, step cap 0.2 ns, commit d61aef0
     - Stopped at 4.378 us and 5.286 us with ``doAnalyses: TRAN: Timestep too small; time =
       4.37755e-06, timestep = 2.5e-22: trouble with node "vref"`` (the second at 5.28558e-06). This is
       the Newton run-away that the step caps of the converter testbenches hold off. Both frequencies
       ran to their end with a 0.15 ns cap, and the 500 and 750 kHz runs at 0.2 ns are kept.
   * - The rest of that command (ss_cold_3v3 at 2000 kHz, ff_hot_2v4 at 500 kHz)
     - The command ended after the two stops while these runs had only reached their operating point,
       and it printed nothing. The cause was not found. They were not repeated at 0.2 ns.
   * - ``loop_injection`` at ff_hot_2v4, 500 kHz, commit c6598ac (``build/crossings/injection_ff``)
     - The transient reached its end, but the command was stopped to drop its third frequency while
       ngspice was still writing the waveform, which ends at row 17195. The run was repeated in
       ``build/crossings/injection_ff3``.
   * - Figures of the 0.15 ns injection runs
     - The commands were stopped after the runs needed, to free cores, so signoff did not run the post
       script for every run. Where ``post.log`` is missing, the same command was run afterwards,
       outside the sign-off, in the run folder (``SIGNOFF_DIR=<run folder> SIGNOFF_FINJ=<Hz> python3
       -m measure.loop_injection``), and its output was kept under another name. The crossover script
       now reads ``post.log`` alone and fails on a run folder without it, so such an output must be
       written to ``post.log`` before the script is run again.
   * - ``loop_injection`` at ss_cold_3v3 2000 kHz, ff_hot_2v4 1000 kHz and ff_hot_2v4 near 250 kHz
     - Not run, to keep within the cores and time of these runs. The ss_cold_3v3 crossover is bracketed
       without 2000 kHz. The ff_hot_2v4 crossover lies below 500 kHz and is not measured.
   * - ``idle`` at ff_cold_3v3, commit 3484c6e
     - Stopped at 1.981 us of its 2 us with ``doAnalyses: TRAN: Timestep too small; time =
       1.98147e-06, timestep = 3.75e-22: trouble with node "vref"``, so the row has no figure there.
       It was repeated with ``idle_fine``, a copy of the idle testbench whose step cap is 0.2 ns
       instead of 0.3 ns (commit 78f8a9c, ``signoff sim benches/crossings.toml idle_fine --corner ff_cold_3v3 -j 1 --out
       build/crossings/idle_fine``). That run reached its end and gave 0.698 mA.
   * - ``startup`` at the crossings
     - Not run. A run takes about 25 CPU minutes, so the six crossings did not fit beside the other
       runs. The bias and the sawtooth start-up at the crossings are therefore not shown.
