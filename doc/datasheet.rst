Kolpa buck converter
====================

Kolpa converts a 2.4 to 3.3 V cell rail into 1.2 V at up to 50 mA at 10 MHz, for the digital core of a
wearable health patch, on IHP SG13G2 with sg13_hv devices only. The high-side and low-side switches are
split into five segments that switch 0.5 ns apart, and each high-side segment is held at a replica-biased
current while it commutes, so the current moves between the bond wires in five steps.

Every figure in this document comes from the schematic (transistor level, estimated wire loads), not
from an extracted layout. The driver and the power stage are drawn as one cell, ``power``
(``layout/power.py``, ``doc/power_layout.png``), which passes DRC and LVS, but its extracted dead time
is still too long, so the converter figures are not yet taken from its extraction. Each figure names
the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vin
     - supply
     - 2.4 to 3.3 V, power stage, driver and the 200 pF decoupling
   * - avin
     - supply
     - 2.4 to 3.3 V, controller (bias, amplifier, sawtooth, comparator)
   * - vlogic
     - supply
     - 1.2 V always-on logic rail
   * - vss
     - ground
     - die ground and substrate, one 1 nH bond wire to board ground (``gnd`` in the architecture)
   * - lx
     - output
     - switch node
   * - fb
     - input
     - output sense, top of the 2:1 divider
   * - vref
     - input
     - 0.6 V reference for IREF and the ramp thresholds
   * - vref_ss
     - input
     - soft-started 0.6 V reference for the error amplifier, ramped from 0 to 0.6 V in 20 us
   * - trim0 to trim4
     - input (vlogic)
     - IREF trim code, 16 is untrimmed
   * - en
     - input (vlogic)
     - enable, low holds both switches off and ``verr`` below VL
   * - stagger
     - input (vlogic)
     - 1 selects five-segment switching, 0 single-segment
   * - saw_clk
     - output (vlogic)
     - sawtooth period clock

Operating conditions
--------------------

The corners are tt (3.0 V, 27 C), ss_cold (ss devices, worst-case passives, 2.4 V, -20 C) and ff_hot
(ff devices, best-case passives, 3.3 V, 85 C), with vlogic at 1.2, 1.08 and 1.32 V. The output rows
are also run at 2.4 and 3.3 V at each corner. The board carries a 2.2 uH inductor with 150 mohm, a
2.2 uF capacitor with 10 mohm and 1 nH bond wires on vin and ground (``benches/board.sp``).

A faster soft-start is not supported: with an 8 us ramp the start-up overshoot exceeds 3 % and the
inrush overstresses the switches.

Figures
-------

The figures, their limits and the run that made them are in the results table of the README, which is kept as the one copy.

.. image:: steady_step.png

.. image:: bounce_ground.png

Not yet characterised
---------------------

The real-number model, its loop crossover and phase margin, the start-up after calibration and the
controller are not built yet. The drawn power cell does not yet meet the dead-time rows on its
extraction, so no figure here comes from it. Each open item is listed in ``signoff/pending``.
