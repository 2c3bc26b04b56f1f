* ANT drive of the track-and-hold benches

* Amplitudes at antn through 25 ohm for the live levels of code 0 (413.5 mV) and of the fused
* code 8 in the whole-circuit trim run at typ. The same drive is kept at the other corners, where
* the detector sets the level as it does in the whole circuit.
.param ant_amp=0.2615
.param ant_amp_fuse=0.255
