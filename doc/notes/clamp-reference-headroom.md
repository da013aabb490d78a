# Clamp reference: amplifier output without headroom

In the clamp reference the follower's gate must sit at vref plus an NMOS threshold with body effect, because the follower's source is at 0.6 V and its bulk on the substrate. That is about 1.4 to 1.5 V. With the wells of the input pair on its tail, the tail sat one PMOS source-gate voltage above the 0.6 V input, at 1.49 to 1.56 V, so the feedback device of the pair had 0.07 to 0.10 V across it and ran in triode. The amplifier then had no gain left, and the loop did not hold vref across the 30 kohm. rtop sat near 0.49 V at every corner, and the sink reference carried 83 uA at tt instead of the 100 uA that the cell was drawn for. The current was then set by the difference of a PMOS and an NMOS threshold, which the three locked corners move together. A skewed process corner or mismatch can move them apart, and neither was run on the old cell.

## Fix

The wells of the pair are now on vin, as in the error amplifier (note "Error amplifier: stuck high at 0 V common mode"). Body effect lifts the tail by about 0.4 V. The follower is 40 um wide instead of 8 um, which lowers its gate by about 0.1 V. The feedback device now keeps 0.3 V (ss_cold) to 0.65 V (ff_hot) across it, and the tail source 0.59 V at ss_cold. The remaining error of 7 to 8 mV (1.3 %) is the amplifier's finite gain.

With the loop working and 30 kohm, the reference rose to the drawn 100 uA (91 to 110 uA over the corners), and the sinks, which copy it, by about the same 20 %. The bounce ratio then rose at ff_hot to 77.4 % on the rising edge, against at most 70 %, because the sinks and the bounce figures had been set with the 83 uA that the reference really gave. The resistor is therefore 36 kohm (two units of 18 kohm), which keeps vbn within about 1 mV of its old value at every locked corner.

| Corner | rtop before (V) | loop gain at 10 Hz before (dB) | rtop after (V) | loop gain at 10 Hz after (dB) | vbn before / after (V) | sink reference after (uA) |
|---|---|---|---|---|---|---|
| tt | 0.4925 | -11.4 | 0.5927 | 33.5 | 0.8580 / 0.8584 | 83.6 |
| ss_cold | 0.4890 | -13.8 | 0.5918 | 30.9 | 0.9274 / 0.9284 | 76.2 |
| ff_hot | 0.4924 | -9.5 | 0.5933 | 32.7 | 0.7865 / 0.7872 | 92.0 |

Every figure is from the schematic. rtop, the loop gain and vbn are taken at the operating point of the loop bench, and the sink reference after the fix is the diode current at the end of the start-up bench. The figures after the fix come from `signoff sim signoff/kolpa.toml bounce clamp_reference_loop clamp_reference_startup sequencing_reference --corner tt,ss_cold,ff_hot --samples 0 -j 2` on commit f0cb8c1. The figures before it come from the loop bench on the cell of commit 3523d88, where the bench stops at its check that rtop lies within 30 mV of vref, so the loop gain was read with that check removed. The figures with 30 kohm come from `signoff sim signoff/kolpa.toml clamp_reference_loop clamp_reference_startup sequencing_reference --corner tt,ss_cold,ff_hot -j 2` and `signoff sim signoff/kolpa.toml bounce sequencing --corner tt,ss_cold,ff_hot --samples 0 -j 2` on commit 85f6a75.

| Corner | bounce ratio rising / falling, 30 kohm (%) | five-segment rising / falling, 30 kohm (mV) | bounce ratio rising / falling, 36 kohm (%) | five-segment rising / falling, 36 kohm (mV) |
|---|---|---|---|---|
| tt | 56.0 / 58.6 | 72.0 / 131.5 | 40.7 / 54.8 | 61.1 / 134.3 |
| ss_cold | 48.3 / 48.0 | 43.3 / 87.2 | 43.5 / 48.1 | 46.6 / 92.1 |
| ff_hot | 77.4 / 61.3 | 96.1 / 154.5 | 56.5 / 54.7 | 87.4 / 146.0 |

The 100 uA that the cell was drawn for can come back together with a new sizing of the sinks, once the clamp window is worked on.

The loop bench fails whenever rtop misses vref by 30 mV or more, so a loss of headroom can't pass as a stable loop.
