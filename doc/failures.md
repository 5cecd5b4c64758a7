# Design failures

## Trim input had no headroom
A pfet_01v8 diode at 10 uA needs 1.1 to 1.2 V source-gate (|Vth| is about 1.05 V at tt and 1.13 V at ss_cold), which puts the follower drain below its 0.5 V source at ss_cold. Fix: the input diode closes through a source follower (M3) from iin to the mirror gate line, so iin sits above the gate line.

## Trim diode loop oscillated at 16 MHz
Closing the diode through M3 made a two-pole loop (iin and the gate line). The reference chain ran in a 16 MHz relaxation oscillation and the first function run read 4 LSB of error. Fix: 15 pF of MOS capacitance at iin makes that pole dominant, and 40 uA in the buffer keeps the gate-line pole above it; the local loop measures 81 to 82 deg of phase margin at tt, ss_cold and ff_hot (hand AC runs with the loop broken at the buffer gate).

## Gate-line buffer pushed the input cascode into triode
An nfet_01v8_lvt buffer with its source near 1 V needs about 0.7 V of gate-source voltage, so iin rose to the input cascode's source and the input and output legs saw different drain voltages. Fix: a native nfet_03v3_nvt buffer.

## Replica and mirror legs ran at other current densities
The kit's models shift the threshold with total device width: a unit-width replica (W = 22.4 um, nf = 16) ran 15% off 16 unit devices of 1.4 um, and pfet legs of 0.5 um ran three times the density of 31 um devices, which made the trim steps 2 to 4 times too large. Fix: the VBN replica, the VBC copy and the VL sink are repeated unit devices, and the trim mirror is built from one 16 um unit (the binary legs as repeated instances, the input and fixed legs as m copies).

## Simulator setup made most of the first misses
The first whole sign-off ran with `bypass=1` in the spice options and let ngspice take several threads. Bypass skips device evaluations whose terminals moved little, so the reference loops wandered by millivolts while the array switched: function_typical read 0.436 LSB, settling 88.7 ns, and the trim at ff_hot picked a code one step off. Several threads made reruns of the same deck differ. Fix: no bypass option, and `set num_threads=1` through the spice init of the configuration and at the top of every control block. With that alone, function at tt reads 0.017 LSB and settling at tt 32.7 ns (`signoff sim signoff/sadtrim.toml function --corner tt` and `step --corner tt`, 2026-12-22, on the tree of commit a725a9c).

## Unit Monte Carlo landed on a false operating point
Some samples solved code 0 into a second DC state of the reference chain (VBN near 1.64 V, VBC at 0.90 V, tens of mA in the array). A .nodeset on the bias nodes did not remove it. The state came from the solver setup above: with no bypass and one thread every sample reaches the working state. Fix: the setup, and every bench now checks VBN, VBC and the full scale against a working window (sadtrim.measure.check_bias and check_full_scale) and fails with a clear error outside it, so a false state can no longer give a figure.

## Power deck gave no figure
The deck computed its figure from .param values inside the control block, which ngspice does not see there. Fix: the deck writes the supply powers as waveforms (`v(avdd)*i(vavdd)`), and the post script averages them over the 32 sine periods.

## Function run cut its last code
The transient stopped at 5.05 us, before the settled sample of the last sine code at 5.095 us. Fix: it runs to 5.2 us.

## Ramp figures refused the preroll and the held last code
The stimulus holds code 0 for two periods before the ramp, so the ramp post saw code 0 three times and refused the ramp. Once that was fixed, the first ramp run at tt still gave 257 samples, because the pins hold code 255 after the ramp and the run to 26 us took one more settled sample of it. Fix: the post keeps exactly the 256 samples after the preroll, and the run stops at 25.95 us.

