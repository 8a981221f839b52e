# hyst_cmp: offset above 5 mV with kit mismatch

## Symptom

Four mismatch draws of the `hyst_cmp` bench at tt (schematic, seeds 1 to 4) give offsets of -1.4, -7.6, 4.9 and -3.8 mV, which is about 5 mV for one sigma. The limit is 5 mV for three sigma. This is not fixed yet.

## Cause

The cross-coupled pair is nearly as strong as the diode pair, so the net load is small and the current mismatch of all four load devices appears directly at the input. The loads and the input pair were also kept small to meet the 10 ns delay at ss_cold.

| Input pair | Loads | Offsets, seeds 2 to 4 (mV) | Delay at ss_cold (ns) |
|---|---|---|---|
| W 6 L 0.5 | W 4 L 0.5 | -12.2, 7.6, -5.8 | 7.2 |
| W 12 L 1 | W 4 L 0.5 | -10.0, 6.0, -4.3 | 11.9 |
| W 12 L 1 | W 2 L 1 | -6.7, 4.2, -3.2 | 12.8 |
| W 8 L 0.75 (kept) | W 2 L 1 | -7.6, 4.9, -3.8 | 9.9 |

Narrow, long loads lower the load transconductance for the same gate area and helped most. A larger input pair helps less and costs delay through its drain capacitance.

## Next step

Isolate the input pair drain capacitance from the gain node (a folded or cascoded first stage) so that both the pair and the loads can grow, or add a preamplifier. A trim is the fallback.
