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
Magic's extraction of the drawn array holds about 3,000 coupling capacitors under 0.1 fF, 34 fF of its 8.9 pF. With it, a 15-period function run at tt took 114 s of CPU against 97 s with the schematic array and estimated wire loads, and the first function run on it at tt ran past its 7 minutes. The tiny couplings make stiff nodes, and the run needed 24% more Newton iterations. Fix: scripts/lump_caps.py grounds each coupling under 0.1 fF from both of its nets, so every net keeps its total capacitance, and the macro benches simulate that netlist. With the ramp's tolerance below, the same 15-period run took 92 s with every coupling and 58 s without the small ones, and its settled samples moved by 0.0011 LSB (runs outside CI of the deck that `signoff sim` wrote, on the tree of commit fbb0277).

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

## Latch hold rested on delay gates at one supply
The 0.5 ns hold that the retiming latches need was met by 14 delay gates that the flow's hold repair put on the logic outputs, timed on dvdd alone. The latches' slaves close on avdd, and with avdd at 1.62 V and dvdd at 1.98 V the logic runs about a third faster while the latch clock does not, so the margin was expected to shrink to 0.2 to 0.3 ns. It had never been measured there. Fix: the register's clock tree is built of clkdlybuf4s50_1 cells (CTS_BUF_LIST in synth/config.mk), so the clock reaches the flops 0.70 ns (fast Liberty corner) to 1.92 ns (slow) after the pin, and the outputs launch well after the slaves close. The setup side gives this up easily, since the latches capture 50 ns later. The flow's repair steps are off, so a shortfall can no longer be patched with delay gates and shows in the hold slack row instead. The SDC now asks the outputs to hold 0.8 ns after the clk pin, because the slaves close up to 0.27 ns after it (ss_cold, avdd 1.62 V) and the margin must be 0.5 ns beyond that. The flow's hold slack is 0.115 ns against that requirement.

The function bench now measures the margin from its own waveforms, from the later of ck rising and ckb falling through mid-rail to the first departure of any latch input from its rail by a tenth of dvdd (sadtrim.measure.hold_margin), and the project's rows latch_hold, latch_hold_split_fast_logic and latch_hold_split_slow_logic hold it to 0.5 ns. These runs of `signoff sim signoff/sadtrim.toml function --corner C --at dvdd=V` were made on the netlist of commit dbfdea6, before the two bench changes below:

| Corner | avdd | dvdd | Slaves close after the pin | First input move after the pin | Margin |
|---|---|---|---|---|---|
| tt | 1.8 V | 1.8 V | 0.16 ns | 0.98 ns | 0.82 ns |
| ss_cold | 1.62 V | 1.62 V | 0.27 ns | 1.62 ns | 1.35 ns |
| ss_cold | 1.62 V | 1.98 V | 0.19 ns | 0.92 ns | 0.73 ns |
| ff_hot | 1.98 V | 1.98 V | 0.12 ns | 0.73 ns | 0.60 ns |
| ff_hot | 1.98 V | 1.62 V | 0.16 ns | 1.06 ns | 0.89 ns |

The least margin is at ff_hot with equal supplies, where both sides are fast, and not at a split pairing. A rerun of the first 0.85 us at ff_hot and 1.98 V with a 0.05 ns step limit read 0.601 ns, against 0.600 ns from the bench's own steps over the same stretch.

The model bench at the two split pairings (`signoff sim signoff/sadtrim.toml model --corner ss_cold --at dvdd=1.98` and `--corner ff_hot --at dvdd=1.62`, both seeds, commit 45dfaf2) met its rows: at ss_cold with dvdd at 1.98 V, model_inl 0.0048 to 0.0075 LSB and sfdr 66.1 to 67.3 dB, with switch delays spread over 261 to 275 ps; at ff_hot with dvdd at 1.62 V, model_inl 0.0056 to 0.0063 LSB and sfdr 67.2 to 67.3 dB, spread 125 to 132 ps.

## Extracted array ran slower than its schematic
In the profile of the function run below, the same run with the array's schematic in place of its extraction took 24% less analysis time, with the same 705 devices and nearly the same time points and Newton iterations, but 1,410 fewer equations. Magic writes no nrd or nrs, and the kit's nfet_01v8 then defaults both to 0.14/W squares, which puts a resistor and an inner node on the drain and on the source of every device. That is about 10 ohm against a unit's megohms and 2 ohm against a switch's kilohms, while xschem writes nrd = nrs = 0 on every device of the schematics. Fix: scripts/lump_caps.py now also writes nrd=0 nrs=0 on the devices of the simulated extraction, which took 13% off the 15-period function run (86.0 s against 98.5 s, run side by side). Against the netlist before it, the settled samples of that run moved by up to 0.059 LSB, all of it a gain change of 0.02% (the largest error from the endpoint line stayed at 0.0074 LSB), sigma/mean of the unit at ss_cold and trim 0 went from 0.39414% to 0.39419%, and settling at ss_cold and 85 C stayed at 37.168 ns (the step deck with its 0.5 ns limit).

