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
``signoff/crossings.toml``, which holds the cases below, the same cells, options and benches as the
sign-off configuration, and rows with exactly the limits of the sign-off rows that they copy. The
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

    signoff sim signoff/crossings.toml ea_loop iref_loop driver \
        --corner ss_hot_2v4,ss_hot_3v3,ff_hot_2v4,ff_cold_3v3,ss_cold_bcs,ff_hot_wcs -j 1 --out build/crossings/blocks

These ran on commit d61aef0. The limits are those of the sign-off rows. A figure outside its limit is
marked "missed".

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

The error amplifier, its network and the reference-current loop keep more than 25 degrees above their
limit in every case, and ``verr`` sits inside the ramp. The driver misses three rows, at the two ends
of its speed range. These are listed here to be mended in the driver, and the cell is unchanged:

- ss_hot_2v4, tap spacing and rising dead time. The printed tap times show every one of the 16
  spacings (four per edge) between 0.719 and 0.767 ns, so the whole chain is slow rather than one tap.
  The sign-off corner ss_cold (same transistors, passives and supply at -20 C) gives 0.646 to 0.693 ns,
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
frequencies that bracket 0 dB, in log frequency. Run::

    signoff sim signoff/crossings.toml loop_injection --corner ss_cold_3v3 --at finj=1e6,1.5e6,2e6 -j 1 --out build/crossings/injection_ss
    signoff sim signoff/crossings.toml loop_injection --corner ff_hot_2v4 --at finj=0.5e6,0.75e6,1e6 -j 1 --out build/crossings/injection_ff
    python3 -m measure.loop_crossover build/crossings/injection_0p2 build/crossings/injection_ss build/crossings/injection_ff

The 2 mV amplitude keeps ``verr`` within about 70 mV of its operating point near the crossover, well
inside the 0.3 V ramp, and the printed low and high ``verr`` show it. The run also prints the mean
output and its drift over the window, so you can see that the converter has settled.
