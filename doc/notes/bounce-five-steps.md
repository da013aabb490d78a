# Edge current in five steps

The landed stage met the bounce ratio nowhere at 50 mA (90.7 % rising at tt, 93.1 % falling at ff_hot, schematic, CI run of 2026-12-23). Its waveforms showed lx held on the low side's body diode until the first high-side segment was released to full drive, so the inductor current moved in one hard step in both modes. Four faults were behind it.

| Fault | Cause | Fix |
|---|---|---|
| Slow clamp entry | The replica was 1/8.4 of the switch, so its sink moved the 1.5 pF gate in about 2 ns, and the timed kick that helped overshot to 13 mA at tt | Replica a third of the switch with a 1.7 mA sink, and a 150 fF cap from the inverted input that takes the gate part of the way to its threshold |
| Clamp reference | The sinks mirrored the constant-gm bias, whose clamp currents spread from 5.8 to 18.4 mA, and the 1 um reference diode against the 5 to 10 um sink fingers added about 10 % over corners | vref over 30 kohm of rppd in an OTA loop inside the stage, copied five times into one 10 um finger of the same geometry as the sinks (ratio within 1 % over corners) |
| Turn-off order | Each segment entered its turn-off clamp on its own tap and left it about 4 ns later, so the last segments were still entering when the first ones released and lx fell at a release | Every segment enters the turn-off clamp on the first tap, and each is released on its own tap after a second, 2 ns delay chain, so the five releases move the current one after another |
| Bench | The open-loop PWM let the inductor current drift, so the modes were compared at different edge currents (`doc/notes/bounce-bench-inductor-drift.md`) | Pulse widening searched per case, edges read in the fourth period |

## Attempts

The ratios below are five-segment over single-segment mode at 50 mA (rising / falling edge), from copies of the bounce bench with current probes in each high-side segment, on the schematic. Every attempt after the first used the corrected bench.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | landed stage, first-period window (CI run of 2026-12-23) | 90.7 / 79.5 | 43.5 / 74.0 | 84.4 / 93.1 |
| 2 | replica 1/2 of the switch, kick cap, turn-off on own tap, constant-gm reference | 64 / 88 | 33 / 114 | 65 / 116 |
| 3 | turn-off on the first tap, vref over rppd with a 1 um diode | 63 / 64 | 40 / 52 | 64 / 73 |
| 4 | 10 um reference finger, replica 1/3, 2.0 mA turn-on sink | 62 / 61 | 52 / 50 | 75 / 58 |
| 5 | 1.7 mA turn-on sink | 40 / 54 | 43 / 48 | 56 / 55 |
| 5, as landed | 30 kohm and 2 pF before the reference OTA (CI run of e6e759d) | 40.7 / 54.1 | 52.0 / 50.8 | 54.7 / 54.9 |

Between the CI runs of 3f4e08e and e6e759d, which differ in the vref filter and in the converter benches' solver and decoupling, the ss_cold single-segment rising edge fell from 108.5 to 90.4 mV while the five-segment one stayed at 47 mV, so the ss_cold rising ratio went from 43 to 52 %. The cause of that change was not traced.

A 1.9 mA sink gave 54 / 59, 39 / 48 and 74 / 60. The rising-edge ratio at ff_hot is the sensitive one, and most of its change comes from single-segment mode. When the turn-on clamp carries less than the edge current, the rest of it moves when the segments are released. In single-segment mode all five release together, so that remainder is one hard step, and the single-segment figure rises. Part of the gain from attempt 4 to attempt 5 is therefore in the denominator. The five-segment figures themselves fell from 74 to 60 mV at tt and from 98 to 87 mV at ff_hot on the rising edge, and moved by less than 6 mV on the falling edge. The plain single-switch stage is the comparison that this effect can't flatter, and the README sets the five-segment figures against it.

## Clamp currents

Each segment's current just before lx moves, in five-segment mode at 50 mA, attempt 5:

| Corner | Edge current rising / falling (mA) | Turn-on clamp (mA) | Turn-off clamp (mA) |
|---|---|---|---|
| tt | 32.3 / 66.9 | 6.2 to 6.3 | 13.7 to 15.4 |
| ss_cold | 34.1 / 62.9 | 3.8 to 3.9 | 10.3 to 12.7 |
| ff_hot | 30.9 / 66.7 | 6.0 to 7.4 | 11.1 to 16.0 |

The architecture asks for 1.0 to 1.25 times a fifth of the edge current at every corner. The turn-on clamp gives 0.96 to 0.98 of a fifth at tt, 0.56 to 0.57 at ss_cold and 0.97 to 1.20 at ff_hot. The turn-off clamp gives 1.02 to 1.15 at tt, 0.82 to 1.01 at ss_cold and 0.83 to 1.20 at ff_hot, so its low end misses at ss_cold and ff_hot as well. The reference itself spreads by -8.5 % and +10 %. The rest of the spread is in the replica and in vbn, which moves by 40 to 70 mV at each edge while the sinks switch. At ss_cold the five turn-on clamps carry about 57 % of the rising-edge current, so lx stays on the body diode until the first release, and the rest moves in the five staggered releases. This window is not met, and it stands in `signoff/pending` under `clamp_window`.

`doc/bounce_edges.png` shows lx and the five channel currents at both edges at each corner in five-segment mode at 50 mA. `doc/edges.py` made it by rerunning that case from the bench's own deck, at the widening that the bench had found, for the `signoff sim` runs of the bounce bench made just before the CI run of this design (40.8 / 53.9 % at tt, 43.4 / 48.7 % at ss_cold, 56.1 / 54.4 % at ff_hot). At tt and ss_cold it shows the missing margin of the turn-on clamp: lx stays on the body diode until segment 1 is released, and segment 1 then carries a spike of about 60 mA (tt) and 53 mA (ss_cold), the rest of the edge current plus the charge of lx. At ff_hot lx rises before the first release, and a smaller spike at that release finishes the lx swing.