## A latch flipped in the trim bench at ff
With the new clock tree, the trim bench at ff_hot read full scale 6.2% low at 1.98 V (trim code 5, 27 C). At code 0 the ammeter read 8.0 uA, 16 units, because the master of latch 14 jumped from one state to the other within a single 0.15 ns step just before the rising clk edge at 250 ns, with its clock, input and neighbours all still. The same deck with a 0.02 ns step limit, or with trtol = 1 or 3, kept the latch (code 0 read 0.38 nA), while trapezoidal steps at the default trtol flipped every latch. It is the solver landing in the latch's other state, as in the model bench before, and the default solver in place of KLU and the array netlist without the change above flipped it too. Fix: the trim decks set trtol = 3, which costs about 40% more time points in those short decks and gave the same figures as before at tt (0.2607%) and ss_cold (0.2248%), and 0.079% at ff_hot (`signoff sim signoff/sadtrim.toml trim` on the tree of commit a160586). The other whole-circuit benches keep the default trtol, to keep the sign-off within its CPU time. A flip there shows as one cell of error in the settled samples of the function and ramp benches, while the step, power and start-up benches would not show it as plainly.

## Sign-off did not fit a two-core machine
The CI run of commit e5419a2 took 263 CPU minutes, and a two-core machine has at most 240 in the 120 minutes that CI may take. We profiled the function run at tt to see where the time goes. Each variant below is the deck that `signoff sim signoff/sadtrim.toml function --corner tt` wrote, cut to 15 periods (1.55 us) with `rusage all` added, and rerun outside CI under signoff's start-up file (SPICE_USERINIT_DIR at its spice folder). Time points, iterations and equations are exact, but the analysis time moves by up to a third with the load on the machine, so only runs made side by side are compared (each group below ran together).

| Variant | Analysis | Time points (rejected) | Newton iterations | Equations |
|---|---|---|---|---|
| routed logic of commit e5419a2, extracted array | 129.0 s | 3,622 (789) | 14,276 | 9,350 |
| the 14 delay gates replaced by wires | 109.2 s | 3,187 (637) | 12,445 | 8,748 |
| the 3 clkbuf_8 of the clock tree replaced by wires | 112.6 s | 3,219 (672) | 12,582 | 9,047 |
| the array's schematic in place of its extraction | 98.5 s | 3,597 (776) | 14,170 | 7,940 |
| routed logic of commit e5419a2, extracted array | 98.5 s | 3,622 (789) | 14,276 | 9,350 |
| clock tree of delay buffers, no delay gates | 91.8 s | 4,055 (952) | 15,750 | 8,560 |
| extraction with nrd = nrs = 0 | 86.0 s | 3,654 (809) | 14,280 | 7,940 |
| both | 82.8 s | 4,070 (968) | 15,805 | 7,150 |

Four points follow. The time is device evaluation, three quarters of it, at about four Newton iterations a time point with a fifth of the points rejected. The cost of a block is its devices times the time points that its edges add: the array holds 705 devices, the latch bank 502, the logic 520 before and 372 after, the reference, trim and bias 180, and the bench's kit buffers 60. The delay gates and the clock tree each added about 12% of the time points, about 28 a clock period each, because their slow edges keep the step short after the rising edge. The clock tree of delay buffers that now makes the hold adds about as many time points as the delay gates and the old tree together (26 more a period after the rising edge and 12 more after the falling edge, against the netlist without delay gates), since it spreads the logic's activity over 1.5 ns instead of 0.7 ns, but the 148 devices that it removes pay for that. And the extraction's default drain and source resistance cost more than the whole logic (above).

What each step of the repair saved, against the CI run of commit e5419a2:

| Step | Measured on | Saving |
|---|---|---|
| clock tree of delay buffers in place of delay gates | function at tt, 15 periods, side by side | 7% of every whole-circuit run |
| nrd = nrs = 0 on the simulated extraction | the same | 10% more |
| function deck with a 10 ns step limit | the same, side by side with its 2 ns | 13% of each function run, settled samples within 0.0006 LSB and hold margin within 1 ps at tt |
| model fault aimed at the project's row sfdr_typical | run count | 2 model runs in place of 6, since a mismatch row takes two samples or more |
| unit decks by alter on one load | 30 samples each, identical figures | about a fifth of each unit run (6.0 s to 4.9 s at tt), less than the two thirds hoped for, since each reset cost about 0.5 s and each operating point still takes about 1 s of gmin stepping |
| step deck with a 0.5 ns step limit in place of 0.25 ns | step at tt and ss_cold | a third of each step run, settling within 0.08 ns (1 ns read 0.4 ns short and was not kept) |
| start-up deck with a 100 ns step limit in place of 10 ns | startup at tt and ss_cold | a quarter of each run, within 0.09 us |
| trim decks with a 10 ns step limit, then trtol = 3 | trim at every corner | the step limit saved a fifth, and trtol = 3 (above) costs more than that back |
| CI takes no more simulation jobs than cores | | the other configuration runs on two jobs beside six |

Two things were tried and not kept: a 10 ns step limit in the power deck saved nothing, and the ramp's reltol = 2e-3 in the function deck took a quarter off but moved the hold margin by 12 ps, more than a tenth of its 0.1 ns margin at ff_hot. The split-supply rows add two function runs. The CI run of commit a160586 took 221 CPU minutes (216 user and 5.5 system) and 43 min 5 s on 8 cores, with six simulation jobs, against 263 before (README, simulation time).

That misses 200 CPU minutes by 21. In that run the ramp took 86 CPU minutes (113 before), the model 30 (25.5), function 22.6 for five runs, the unit benches 29.7 (36.1), start-up 11.1, step 8.9, trim 8.7 and power 4.8, read from the run folders' file times. Two more changes were made after it and are not yet measured by a whole CI run: the unit decks skip the direct Newton attempt (`.option noopiter`, 0.4 s of a 4.0 s run, with identical sigma/mean at tt for 30 samples), and CI runs the main configuration on half the cores of a large machine, because the same function deck took 98.5 s beside three other runs and 129 s beside eight. What is left for the next step is the ramp, whose six runs are two fifths of the whole, and the unit benches, where each sample still solves three operating points from scratch.

