Best code on the drawn core, attempt 2
======================================

The bank unit was varied on the drawn core with the same sparam bench at typ, slow_hot and fast_hot on scratch copies, 2026-12-23: a 2.05 um plate on the extracted bank, and a 25 um or two-finger switch on the schematic bank. The larger plate put every corner at code 0, because each on unit then adds more loss. The wider or two-finger switch moved typ and fast_hot to code 15 while slow_hot stayed at 4 to 11. The row stayed missed.
