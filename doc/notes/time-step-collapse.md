# Runs that stop with a time step too small

Some converter, sequencing and start-up runs stop with "Timestep too small", at a time that moves with every change of options, step limit or circuit. The same netlist and options stop at the same point every time, so CI is repeatable, but a harmless change to any block can move a stop into another run.

## Mechanism

The stop is a Newton iteration that runs away and then poisons every retry. Two facts combine:

- The kit's PSP MOS model is loaded as a compiled Verilog-A (OSDI) device, and its source has no `$limit` call, so nothing limits the voltage step that Newton takes at a MOS terminal. At a step that covers a whole regenerative event (a latch flipping, a comparator firing), the first Newton update throws nodes to tens or thousands of volts. The model then returns NaN at some device (a `log` or `sqrt` of a negative argument inside the model).
- After a rejected step, ngspice cuts the step and retries, but the OSDI devices read their terminal voltages from the last Newton iterate, not from the last accepted point. Once that iterate holds NaN or kilovolts, every retry starts from it, so the step is cut by 8 again and again until it is below the minimum.

This was found with a preloaded wrapper around the model's evaluation function that logs every evaluation with a floating-point invalid operation or a terminal beyond 5 V, together with the simulation time (run outside the sign-off, and not part of the project). In the sawtooth held at 1.45 V (bias and sawtooth alone, tt, 2 ns step limit), the last accepted point is 2.8879 us; the first attempt at 2.8899 us throws the latch and kick nodes to kilovolts, and every one of the 13 retries down to 2.5e-21 s sees only wild or NaN terminal voltages. The same log in the failing mismatch sample of the steady bench (tt, 2.4 V, seed 4, 0.25 ns limit, stop at 0.587 us) starts at the sawtooth's reset latch (`xnq3`, `xpq4`: `set` at -5.9 V and `qbn` at 18 V on the first iteration). In the sequencing bench at tt the first wild iterate is in the enable shifter as `vlogic` rises (`vin` at 24 V and `vss` at -21 V on the iteration). Excursions of the same kind that do not reach NaN recover, and a run at 3.0 V shows several of them in 30 us.

The node that ngspice names in the message is the first node of the deck, because every node is NaN by then. The node tells nothing about the cause.

## What helps

The only lever found is a smaller step at the events, so that Newton starts each event close to the answer. The trapezoidal rule's own error control does not shrink the step ahead of a latch event: in the sawtooth at 3.0 V with a 2 ns limit, the comparator, `set`, the latch, the kick and the switch all change state inside one 2 ns step.