## The transistor spectrum read several dB under its ideal codes

A near-Nyquist record on transistors first read 3.5 dB under the SFDR of its own codes (55.5 dB against 58.9 dB, a 128-sample tone at tt in a deck made from the power bench of commit 82bf134, run outside CI), while its settled samples matched the codes within 0.01 dB and the model put itself 0.2 dB under them. Two things made that gap. The record started after a preroll at code 0, so its first period carried a step of 140 LSB in place of the step from its last sample, and that one period's missing charge spread over every bin. The rest was real and linear: after each code change the output lacks charge in proportion to the step, because the 4 kOhm loads settle with the bench's 1 pF and the macro's own capacitance (about 5 ns) behind the switch delay (about 0.6 ns). A regression of the missing charge of every period on the cells that changed left 0.026 LSB rms, with the same delay on and off within 0.02 ns, and near Nyquist the term takes about 11% off the tone (1.1 dB) but adds no spur.

The model's switch timing came from the crossing of the gates, 0.4 to 0.6 ns, and so missed nine tenths of that charge. The model bench now fits each cell's delay, and one difference between turning on and off, to the charge that the output lacks after every code change of its fit and check parts, and its transistor record starts after its own last two samples, as a tone that repeats does. The gate crossings are still measured, for the spread of the switch edges. In runs outside CI on the nominal die (with the 2 ns step limit of the time) the model's SFDR for the 128-sample record then came within 0.02 to 0.11 dB of the transistors' at tt, ss_cold and ff_hot, and its period means within 0.045 LSB rms. A comparison of step settings on the same record at tt found that the configuration's gear steps put the period means up to 0.28 LSB off a run with trapezoidal steps at 1 ns and reltol 1e-4, an error that grows with the code step, while trapezoidal steps under a 10 ns limit stayed within 0.0084 LSB at an eighth less time than under 2 ns. The model deck keeps trapezoidal steps and now takes the 10 ns limit.

The ideal codes of so short a record have an SFDR of only 59 to 62 dB, depending on the tone's phase, because the rounding error gathers into a few bins. We chose the phase with the best floor, 61.9 dB, so that the record can show the 60 dB that the transistors reach (60.6 to 61.0 dB over the corners in those runs). The 4096-sample record of the model has a floor of 67.4 dB.

The CI run of commit 4cc9172, which adds the two 128-sample tone runs, took 294 CPU minutes and 81 min wall on 8 cores with four simulation jobs. The tone runs account for about 30 CPU minutes of the rise over 221, and the unit decks' gmin steps (27% of each unit run, outputs byte-identical over 36 runs) and the model deck's 10 ns step limit should have saved about 12. The run folders put each ramp run near 21 minutes against 14 before, which is not explained yet.

## Ramp spent its time on logic edges
The CI run of commit 4cc9172 took 294 CPU minutes, and the six runs of the whole-circuit ramp were the largest part. Run outside CI on 2026-12-23 (`signoff sim signoff/sadtrim.toml ramp --corner tt --samples 2`, tree of commit 2942688, with other runs beside it), a ramp run took 1,326 CPU seconds, so the six came to about 130 CPU minutes. A 40-period cut of that deck with `rusage all` took 7,045 time points (1,811 of them rejected) and 31,324 Newton iterations in 231 s. Of the 127 accepted points a period, 81% fell within 2 ns after a clk edge, where the clock tree, register, decoder and latches switch, while the output only has to settle once a period. The same cut without the dummy gates of the latch bank took 7,009 points, so that change of commit 4cc9172 did not make the ramp slower. Trapezoidal steps took 4,728 points and a quarter off the time, but were not kept, because trapezoidal steps at the default trtol flipped latches in the trim bench.

We first tried a DC sweep of the code. Every point of it fell back to gmin stepping, even a sweep that kept the same code, so that deck took 446 s a sample, and the sweep was dropped.

Fix: the ramp bench now simulates the reference chain, bias, extracted array and loads, with the switch gates driven from the code pins at avdd or VL through 1 kOhm, as the latch drivers hold them once settled (benches/switch_gates.spice). It keeps the 10 MS/s codes, the 1 pF loads and the sample 95 ns into each period, and takes about 60 s a run. The function bench still runs the whole signal path at every corner, and the model bench does so on the ramp's corners and seeds. Two checks were run outside CI on 2026-12-23. With mismatch off, the old whole-circuit ramp (tree of commit 2942688) and the new bench agree code by code within 0.0027 LSB of INL and 0.0007 LSB of DNL at tt, ss_cold and ff_hot, against a tenth of the rows' margins of 0.065 LSB. With mismatch on, the two decks draw different dies, because the draws follow the order of the netlist's devices. On the new deck's own die (tt, seed 1), a DC sweep and the transient's settled samples give DNL 0.0293 and 0.0294 LSB and INL 0.0628 and 0.0632 LSB.

The CI run of commit 2de5a3c, the first with this bench, took 183 CPU minutes and 54 min 14 s wall on 8 cores, against 294 for commit 4cc9172. Its six ramp runs took about 6 CPU minutes in all, and its worst DNL and INL were 0.038 and 0.074 LSB (ss_cold).

## SFDR instances did not see the simulated cells
The sfdr rows drew their 100 instances around a die whose cells were all set to the fitted mean unit, so every systematic cell error of the transistor run was dropped before the draw. A fitted die with decoder bits b2 and b3 crossed (4 LSB of INL, 39.3 dB on its own) and a correct die both gave 66.75 dB on the locked row, and so did a die with cell 3 weak by 10% (0.78 LSB, 55.0 dB on its own). The planted crossed-bits fault was caught only by a project row on the fitted die itself.