## Trim legs lost their switches at low supply
At 1.62 V, slow and cold, the full scale at trim 31 fell to 120.1 uA against 137.5 uA at 1.8 V (-12.7%), and at trim 16 by 9%. The binary legs were switched in the drain by nfet_01v8 passes with the gate at avdd and the source at VBN, about 0.8 V. With the body effect that left well under a threshold of drive, so the legs' drain nodes rose to avdd and the legs stopped. Fix: each leg switch is a 4 um pfet_01v8 driven from an inverter on its trim pin, which has the whole gate line below it to work with. The change from 1.62 to 1.98 V at trim 31 is now 0.16% at ss_cold. Both figures are from DC operating points of the reference chain, bias, array and loads at code 255 (hand decks on the kit's ss, res-high and cap-high models at -20 C, before and after the change).

## Unit device had no matching margin
With the simulator setup repaired, the unit read 0.93% at ss_cold and trim 0. We aimed at 0.8% at most. The kit bins nfet_01v8 only up to L = 20 um, so a longer single device has no model. Attempts, each `signoff sim signoff/sadtrim.toml unit --corner ss_cold --samples 30 --at trim=0` on a copy of the tree, with the replicas in the bias resized alike:
1. One device of W = 2, L = 20 (40 um2): 0.79%. It meets the aim by 1%, which the 13% spread of a 30-sample estimate does not support.
2. Two devices of W = 1.4, L = 18 in series (50 um2, L = 36): 0.46%. The VBN gate load doubles, and start-up at ss_cold and 85 C took 16.3 us against a design target of 16 us.
3. Two devices of W = 1.0, L = 18 in series: the higher overdrive pushed VBN to 0.93 V at trim 0, only 0.17 V under VBC, and every sample failed the bias window check.
4. Two devices of W = 1.4, L = 12 in series (34 um2): 0.72%, with start-up at 9.2 us.
Fix: two devices of W = 1.4, L = 15 in series (42 um2). That gives 0.59% at ss_cold and trim 0, and start-up at ss_cold takes 11.5 us at -20 C and 12.8 us at 85 C (`signoff sim signoff/sadtrim.toml unit --corner ss_cold --samples 30 --at trim=0` and `startup --corner ss_cold` on commit 7dced8d's tree). The VL sink went from 20 to 10 single devices, which keeps its current near 10 uA at the higher VBN.

## Extracted array slowed the whole-circuit runs
Magic's extraction of the drawn array holds about 3,000 coupling capacitors under 0.1 fF, 34 fF of its 8.9 pF. With it, a 15-period function run at tt took 114 s of CPU against 97 s with the schematic array and estimated wire loads, and the first function run on it at tt ran past its 7 minutes. The tiny couplings make stiff nodes, and the run needed 24% more Newton iterations. Fix: scripts/lump_caps.py grounds each coupling under 0.1 fF from both of its nets, so every net keeps its total capacitance, and the macro benches simulate that netlist. With the ramp's tolerance below, the same 15-period run took 92 s with every coupling and 58 s without the small ones, and its settled samples moved by 0.0011 LSB (hand runs of the deck that `signoff sim` wrote, on the tree of commit fbb0277).

## Ramp runs overran the time budget
Once the unit became a series pair, the six ramp runs took 114 minutes in the spec check on the schematic (summed run times with every core busy), and an estimate from those run times put the whole sign-off with the extracted array near 250 CPU minutes against 200. Fix: the ramp deck alone sets reltol = 2e-3 and a 10 ns step limit, which took a fifth off a 15-period run. Its settled samples moved by 0.00003 LSB at tt, 0.0045 LSB at ss_cold and 0.0005 LSB at ff_hot against the default tolerance, while reltol = 5e-3 broke the run (15 LSB of error), so we went no further. With this and the grounded couplings below, the whole CI run of commit e9fd98f took 176 minutes of user CPU time.

## Planted cascode fault stopped acting
The planted circuit fault wired one unary cell's cascode gate to VBN in the array's netlist. Once the benches simulate the extracted array, a change to the array's schematic no longer reaches them, and it would only fail LVS. Fix: the planted circuit fault is now a latch that drives its switch gates the wrong way round (tests/faults/latch_outputs_swapped.patch), in the latch bank that stays schematic, still aimed at function_typical. The array's own planted fault is a layout slip, caught by LVS.

## Decoder outputs raced through the retiming latches
The first model bench run at tt (`signoff sim signoff/sadtrim.toml model --corner tt`, 2026-12-22, with the synthesised logic) read 16 LSB of INL disagreement. At codes 151, 159, 183 and 207 one cell showed the state of the next or the previous code, while the samples of the ramp and function benches, which step the code by one or jump between segment ends, were clean. Each latch opens its master on the rising clk edge, the same edge that launches the register's new code, and its slave closes on that edge too. In a rerun of that stretch with a 0.1 ns step limit, b3 from the logic crossed mid-rail 0.3 ns after clk at the macro pin and only about 0.1 ns after the latch's ckb, so whether a new bit got through the closing slave depended on the mismatch draw and the time steps. Fix: the logic's SDC asks for the outputs to hold 0.5 ns after the rising edge (`set_output_delay -min -0.5`). The flow's hold repair meets it at the fast corner with 14 delay gates on the outputs, and its hold slack row now covers the latch interface. The ports are left unbuffered, since the 28 port buffers of the first routed netlist only added transistors to every whole-circuit run. In hand transistor runs of the first microsecond of the model bench's fit codes on 2026-12-23 (0.05 ns step limit, seed 1, the 0.5 ns netlist that commit e5419a2 builds), the first logic output now changes at least 415 ps (ff_hot), 549 ps (tt) and 555 ps (ss_cold) after the latches' ckb has crossed mid-rail. A hold of 1 ns needed 28 delay gates and made a function run at tt take 445 s against 356 s, so we kept 0.5 ns. The setup side has over 40 ns of slack, because the latches take the code on the falling edge, 50 ns later.

## Latches flipped between time steps
To save time we first gave the model bench the ramp's reltol of 2e-3 and 10 ns step limit. At ff_hot the latches whose bit was about to change then flipped at the start of the rising clk edge, before their clocks or inputs had moved, and at tt two unary cells turned off at the step from code 240 to 255 (`signoff sim signoff/sadtrim.toml model` at ff_hot and tt, with the routed logic). With the default tolerance ss_cold and tt were clean, but ff_hot still flipped. Trapezoidal integration alone cleared one ff_hot sample and not the other. A node of a holding latch that jumps within one 0.2 ns step while its inputs stand still is the solver converging into the other state, and the same deck with a 0.05 ns step limit kept every latch. Fix: the model deck alone sets trapezoidal integration and trtol = 1, which kept every latch in both failing windows with gear or trap (hand reruns of the first 620 ns of ff_hot seed 2 on 2026-12-23, on the tree committed as 3615a66) and costs 1.7 times the time points. The other whole-circuit benches keep the configuration's gear and default trtol. Their settled samples would show a flipped latch as an error of one cell, and none has shown one.

## Routed logic pushed CI past its aim
With the logic placed and routed, its 3 clock-tree buffers and the delay gates of the hold repair enter every whole-circuit run. Hand reruns of the function deck at tt took 445 s with a 1 ns hold (28 delay gates) and 356 s with 0.5 ns (14 gates). Between the CI runs of commits e9fd98f (synthesised netlist) and e5419a2 (routed, 0.5 ns), the longest function run went from 5.0 to 6.9 minutes and the six ramp runs from 89.5 to 113 CPU minutes. With the model bench and its planted fault, the CI run of commit e5419a2 took 44 min 52 s and 263 CPU minutes against an aim of 30 minutes. Not fixed: the 0.5 ns hold keeps 0.4 ns of margin at the latches, and the model fault must rerun its row at every corner and seed.