| Bench | Setting | Result |
|---|---|---|
| sequencing | step limit 5 ns (before) | stops at 2.53 us at tt and ff_hot |
| sequencing | reltol 1e-4 | runs at tt and ff_hot, eight times the CPU time |
| sequencing | step limit 0.5 ns | runs at tt, ss_cold and ff_hot |
| steady, ff_hot 3.3 V | step limit 0.3 ns, KLU (before) | stops at 1.03 us |
| steady, ff_hot 3.3 V | step limit 0.25 ns, or no KLU, or reltol 5e-4 | each runs to its end |
| steady, all 16 runs | step limit 0.25 ns, KLU | mismatch sample 4 at tt 2.4 V stops at 0.587 us |
| steady, all 16 runs | step limit 0.2 ns, KLU | every run reaches its end |
| startup, tt | step limit 2 ns, 0.5 ns, 0.3 ns; reltol 1e-4; gear; chgtol 1e-15 | stops at 50, 82, 99, 48, 52 and 45 us |
| startup, ff_hot | step limit 2 ns, 0.5 ns, 0.3 ns, 0.2 ns; reltol 1e-4; gear | stops at 36, 62, 88, 95, 52 and 35 us |
| startup, tt and ss_cold | step limit 0.2 ns | runs to its end |
| startup, every corner | step limit 0.15 ns | runs to its end, 24 to 26 CPU minutes |
| sawtooth at 1.45 V | rshunt 1e9, cshunt 1e-15, gmin 1e-9, chgtol 1e-15 to 1e-17, itl4 3 to 6, no KLU | each stops within 55 us |
| sawtooth at 1.45 V | 40 or 100 fF on the latch outputs | stops at 12 us |
| sawtooth at 1.45 V | latch of two inverters with pull-down set and reset, no series stacks | stops at 30 us instead of 3 us, now at plain inverter outputs (`saw_clk`, `kick`, `set`) |
| steady and efficiency, clamp reference on vref, 1 pF from vref to the die ground | step limit 0.2 ns | 2 of 19 runs stop at node vref (ff_hot 3.3 V at 1.27 us, efficiency ff_hot at 0.56 us) |
| the same with 30 kohm and 2 pF between vref and the OTA | step limit 0.2 ns | 4 of 19 runs stop at node vref, ss_cold 3.3 V already at 0.11 us |
| the same, vref decoupled by 100 pF to board ground | step limit 0.2 ns, KLU | the ss_cold 3.3 V run passes 0.11 us in a 0.4 us trial, but mismatch sample 4 at tt 3.3 V stops at 0.10 us in the CI run |
| without the filter, 100 pF to board ground | step limit 0.2 ns, KLU | 3 of 5 trial runs stop at node vref (ff_hot 3.3 V at 1.11 us, tt 3.3 V at 0.55 us, sample 4 at 0.12 us) |
| sample 4 at tt 3.3 V, with and without the filter, 100 pF to board ground | step limit 0.2 ns, no KLU | both pass the stopping point in 0.4 us trials |
| efficiency, tt, no KLU (CI of a0a3774) | step limit 0.3 ns in the enabled run | stops at 0.864 us at node vref |
| sequencing, tt, no KLU (CI of a0a3774) | step limit 0.5 ns | stops at 3.130 us at node xbond.nv |
| efficiency, every corner, the CI decks of a0a3774 | step limit 0.2 ns | each runs to its end (74.7, 74.8 and 74.1 % at tt, ss_cold and ff_hot) |
| sequencing, every corner, the CI decks of a0a3774 | step limit 0.25 ns | each runs to its end, about 220 s each |
| efficiency, tt, with the found operating point and the clamp reference fix (CI of 5e1ef7a) | step limit 0.2 ns | stops at 1.857 us of its last pass at node vref |
| efficiency, every corner, the same deck | step limit 0.15 ns | each runs to its end (75.16, 75.25 and 74.30 % at tt, ss_cold and ff_hot) |
| steady of 3c7d148 (shorter runs), mismatch sample 2 at tt 3.3 V | step limit 0.2 ns | stops at 1.0988 us of its first run |
| the same, first run at 0.15 ns | step limit 0.15 ns in the first run, 0.2 ns after | runs to its end (doc/notes/steady-bench-cost.md) |
| the same bench in the sign-off (commit 3fb34f9), ss_cold 3.3 V | step limit 0.15 ns in the first run, 0.2 ns after | stops at 1.8127 us of its second run, at node vref, in a fresh-clone `.ci/run` of 998cf51 that was then stopped; the CI of 998cf51 ended SIGNOFF FAIL on its spec check |
| steady, all 16 runs | step limit 0.15 ns in all three runs | every run reaches its end (fresh-clone `.ci/run` of 4d124a2) |
| start-up, one copy, ff_hot | step limit 0.3 and 0.2 ns | stops at 76.9 and 93.4 us of the slow ramp |
| start-up, one copy, every corner | step limit 0.25 ns | runs to its end (doc/notes/startup-bench-cost.md) |
| plain stage beside the power path, tt | step limit 0.04 to 0.2 ns, trtol 7 | stops at its first hard turn-on, 0.5336 us |
| plain stage and power path, every corner | step limit 0.1 ns, trtol 1 | runs to its end (doc/notes/bounce-bench-cost.md) |

The two stops of the CI of a0a3774 were traced with the same evaluation log. In the efficiency run the first wild iterate is again the sawtooth's reset latch (`xpq3`, `xpq4` at 7.6 V, then 19 V on the next attempt), and within that attempt the whole die moves by about 25 V and the iterate reaches 1.5e7 V before the model returns NaN. In the sequencing run it starts at the floating stack nodes of the clamp sinks and pull-ups in the high-side segments (`xsf1`/`xsf2`, `xpd1`/`xpd2`, `xdn1`/`xdn2` at -7 to -41 V). Neither involves the clamp reference or the vref pin: vref is named because it is the first node that ngspice checks. The clamp reference changed the circuit, which moved the stops, as any change can.

The latch experiments show that the run-away is not tied to one node or one gate form, so the circuit was left as it was and the step limits carry the fix. The Newton loop in the ngspice source (`niiter.c`) also raises every iteration limit below 100 to 100, so a diverging attempt always runs long enough to reach NaN, and `itl4` is no lever.

Earlier settings tried on the steady run, with the same outcome: gear with reltol 1e-3, step limits of 0.2, 0.3 and 0.5 ns, `itl4` of 50 and 100, `gmin` 1e-10, `trtol` 3, `xmu` 0.45, 100 pF on the reference pins and wire loads on the floating stack nodes of the sawtooth latch and trim DAC.

## Fix and open items

The steady bench limits its step to 0.15 ns in all three runs, the efficiency bench to 0.15 ns, the sequencing bench to 0.25 ns, the start-up bench to 0.25 ns, and the bounce and plain benches to 0.1 ns with trtol 1. Every run of the sign-off reached its end with these limits in the CI run named in the README. The cost is CPU time, given for each bench in the README. Each limit is a margin found by trial, not a bound, so a change to any block can move a stop into a run again; such a run then needs a smaller limit in its bench. A lasting cure needs either a simulator that restarts a rejected step from the last accepted point, or a MOS model with voltage limiting.