Fix: the model bench runs the fit part a second time in the same ngspice session, after `alterparam mc_mm_switch=0` and a reset, and the instances are drawn around that die without mismatch, with the switch delays of the fitted die. A run without mismatch (the tone runs) is already that die and skips the extra part. The bench fails if the second fit returns the first one's weights, which is what an alterparam that did not act would give. In `signoff sim signoff/sadtrim.toml model --corner tt --samples 2 --at tone_samples=0` on 2026-12-24 the die without mismatch of both seeds' runs equalled, weight for weight, the fitted die of the run without mismatch that the same command made. ngspice refused the first try, `alterparam MC_MM_SWITCH=0`, with "parameter not found", because it stores parameter names in lower case. The crossed-bits fault now fails the row sfdr_typical, the typical-corner copy of the locked row, and the project's row die_sfdr holds the fitted die's own SFDR at every corner and seed. test_model shows both dies on the model alone: crossed bits bring the level that 90 instances meet to 39.3 dB, and cell 3 weak by 10% brings it from 66.7 dB to 54.9 dB, which still meets the specification's 50 dB, as the die's own 55.0 dB does. Cell 3 weak by 20% gives 49.2 dB and fails.

## Transistor tone record was a figure of its rounding
The 128-sample transistor record took the phase that gave its ideal codes the best SFDR of 400 phases (61.9 dB, where the median phase gives 59.5 dB). The transistors, the model and the ideal codes then shared every spur, so the tone_model_error row compared three spectra of one rounding pattern. A model with no cells and no delays read within the row's 3 dB, and a third harmonic at -62 dBc that the model lacked moved the figure by only 1.6 dB.

Fix: the model bench now compares the records themselves. The figure is the largest bin of the transistors' period means less the model's record of the same codes and die, against the tone, and the tone bin's own share is printed apart. The rounding cancels in that difference, so the record is now 15 cycles in 32 samples, taken half a sample after the sine's zero crossings so that no code rounds from exactly half a step. The transistors' own figure is the largest spur that they add to their codes, the record less the straight line through its codes with the tone bin left out, and replaces tone_transistor_sfdr. The SFDR of the record and of its ideal codes (51.95 dB for 32 samples) are still printed. On the transistor record at tt a model without its delays reads -17.6 dBc, all of it in the tone bin, and test_model holds such a model, and one that lacks a -62 dBc third harmonic of the transistors, above the row's -65 dBc.

Runs of `signoff sim signoff/sadtrim.toml model --corner tt,ss_cold --samples 0` on 2026-12-24, nominal die:

| Corner | Model error | Tone bin | Added spur | Model's own spur | Transistor SFDR | Ideal codes |
|---|---|---|---|---|---|---|
| tt | -68.9 dBc (third harmonic) | -73.2 dBc | -72.9 dBc | -73.5 dBc | 51.47 dB | 51.95 dB |
| ss_cold | -75.7 dBc (tone bin) | -75.7 dBc | -72.7 dBc | -72.3 dBc | 51.41 dB | 51.95 dB |

The added spur sits close to the model's own because most of it is the rounding error passed through the settling delay, which a straight line through the codes cannot hold. A delay of 5.8 ns in every cell alone gives about -73.6 dBc on this record (test_model). The 128-sample record of the old bench, rerun at tt the same day with the same figures, read -68.0 dBc for the model error, also at the third harmonic's bin, and -72.9 dBc of added spur. The tone part went from about 10 to about 2.5 minutes of a run, with other runs beside it. In the CI run of commit afc09fe the two tone runs took 15.0 minutes by their folders' file times, against 25 for the two 128-sample runs of commit 2de5a3c, so the saving falls short of the half that we aimed at. Most of a tone run is now its fit and check parts, which every model run has.

## The flow's hold slack did not bound the transistors
The flow reports 0.115 ns of hold slack against the SDC's 0.8 ns and so puts the earliest decoder output (b0) 0.915 ns after the clk edge at its fast corner (ff_n40C_1v95). The function bench sees the first latch input leave its rail 0.724 ns after the clk pin at ff_hot and 0.680 ns at ff, -20 C, dvdd 1.98 V and avdd 1.62 V, the fast cold split, where no run had been made. There the margin read 0.550 ns, the least of every case, and the project's rows latch_hold_fast_cold_split and function_fast_cold_split now hold that run.

Most of the gap is in the cells. At the Liberty's own conditions (ff, -40 C, 1.95 V, routed wire caps and a 5 fF load) the kit's transistor netlists of clkdlybuf4s50_1 and dfrtp_1 reach b0 in 0.829 ns, against 0.947 ns from ff_n40C_1v95 (0.031 ns on each of the two clock buffers with their wires, 0.049 ns on clk-to-Q). The bench then leaves out the routed wires, which the flow's SPICE netlist does not carry (0.086 ns), and loads each output with one latch input in place of 5 fF (0.024 ns). The early derate, the drive cell's share of the clock edge, the step from 1.95 to 1.98 V and the 10% threshold of the bench move the figure by 0.057, 0.025, 0.019 and 0.016 ns. The two checks also ask for different things. The SDC holds every output until 0.8 ns after the pin, from the slowest slave closing (0.274 ns at ss_cold) plus 0.5 ns, while on a fast die the slaves close 0.132 ns after the pin. Added up, the bench's margin above its 0.5 ns comes to 0.115 - 0.235 + 0.168 = 0.048 ns, against 0.050 ns measured. The flow's hold slack is therefore a check of the clock tree's construction and not of the margin, and the latch_hold rows of the function bench are the check that counts. The SDC value stays at 0.8 ns, and the project's row latch_slave_close holds the slowest closing under the 0.3 ns that it assumes.

