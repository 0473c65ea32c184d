# Crossings

The specification's corners pair slow transistors with high passives and cold, and fast transistors with low passives and the high supply. Each block's shortest bench was also run at the crossings that the ranges allow, on the extracted core, with `make crossings` (configuration benches/crossings.toml, which adds these corners to signoff/terdiv.toml). The run was made on this design after the last change to the core (hold pair 24/12) and gave the figures below. The converter and counter are covered by the divider at select 15, the DAC by the bias deck, the core by the sensitivity deck and the calibration in every deck.

| Crossing | Process, supply, temperature, passives | Calibrated code | Sensitivity by 4 / by 5 (mV) | Divider, select 15 | r, m, d (bias) |
|---|---|---|---|---|---|
| ss_cold_high | ss, 1.98 V, -40 C, high | 7 | 13.75 / 17.5 | 271 | 1.560, 3.9 %, 16.6 % |
| ff_hot_low | ff, 1.62 V, 125 C, low | 6 | 81.25 / 88.75 | 271 | 1.595, 4.0 %, 16.7 % |
| ff_hot_high | ff, 1.98 V, 125 C, low | 5 | 77.5 / 85 | 271 | 1.598, 4.0 %, 16.7 % |
| ss_hot_lowrc | ss, 1.62 V, 125 C, low | 5 | 81.25 / 88.75 | 271 | 1.558, 3.9 %, 16.6 % |
| ss_cold_lowrc | ss, 1.62 V, -40 C, low | 6 | 43.75 / 47.5 | 271 | 1.558, 3.9 %, 16.6 % |
| ff_cold_highrc | ff, 1.98 V, -40 C, high | 8 | 13.75 / 17.5 | 271 | 1.599, 4.1 %, 16.7 % |
| ff_hot_highrc | ff, 1.62 V, 125 C, high | 9 | 17.5 / 25 | 271 | 1.601, 4.0 %, 16.7 % |

Every crossing divides 2.7 GHz by 271 and meets the specification's 110 mV sensitivity limit. The calibrated code stays at 9 or less here, and at 10 or less at every end of the drift runs below.

The drift bench, which sets its own temperature and supply at the four ends, was run with both passive corners at each process. The specification's corners give tt nominal, ss with high passives (ss_hot) and ff with low passives (ff_cold), and the crossings add the rest:

| Crossing | Codes at the four ends (cold 1.62 V, cold 1.98 V, hot 1.62 V, hot 1.98 V) | Drift rows |
|---|---|---|
| tt, high passives | 9, 7, 9, 7 | 12 of 12 met |
| tt, low passives | 6, 5, 5, 4 | 12 of 12 met |
| ss, low passives | 6, 5, 5, 4 | 12 of 12 met |
| ff, high passives | 10, 8, 9, 8 | 12 of 12 met |

## Failure found and mended

The first run of the crossings, with a hold pair of 16/8 in the latches, missed the 110 mV sensitivity limit at 125 C with low passives and at ff, 125 C (126 to 141 mV), because a weak clock let the loop divide by 3 (doc/failures.md, race-through at 125 C with low resistance). The hold pair is now 24/12, and the run above is of that design. The sensitivity rows run in CI only at the specification's corners, where the limit is met, so the crossing case stays a recorded run: signoff's `at` sets a deck parameter, temperature or supply, not the passive corner that the case needs.
