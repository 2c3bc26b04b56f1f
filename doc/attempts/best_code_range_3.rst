Best code on the drawn core, attempt 3
======================================

M3 and each M4 unit were drawn at 70 and 90 um, and L4 was swept from 100 to 126 pH, with the same sparam bench at typ, slow_hot and fast_hot on scratch copies, 2026-12-23. An ideal 20 fF was also added at and taken from ANT at typ. The code of best ANT return loss moved with each change, and the lowest-loss code stayed at 0, because each on unit of the bank adds 0.02 to 0.04 dB of loss, more than the match that it restores. The row stayed missed, with code 0 as its best figure.