Runs of 2026-12-24: `signoff sim signoff/sadtrim.toml function --corner C --at dvdd=V` at tt, ss_cold, ff_hot and ss_cold with dvdd 1.98 V, `signoff sim signoff/sadtrim.toml function --corner ff_hot --at temp=-20 --at vdd=1.62 --at dvdd=1.98`, OpenSTA on the routed database with its SPEF at both Liberty corners, and ngspice decks of the routed clock tree and register on the kit's cell netlists at a 5 ps step limit, which agreed with the function bench's 10 ns step limit within 10 ps. The missing wire capacitance of the logic netlist is one of the wire loads that the schematic parts still lack (design review, RV14).

| Run | Slaves close | First input move (10%) | Margin |
|---|---|---|---|
| tt, 1.8 V both, 27 C | 0.165 ns | 0.979 ns | 0.815 ns |
| ss_cold, 1.62 V both, -20 C | 0.274 ns | 1.620 ns | 1.354 ns |
| ss_cold, avdd 1.62 V, dvdd 1.98 V | 0.190 ns | 0.922 ns | 0.735 ns |
| ff_hot, 1.98 V both, 85 C | 0.126 ns | 0.724 ns | 0.599 ns |
| ff, -20 C, avdd 1.62 V, dvdd 1.98 V | 0.132 ns | 0.680 ns | 0.550 ns |

## Gate levels read as a missing unit prefix
The first clean-clone CI run with the switch_gate_level rows (commit afc09fe) failed them, because signoff took 0.016 mV against a 3 mV limit for a figure printed without its prefix. The gates do settle some 10 uV from their rails, so the function bench now lists gate_level_mv under as_printed, and the rows met in the next run (commit adc65b1). The limit stays at a few mV, which is what the ramp bench's stand-in needs.

## Sign-off back over 200 CPU minutes
The CI run of commit adc65b1 took 207 CPU minutes, and the run of commit afc09fe before it, with the same simulations and figures, took 187. Against the run of commit 2de5a3c (183), the six mismatch model runs grew from 31 to 46 minutes with the fit of the die without mismatch, the function runs from 34 to 40 with the fast cold split, and the two tone runs fell from 25 to 14 with the 32-sample record. A third run, of commit ef14f79 with the same simulations, took 178.5. The budget was met there, but by less than the spread between runs, so it stood in signoff/pending until the run below. The die without mismatch is the same for both seeds of a corner and for the tone run, so the plainest saving would be one such fit a corner, but the benches share no results, and we have not found another yet.

Fix: the function deck now takes trapezoidal steps, with trtol=1 as in the model deck. We reran outside CI, side by side, the decks that `signoff sim signoff/sadtrim.toml function` wrote on the tree of commit 62c9b7a (2026-12-24), with and without the option:

| Run | Gear (CPU s) | Trapezoidal (CPU s) | Largest error | Hold margin |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 451 | 315 | 0.00722 to 0.00760 LSB | 0.8150 to 0.8097 ns |
| fast cold split | 431 | 309 | 0.00957 to 0.00970 LSB | 0.5500 to 0.5520 ns |

The six runs of `signoff sim signoff/sadtrim.toml function -j 4` with the option took 29.5 minutes by their folders' file times, against 38.3 for the same runs in the CI run of commit ef14f79. Against that run the largest error moved by at most 0.00057 LSB (ss_cold, both pairings), the hold margins by -17 ps at ss_cold (1.354 to 1.337 ns), -6 ps at the fast logic split, -6 ps at the slow logic split, -4 ps at ff_hot and +2 ps at the fast cold split, the slave closing by at most 1.3 ps and the settled gates by at most 2 uV. To see which solver is nearer the truth where the margin is least, the first 1.55 us at the fast cold split ran with trapezoidal steps, reltol = 1e-4 and a 0.02 ns step limit (32 CPU minutes). Against it, gear read every clock edge's margin 0.9 to 6.1 ps under and the least margin of the stretch 5.3 ps under, while trapezoidal steps read from 1.6 ps under to 9.7 ps over and the least margin 0.2 ps under. The settled samples of the stretch stayed within 0.00044 LSB (gear) and 0.00032 LSB (trapezoidal) of that run. The hold rows therefore read up to about 10 ps high at one edge, a fifth of the 50 ps by which the fast cold split meets its 0.5 ns; the least margin, which is what the rows hold, came within a picosecond. On this deck trtol did not move the time points at all (1 and 2 with trapezoidal steps, 1, 3 and the default with gear), so the time steps here are set by the Newton iterations and the step limit, not by the truncation error.

The clean-clone CI run of commit 3ad0cb1, with this change, took 178.4 CPU minutes and 57 min 53 s wall, and its function runs 30.3 minutes by their folders' file times against 38.3 in the run of commit ef14f79. Most other benches took up to a fifth longer than in that run with the same decks (model 54.3 against 51.9 minutes, step 11.5 against 9.8, trim 11.0 against 9.0, and the two model runs of the crossed-bits fault 14.3 against 10.9), so the whole came to the same 178.4 against 178.5. The budget is met in that run, with 21 minutes to spare, and the row has left signoff/pending; the spread between runs of the same simulations (178.5 to 207) is larger than that, so a slow machine can still take the sign-off past 200.

