# Design failures

## Trim input had no headroom
A pfet_01v8 diode at 10 uA needs 1.1 to 1.2 V source-gate (|Vth| is about 1.05 V at tt and 1.13 V at ss_cold), which puts the follower drain below its 0.5 V source at ss_cold. Fix: the input diode closes through a source follower (M3) from iin to the mirror gate line, so iin sits above the gate line.

## Trim diode loop oscillated at 16 MHz
Closing the diode through M3 made a two-pole loop (iin and the gate line). The reference chain ran in a 16 MHz relaxation oscillation and the first function run read 4 LSB of error. Fix: 15 pF of MOS capacitance at iin makes that pole dominant, and 40 uA in the buffer keeps the gate-line pole above it; the local loop measures 81 to 82 deg of phase margin at tt, ss_cold and ff_hot (hand AC runs with the loop broken at the buffer gate).

## Gate-line buffer pushed the input cascode into triode
An nfet_01v8_lvt buffer with its source near 1 V needs about 0.7 V of gate-source voltage, so iin rose to the input cascode's source and the input and output legs saw different drain voltages. Fix: a native nfet_03v3_nvt buffer.

## Replica and mirror legs ran at other current densities
The kit's models shift the threshold with total device width: a unit-width replica (W = 22.4 um, nf = 16) ran 15% off 16 unit devices of 1.4 um, and pfet legs of 0.5 um ran three times the density of 31 um devices, which made the trim steps 2 to 4 times too large. Fix: the VBN replica, the VBC copy and the VL sink are repeated unit devices, and the trim mirror is built from one 16 um unit (the binary legs as repeated instances, the input and fixed legs as m copies).

## Unit Monte Carlo lands on a false operating point
Some samples solve code 0 into a state with hundreds of uA in the array. The .nodeset on the bias nodes did not remove it (one of 30 samples still failed at ss_cold, trim 0). Open: the row stands in signoff/pending.
