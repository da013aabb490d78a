# Inductor current drifts in the open-loop bounce bench

Moving the bounce window to the fourth period showed that the bench no longer measured the edges it was meant to. The PWM source ran open loop at 1.2 V / vdd of the period, and the stage loses the dead time and the clamped intervals from every lx pulse, so the inductor current fell period by period. In a copy of the bench with current probes, run at tt with the landed stage, the inductor current at the fourth rising PWM edge had fallen from the precharged 33.6 mA to 16.4 mA in five-segment mode and to 26.8 mA in single-segment mode. The two modes were therefore compared at different edge currents, and neither at the 34 and 66 mA of the design.

A single correction of the width from the first two periods did not hold, because the first period differs from the rest (the low side is not yet armed) and the current relaxes towards a level that depends on the width.

Fix: each case of the bounce and plain benches searches a widening of the PWM pulse by the secant rule, in up to four runs of four periods, until the mean inductor current over the fourth period is within 1.5 mA of the load. The edges are read in that period. Each case prints its mean current and widening (`bounce_five_load_inductor_ma`, `bounce_five_load_widening_ns` and the like), so a case that did not settle can be seen in the log.