Tried and not kept: the same option in the start-up deck took about 40% longer (196 against 136 CPU s at ff_hot and -20 C, 160 against 115 at tt and 85 C), and in the step deck, whose 0.5 ns step limit sets its time points, it saved nothing (152 CPU s either way at ff_hot and -20 C).

## Main job ran twice
Once the fast cold split rows bound temperature and avdd as well as dvdd, `signoff sim signoff/sadtrim.toml function --corner tt --at dvdd=1.8` made two runs, the second at -20 C and 1.62 V (2026-12-24). `make run` now gives dvdd, avdd and the temperature, and makes exactly one run.

## Trim legs leaked through their off switches at ff
The drain switches of the five binary trim legs were PMOS of W 4 and L 0.15. With the gate at avdd an off switch still passed about 15 nA at ff and 85 C, 0.13 of a unit leg, so every off leg added to the trim output and the carries were too large. The new trim_steps bench, which solves the reference chain and bias at every trim code, read the carry from 15 to 16 as 1.80 mean steps and the step from 0 to 1 as 0.79 at ff, 85 C, 1.98 V and typical resistors (a `signoff sim` run outside CI, 2026-12-24). The switches now have L 0.5, and the same run reads every step from 0.989 to 1.004 mean steps. With the sign-off corners the rows trim_step_min and trim_step_max read 0.983 to 1.005 at tt, ss_cold and ff_hot (`signoff sim ... trim_steps`, 2026-12-24). A first try swept the trim code inside the loop bench, by an op a code after alterparam and reset and then by a DC sweep, but the loop bench's operating points fell into gmin and source stepping and one run took 3.5 minutes, so the bench is a deck of its own on the unit decks' solver settings, 32 operating points in about 4 s.

## Trim kept codes it never checked
The production trim solved a straight line through codes 8 and 24, measured the solved code and at most one neighbour, and returned a code without comparing it with anything. A NaN, a dead ammeter (0 A) or an infinite reading at that step still gave a code. A die with leg 4 worth half its weight was left at code 17 (-3.9%) while codes 12 and 20 read 0.0%, and a die whose line put the target at code 31.6 was rejected although code 31 read -0.8%. Now every reading must be a finite, positive current, the solved code is clamped to 0 to 31 and measured, the trim steps one code at a time towards the target while the measured error falls, and a die is rejected (trim.Rejected, naming its best code and error) only when its best measured code misses 2%. The half-weight die ends at code 20 after seven measurements. The trim spread summary also reported the worst error by whichever of two equal magnitudes came first, so reversing the dies could flip its sign; it now reports the positive one.

## Trim spread trimmed at the corner's temperature
scripts/trim_spread.py set the trim supply but not the temperature, so ss_cold trimmed at -20 C and ff_hot at 85 C, while production trims at 27 C. It now passes temp=27 with the supply and checks that every run deck holds `.temp 27`. doc/trim_spread.md was written again from `make trim-spread` at 27 C on 2026-12-24, with the L 0.5 trim-leg switches: every die trimmed within 2%, worst +0.87% at ff_hot, where the run at 85 C had given +1.0%.

## Unit decks with the off gates at VL
Moving the off level of the block benches' switch gates from 0 V to VL left every unit, unit-block and array-block figure unchanged within the printed digits (runs outside CI on the same array and seeds at tt, 2026-12-24), but the schematic unit deck then failed gmin stepping in 40 of 60 runs at tt and fell back to source stepping, up to 88 s a run, past the bench's one-minute bound. The unit decks now start outp and outn at vdd - 0.25 V, and unit_schematic keeps ngspice's default operating-point steps (worst 10 s a run), while unit keeps the fast gmin steps, which fail nowhere there.

## Latches held a random code until the first clock
rst_n reset only the input register, so the 19 retiming latches kept whatever state the operating point or the supply ramp gave them until the first falling clk edge. In the function run at tt the operating point left 13 of the 19 cells on, and the output sat at +0.32 V instead of code 0's -0.51 V for the first 100 ns (`signoff sim signoff/sadtrim.toml function --corner tt`, 2026-12-24).

Fix: rst_n now reaches the latch bank through sadtrim_rstshift, an avdd inverter that reads the dvdd-level pin (the supplies differ by at most 0.36 V, under the PMOS threshold), and a clear line pulls sb and mb of every latch low while rst_n is low. A first version cleared only the slave. It held code 0 while rst_n was low, but in the function run rst_n rises at 25 ns and the clock first at 50 ns, so the slave opened onto the master's random state and the output went back to +0.31 V until the first falling edge. With the master cleared too, the same run starts at code 0 and stays there. A clear on the slave alone would also have needed a PMOS of W 1.5 to hold s against the open slave's write path (20 to 35 ps on the gate edges in a one-latch deck); with the master cleared, the write path agrees with the clear and two minimum NMOS do, for at most 13 ps on the onb fall at ss_cold. The startup_reset_level row holds the output at code 0 with rst_n low through the supply ramp and the pins at 255.

