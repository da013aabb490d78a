# Clamp reference: amplifier output without headroom

In the clamp reference the follower's gate must sit at vref plus an NMOS threshold with body effect, because the follower's source is at 0.6 V and its bulk on the substrate. That is about 1.4 to 1.5 V. With the wells of the input pair on its tail, the tail sat one PMOS source-gate voltage above the 0.6 V input, at 1.49 to 1.56 V, so the feedback device of the pair had 0.07 to 0.10 V across it and ran in triode. The amplifier then had no gain left, and the loop did not hold vref across the 30 kohm: rtop sat near 0.49 V at every corner, and the sink reference carried 83 uA instead of 100 uA at tt. The clamp currents were low by the same 18 %.

The wells of the pair are now on vin, as in the error amplifier (note "Error amplifier: stuck high at 0 V common mode"). Body effect lifts the tail by about 0.4 V. The follower is 40 um wide instead of 8 um, which lowers its gate by about 0.1 V. The feedback device now has 0.30 V (ss_cold) to 0.65 V (ff_hot) across it, and the tail source keeps 0.59 V at ss_cold. The remaining error of 7 to 8 mV (1.3 %) is the amplifier's finite gain.

| Corner | rtop before (V) | loop gain at 10 Hz before (dB) | rtop after (V) | loop gain at 10 Hz after (dB) | sink reference after (uA) |
|---|---|---|---|---|---|
| tt | 0.4925 | -11.4 | 0.5925 | 33.3 | 100.1 |
| ss_cold | 0.4890 | -13.8 | 0.5916 | 30.3 | 91.3 |
| ff_hot | 0.4924 | -9.5 | 0.5930 | 32.6 | 110.2 |

Every figure is from the schematic. The figures after the fix come from `signoff sim signoff/kolpa.toml clamp_reference_loop clamp_reference_startup --corner tt,ss_cold,ff_hot -j 2` on commit 85f6a75. The figures before it come from the same loop bench run on the cell of commit 3523d88, where the bench stops at its check that rtop lies within 30 mV of vref, so the loop gain was read with that check removed. The start-up bench on that cell gave 83.25 uA at tt.

The loop bench now fails whenever rtop misses vref by 30 mV or more, so a loss of headroom can't pass as a stable loop.
