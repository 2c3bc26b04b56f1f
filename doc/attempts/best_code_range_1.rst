Best code on the drawn core, attempt 1
======================================

The inductors were swept on the drawn 120 um core with `signoff sim signoff/pohtrimswitch.toml sparam` at typ, slow_hot, fast_hot and slow_cold on scratch copies, 2026-12-23: L4 from 84 to 126 pH, L3 from 95 to 145 pH and L5 from 90 to 125 pH. The slow corners stayed at code 0 or 1 while fast_hot reached code 15, a spread of more than 11 codes. At the settings that moved the slow corners, ANT return loss in Tx mode fell below 10 dB at code 0 (6.5 to 9.9 dB). The row stayed missed.