## Clock buffer slowed by its wire loads
With the estimated wire loads of the first floorplan (77 fF on each of ck and ckb for a 510 um spine with stubs, and 30 fF on clk for a 200 um route from the pin), the slaves' latest closing after the clk pin rose from 0.275 to 0.533 ns at ss_cold, against the 0.3 ns that the SDC's output delay rests on (`signoff sim ... function --corner ss_cold`, 2026-12-24, on the latch bank and clock buffer of commit f75e9b2). Short runs of the first 360 ns at ss_cold, measured at the second rising edge, took the delay apart: 0.211 ns without wire loads, 0.313 ns with the clk load alone, because the pin's buf_2 edge slows by about 3 ps/fF, and 0.427 ns with both. A clock buffer three times as wide brought it to 0.364 ns, its pass gate then driving a final stage from the pin. Fix: the floorplan puts the clk pin between the register and the clock buffer (50 um, 7.5 fF) and runs the spine through the latches from the middle of the row (330 um, 50 fF), and the buffer is two inverters for ck and three for ckb, 5 um of gate on the pin and final stages of W 12 and 14 um. The same short run then reads 0.206 ns (ck) and 0.215 ns (ckb), within 5 ps of the old buffer without wire loads.

## Switch skew and CPU budget missed after the latch clear
The clean-clone CI run of commit 5e77787 met every row but one: switch_skew read 118.7 ps at ss_cold, seed 2, against 100 ps, where the run of commit 3ad0cb1 had read 92.0 ps. On that die the turn-on crossings came 1.018 to 1.094 ns after the falling clk edge and the turn-off crossings 1.045 to 1.137 ns, so each direction alone spreads by 76 and 91 ps, and the two directions now sit about 30 ps apart. The nominal dies of the tone runs read 16 ps (tt) and 27 ps (ss_cold), so most of the spread is still the latch drivers' mismatch, The added loads may have widened it; that was not checked. The commit added three things on that path at once: the clear devices on sb and mb of every latch (at most 13 ps on the onb fall at ss_cold in one-latch decks), the resized clock buffer with its 50 fF spine, and the 6 fF gate-line loads. Which of them moved the directions apart was not found this session. A dummy device on s to match the clear device on sb is the first thing to try.

The same run took 218 CPU minutes (user 12,717 s, system 362 s, 61 min wall on 8 cores), and would have taken more, because its two planted-fault reruns of the macro were stopped part way, and the clean-clone run of commit fb61c69 ran them in full. By the run folders' file times, against the run of commit 3ad0cb1: model 74.9 minutes (54.3), function 36.5 (30.3), unit_schematic 24.0 and unit 11.6 (21 together), start-up 20.9 (11.3, with one more case), step 15.0 (11.5), trim 14.7 (11.0), power 6.2 (4.7), ramp 4.7, flow 1.0, loop 0.8 and trim_steps 0.1. The whole-circuit benches took a fifth to a third longer with the latch clear, the larger clock buffer and the wire loads, and unit_schematic more than doubled with ngspice's default operating-point steps. Both items stand in signoff/pending.

## Switch skew grew with the routed gate lines
The skew of commit ca9b9e4 was taken apart on the die of ss_cold, seed 2, by reruns of the model bench's fit part alone, which reproduce the bench's 118.7 ps crossing for crossing. Without the 6 fF gate-line loads the same die read 91.1 ps, and without the clear devices 116.9 ps, with the offset between the two directions down from 28 to 9 ps, so the loads were the cause and the clear only moved the directions apart. Widening only the minimum-width drivers did not help (131 ps against 128 ps in a latch-bank bench at ss_cold), because their larger gates then loaded s and sb, and the minimum-size slave write stacks took over the delay and the mismatch. Fix: the drivers are W 0.84 (L 0.25 up, L 1 down to VL, so the rise-to-fall ratio stays), the slave write stacks have twice their widths, and a dummy of the clear device sits on s. The model bench at ss_cold then read 38.5 and 42.1 ps (seeds 1 and 2), and fit-part runs read 18.1 and 21.2 ps at tt and 12.1 and 14.3 ps at ff_hot (runs outside CI on the latch of commit 1e6101d, 2026-12-25). The larger clock-gated devices close the slaves 10 to 16 ps later (0.277 ns at ss_cold in a function run) and cost about 11 ps of hold (0.572 ns at ff_hot).

## Reset row that could not see the clear
startup_reset_level held rst_n low through the supply ramp while the clock ran, and rst_n also resets the input register, so the latches loaded code 0 through their normal path on every falling edge. With the clear line tied to vss the row would still have read under 0.001 LSB. The reset bench now stops the clock, low in one case and high in the other, starts every latch at full scale by initial conditions on its master and slave, pulses rst_n low and releases it before any clock edge. Its post fails unless the output sits at full scale before rst_n falls and the clock never moves. A .nodeset in place of the initial conditions let the operating point move some masters at clk high (code 133 at tt, 81 at ss_cold), which that check caught. The initial conditions cost the operating point a minute of gmin stepping, so the rows run at tt, where they read 0.0006 and 0.0018 LSB and the planted fault with the clear line tied to vss reads 255 LSB in both (`signoff sim signoff/sadtrim.toml reset --corner tt`, 2026-12-25).

## Added spur measured the output's settling
The added-spur figure fitted only a gain and an offset to the codes, so a converter whose every cell settled late by the same time left the record's rounding error, passed through the first difference of the codes, as a spur. A 9 ns delay failed the -70 dBc limit with no distortion at all, and a -75 dBc third harmonic behind a 6.8 ns delay moved the figure by under 0.1 dB. The fit now takes the first difference of the codes as well, the record being periodic, so a uniform delay of any length reads under -300 dBc in test_model, and a -65 dBc third harmonic behind a 9 ns delay reads -65.0 dBc.

## Trim walk kept a code without comparing it
The trim walk stopped when the next code had been read already, which only happens at codes 8 and 24, without comparing the two readings. With the target at code 23.4 on the line and code 23 half a step low, it read 8, 24 and 23 and kept 23 at -1.2% while 24 had read +0.8%. The walk now compares a code that was read already like any other, and the procedure keeps the best of every reading (test_trim, the 23 and 24 case and its mirror at 9 and 8).

## Unit operating points fell back to a transient at ff_hot
In the clean-clone CI run of commit ca9b9e4, 17 of the 180 unit_schematic runs, all at ff_hot, failed gmin and source stepping and took ngspice's transient operating point, and the bench took 23.7 CPU minutes. Newton from the default device voltages missed the sources of the 19 cells (src0 to src18, stiff between the L 15 unit sources and their cascodes) and the trim mirror input, which sits about 0.86 V below avdd (0.69 V at ss_cold, 1.17 V at ff_hot) but started at the reference chain's 1.2 V. Fix: benches/unit_core.spice starts src0 to src18 at 0.43 V and the mirror input at vdd - 0.86 V, and both unit decks keep the first Newton attempt and fall back to gmin steps by a factor of 3 that stop at 10 iterations, which ss_cold still needs. In `signoff sim` runs of unit_schematic and unit at every corner (2026-12-25), none of the 360 runs fell back to a transient, against 20 fallbacks in 18 runs of the unchanged unit_schematic. Every unit current agreed within 0.003 nA, except the samples whose old point came from a transient (up to 0.064 nA), sigma/mean moved by at most 0.0001 percentage points, and the two benches took 2,788 CPU s against 5,729 on the same machine. The trim bench now reads a corner in one ngspice session, with the same 21 readings to every printed digit, in 1,028 CPU s against 1,431.

## Benches simulated periods and operating points that no figure read
A 15-period cut of the function deck at tt, run with `rusage all`, took 3,309 time points and 13,500 Newton iterations. 927 of the points were rejected by the truncation test and none by a Newton failure, and itl4 = 20 or trtol = 7 gave the same steps point for point, so trtol protects nothing in these decks. The latch clear cost 1% of the points, the larger clock buffer 15% and the wire loads 14%, all on the clock edges. chgtol = 1e-13 halved the points but moved the hold margin by 10 ps, so the function deck keeps the default. Fix: the function, step and power decks and the model bench's fit, check and centre parts start their codes at once, because the operating point already holds the cleared latches at code 0. Each run stops 5 ns after the last sample that a figure reads, the decks no longer solve an operating point that tran solves again, and the power deck takes trapezoidal steps under a 10 ns limit. Runs side by side with the old settings (2026-12-24 and 25) gave power at tt 723 to 412 CPU s (0.41280 to 0.41286 mW), step at ss_cold and 85 C 224 to 143 s (37.793 to 37.794 ns), the model's tone run at tt 1,153 to 1,050 s (every figure within 0.01 dB and 0.02 ps) and function at tt 618 to 533 s (largest error 0.0107 to 0.0116 LSB, hold within 1 ps). In the start-up deck nine tenths of the time points fell on the 1 MHz clock's edges, and chgtol = 1e-12 halved them at tt and -20 C (197 to 101 CPU s, start-up time 9.806 to 9.761 us, final level unchanged), but it was taken out again after the clean-clone run below. The step deck under chgtol = 1e-13 took a quarter less (158 to 119 s at ss_cold and 85 C, 37.794 to 37.819 ns). The same setting in the power deck moved the logic power by 5%, and in the trim bench it left the bias dead at code 8, so neither took it.

## Trapezoidal ringing flipped the register at the fast cold split
With the wider latch drivers and write stacks, the function run at the fast cold split (ff, -20 C, avdd 1.62 V, dvdd 1.98 V) read a hold margin of -0.766 ns, and -0.645 ns once the preroll was gone. At 2750.0 ns, where the clock source's rising edge begins, the register's outputs b0 to b3 and t10 fell in one 0.11 ns step while the clk pin was still at 0 V, which is the undamped trapezoidal rule ringing, not the circuit. A gear rerun of the same deck read 0.538 ns (with the preroll) and took 13.6 minutes against 12.0, and without the preroll a gear run did not finish within the bench's 15 minutes. Fix: the function deck keeps trapezoidal steps with xmu = 0.4, which damps them, and read 0.520 ns there at the cost of the undamped run (700 against 676 CPU s, `signoff sim signoff/sadtrim.toml function --corner ff_hot --at temp=-20 --at vdd=1.62 --at dvdd=1.98`, 2026-12-25). That leaves 20 ps of margin on latch_hold_fast_cold_split, where the old latch read 0.553 ns.

## Start-up runs at ff_hot and -20 C past their bound
In the clean-clone CI run of commit e05c911 the two start-up runs at ff_hot and -20 C (trim 16 and trim 31) did not finish within the bench's 4-minute bound, so startup and startup_final_level gave no value there and the main configuration ended SIGNOFF FAIL, with every other row met and all 4 planted faults caught. The start-up deck then ran under chgtol = 1e-12, which had been checked only at tt and -20 C. Run alone outside CI on the same netlists, the ff_hot run at -20 C reached 32 us at the default charge tolerance in 220 s of analysis (3,012 time points) with the new latch and in 234 s with the latch of commit ca9b9e4, so the latch did not cause it, and the run is simply the longest of the bench. The deck is back at the default tolerance and the bench's bound is 10 minutes. With it, `signoff sim signoff/sadtrim.toml startup` on 2026-12-25 finished all seven runs and met every start-up row, the ff_hot run at -20 C at 7.85 us and 0.16%, in 293 s of wall time beside the other six. That fix was not run in a whole clean-clone run. The same ff_hot run under chgtol = 1e-12 took 246 s of analysis for 1,690 time points, so the looser tolerance cost more iterations a point there and saved nothing.
