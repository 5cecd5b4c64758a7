# sadtrim

sadtrim is an 8-bit, 10 MS/s segmented current-steering DAC hard macro for a SKY130 impedance-sensor chip. It sinks 255 units of 500 nA from a pair of on-macro 4 kOhm res_high_po loads, and a production tester trims its full scale through five trim pins. Leaf cells are xschem schematics, everything above them is hand-written SPICE, and the register and 4-to-15 decoder are SystemVerilog, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow and simulated at transistor level in every whole-circuit run. doc/datasheet.md describes its operation and every figure.

```
 vref -> [OTA] -> [lvt follower + 50 kOhm] --Iref 10 uA--> [5-bit PMOS trim mirror] --8 uA--> [bias: VBN VBC VL]
                                                                  trim[4:0]                                |
 d[7:0] -> [register + decoder, kit cells on dvdd] -> 19 x [master-slave latch + driver on avdd] -> [array: 15 x 16 + 8,4,2,1 units] -> outp/outn
 clk ---------------------------------------------------------------^ falling edge                           [2 x 4 kOhm to avdd]
```

## Results

The figures below come from `.ci/run` on a clean clone of commit e05c911 (2026-12-25, CI=true, empty HOME, /usr/bin/time -v). It exited 1: two start-up runs at ff_hot and -20 C did not finish within the bench's 4-minute bound, so the rows startup and startup_final_level gave no value there and the main configuration ended SIGNOFF FAIL, while every other row was met, all 4 planted faults were caught and sadtrim_array ended SIGNOFF PASS. The start-up deck then went back to the default charge tolerance and its bound to 10 minutes; rerun outside CI with `signoff sim signoff/sadtrim.toml startup` on 2026-12-25, all seven runs finished and met their rows, the ff_hot run at -20 C at 7.85 us and 0.16% (doc/failures.md), but no whole clean-clone run was made on the final commit. The run took 291 CPU minutes (user 17,123 s, system 328 s, 85 min 37 s wall on 8 cores), over the 200 that a two-core machine allows, and the budget stands in signoff/pending. The transistor rows simulate the extracted array. doc/datasheet.md has every row.

| Row | Limit | Worst | Margin | Source |
|---|---|---|---|---|
| sfdr (90 of 100 instances around the corner's die without mismatch) | at least 50 dB | 66.54 dB (ss_cold) | 33% | model |
| die_sfdr (project row, the fitted die itself) | at least 50 dB | 66.63 dB (ss_cold) | 33% | model |
| model_inl | 0.25 LSB | 0.0096 LSB (ss_cold) | 96% | model against transistors |
| model_agreement_against_ideal (project row) | at most 0.333 | 0.245 (ff_hot) | 26% | model against ideal cells |
| switch_skew (project row) | at most 100 ps | 41.9 ps (ss_cold, seed 2) | 58% | transistors |
| tone_model_error (project row, 32-sample tone) | at most -65 dBc | -71.9 dBc (tt) | 6.9 dB | model against transistors |
| tone_added_spur (project row, 32-sample tone) | at most -70 dBc | -73.1 dBc (tt) | 3.1 dB | transistors |
| dnl | at most 0.7 LSB | 0.067 LSB (ss_cold) | 90% | transistors |
| inl | at most 0.8 LSB | 0.114 LSB (ss_cold) | 86% | transistors |

The tone rows ran on the nominal die at tt and ss_cold. The model error is the largest bin of the transistors' period means less the model's record of the same codes and die. The added spur is the record's distortion, the largest bin of the period means less their best fit by a gain, an offset and a share of each code change, tone bin left out, so that a settling delay which is the same for every code reads as linear. The transistors' SFDR read 51.46 dB (tt) and 51.39 dB (ss_cold), against 51.95 dB for the ideal codes of 32 samples.

The other rows were met in the same run, among them function_typical at 0.0123 LSB, function_corners 0.0144 LSB, latch_hold 0.561 ns (ff_hot), latch_hold_fast_cold_split 0.520 ns (ff, -20 C, avdd 1.62 V, dvdd 1.98 V), latch_slave_close 0.276 ns (ss_cold), switch_gate_level 0.029 mV (ff_hot), trim_step_min and trim_step_max 0.983 and 1.005 (ss_cold), reset_level_clock_low and reset_level_clock_high 0.0006 and 0.0020 LSB, unit_sigma 0.57%, full_scale_trimmed 0.26%, settling 37.8 ns (ss_cold, 85 C), power_analog 0.416 mW, startup 13.3 us (ss_cold, 85 C, among the five runs that finished; 10 us supply ramp, counted from avdd at 90%, and a faster ramp takes longer) and hold_slack 0.115 ns. The model bench prints the INL that a 1% gradient across the matrix gives in the drawn placement: 0.0044 LSB for a linear gradient and 0.0050 LSB for a bow.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, dvdd | supply | Analog and logic supplies, 1.62 to 1.98 V |
| vss | ground | The one ground and substrate tie |
| vref | input | Reference voltage, 0.5 V, high impedance |
| clk | input | Sample clock, 10 MHz, dvdd levels |
| rst_n | input | Active-low asynchronous reset of the input register |
| d[7:0] | input | Offset-binary code, captured on the rising clk edge |
| trim[4:0] | input | Static trim code, avdd levels, 16 when untrimmed |
| outp, outn | output | Load nodes; outn carries the current of the set bits |

Full scale is taken at the pins, as a tester can: outn is held at avdd through an ammeter, which then carries all the array current into outn, and full scale is that current at code 255 less that at code 0.

## Layout, sweeps and simulation time

### Array layout

The array is drawn by layout/sadtrim_array.tcl from the common-centroid order of scripts/array_netlist.py. It measures 322.7 um x 134.2 um (43,325 um2) and is built into build/layout by `make layout`. The distances of a site from the centre lines, 0 to 7 in each quadrant, split into the halves {0, 3, 5, 6} and {1, 2, 4, 7}, whose sums and sums of squares are equal, and every unary cell takes four sites a quadrant that cover one row and one column from each half, so every cell has the same centroid and the same second moments. A 1% linear gradient across the matrix then gives 0.0044 LSB of INL and a 1% bow 0.0050 LSB, where the order that gave every round's sites to the cells in the same order gave 0.098 LSB for the bow (tests/test_placement.py, and the model bench's gradient figures). The picture below comes from `make layout layout-png`, run on 2026-12-24 on the build that passed signoff/sadtrim_array.toml the same day.

![Array layout](doc/array_layout.png)

### Floorplan and wire loads

The macro is planned as below. Until a block is drawn, the routes between blocks carry estimated capacitance to vss in spice/sadtrim.spice and spice/sadtrim_latchbank.spice, at 0.15 fF/um. That is about twice the 0.08 fF/um to substrate that the kit's Magic technology file gives a minimum-width met2 route (17.5 aF/um2 of area and 37.8 aF/um of each edge), the rest being left for coupling to its neighbours. The array's own nets are extracted from its layout.

```
 +-------------+--------------------------------------------+-------+
 |  reference, |  array (drawn), 322.7 x 134.2 um           | loads |
 |  trim, bias |  steering row along its south edge         |       |
 |             +--------------------------------------------+-------+
 |             |  latch bank: a latch under each steering cell,       |
 |             |  16.43 um pitch, clock spine from the middle         |
 |             |                 [clock buffer]                       |
 +-------------+------------------- clk pin ------------------------+
 |  register and decoder (routed logic)          d, rst_n, trim pins  |
 +--------------------------------------------------------------------+
```

| Net | Route | Length | Load |
|---|---|---|---|
| on0 to on18, onb0 to onb18 | latch driver up to its steering cell's pin | 40 um | 6 fF each |
| ck, ckb | clock buffer at the middle of the row, spine through the 19 latches | 330 um | 50 fF each |
| clk | pin, between the register and the clock buffer, to both | 50 um | 7.5 fF |
| vl | bias to the latch bank and along its row | 420 um | 63 fF |
| clr | reset level shifter along the latch row | 270 um | 40 fF |
| vbn, vbc | bias to the array's west edge | 60 um | 9 fF each |
| fb, gate, iin | between the OTA, follower and trim mirror | 30 um | 4.5 fF each |
| outp, outn | array to the loads and pins | 150 um | 22.5 fF each |

The register's outputs to the latches are left without a wire load: a later data edge only adds to the latches' hold margin, and the setup path has about 45 ns of slack.

### Crossings and mismatch

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges and at two split supply pairings (ss, 85 C, avdd 1.62 V with dvdd 1.98 V, and ff, -20 C, avdd 1.98 V with dvdd 1.62 V), where the code sequence runs too, and `make mismatch` runs the ramp bench at tt with ten seeds. Both write doc/crossings.md. Both were run on 2026-12-24 on the circuits and benches of commit 5e77787, with the routed logic, the latch clear, the wire loads and the redrawn array. Every one of the 32 crossing runs met every row. The least hold margin there was 0.547 ns (ff, -20 C, avdd 1.62 V, dvdd 1.98 V, res and cap high), the slaves' latest closing 0.261 ns (ss, 85 C, dvdd 1.62 V) and the largest settled error of the code sequence 0.025 LSB (ff, -20 C, res high). Over the ten mismatch seeds the worst DNL was 0.057 LSB (seeds 2 and 6) and the worst INL 0.098 LSB (seed 2). Neither sweep has been run again since the latch drivers and write stacks were widened for the switch skew, nor with the reset bench, so the crossings of those changes are open.

### Simulation time

The sign-off must fit a two-core machine, so the clean-clone `.ci/run` must take at most 200 CPU minutes (user plus system under /usr/bin/time -v), which CI's 120 minutes allow on two cores. A whole-circuit run costs about its clock periods, because the clock edges take most of the time points. The table gives each bench's simulated span and runs, and the minutes that its run folders' file times add up to in the clean-clone run of commit e05c911 (291 CPU minutes in all) and in that of commit ca9b9e4 (246).

| Bench | Simulated in one run | Runs, with fault reruns | Minutes, e05c911 | Minutes, ca9b9e4 |
|---|---|---|---|---|
| model, mismatch die | block runs, then 84 periods (fit 23, check 38, centre 23) | 6 | 107.8 for all 8 | 75.0 for all 8 |
| model, nominal die with tone | block runs, then 96 periods (fit 23, check 38, tone 35) | 2, and 1 for the crossed-bits fault | 13.0 for the fault | 26.9 for the fault's two mismatch runs |
| function | 49 periods | 6, and 1 for the swapped-latch fault | 52.4 and 7.2 | 40.7 and about 6 |
| unit_schematic, unit | 3 operating points | 180 each | 18.4 and 18.6 | 23.7 and 13.5 |
| trim | 7 readings of 4 periods, one session | 3 | 14.0 | 12.9 |
| ramp (no latches or logic) | 258 code periods of the array and reference | 6 | 12.5 | 5.6 |
| step | 8 periods at a 0.5 ns step limit | 6 | 9.6 | 14.6 |
| startup | 32 us, 32 periods of a 1 MHz clock | 7 | 8.8, one run cut at 4 min | 19.2 for 8 |
| power | 33 periods | 1 | 6.0 | 6.4 |
| reset | 3 us with the clock stopped | 2, and 1 for the clear fault | 1.0 and 0.4 | none |
| loop, trim_steps, flow, logic | AC, DC, the logic flow, Icarus | 6, 3, 1, 1 | 3.7 | 4.7 |

The ramp and loop benches did not change between the two runs, yet took 2.2 and 2.1 times as long in the run of commit e05c911, and a ramp run at tt alone beside that CI run took 120 CPU s against the 56 s a run of commit ca9b9e4. The machine of that run was therefore about half as fast on these decks, and the whole-circuit benches took 1.3 to 1.4 times as long per run although their periods fell, so the cuts of this commit (doc/failures.md) could not be judged against the budget there. The budget stays in signoff/pending until a clean-clone run meets it.

The ramp bench simulates the reference chain, bias, extracted array and loads at 10 MS/s, with the switch gates driven from the code pins at avdd or VL, as the latch drivers hold them once settled. The specification allows no ideal source in place of or between the macro's blocks, so this is a waiver, and VL carries no driver load in the bench. Every function run guards it: the project's rows switch_gate_level hold each settled switch gate within 3 mV of avdd or VL at every corner, both split pairings and the fast cold split. The unit, unit_schematic and array_unit benches, the trim spread and the model bench's array and unit blocks also drive the switch gates from ideal sources (benches/code_gates.spice), at avdd or VL as the ramp bench does, so that they solve the array at DC alone. That is the same waiver, guarded by the same switch_gate_level rows. Runs of the unit decks outside CI at tt on 2026-12-24 gave the same unit currents, VBN and VBC to every printed digit with the off gates at 0 V and at VL. `make ramp-compare` ran both ramps on the nominal die at tt on 2026-12-24, and they agreed within 0.0027 LSB of INL and 0.0006 LSB of DNL at every code, with the whole-macro ramp taking 27 minutes against under one (doc/crossings.md).

The simulation settings each trade time for no figure. The model and function decks take trapezoidal steps under a 10 ns step limit, because the configuration's gear steps let latches flip between time steps in the model's code jumps and cost the function deck about 30% more. The function deck damps them with xmu = 0.4, because the undamped rule flipped the register before a clock edge at the fast cold split. The step deck loosens the charge tolerance to 1e-13, which takes a quarter off its runs. The whole-circuit decks start their codes at once from the cleared latches and stop 5 ns after the last sample that a figure reads. The unit decks start the cell sources and the trim mirror input near their levels, and the trim bench reads a corner's seven codes, supplies and temperatures in one ngspice session. doc/failures.md gives the check run of each setting against the default.

Every bench also checks that the bias sits in its working window (VBN from 0.45 to 1.2 V, VBC 0.2 to 0.8 V above VBN, and the full scale within 0.7 to 1.35 times the nominal of its trim code) and fails with an error outside it, because a DC solve can land the reference chain in a second state with VBN near 1.64 V.

## Use

Set up and run the main job, the code sequence at tt with both supplies at 1.8 V, which writes the differential output to build/signoff/sadtrim.sim.function/spec/function/tt_dvdd_1.8_temp_27.0_vdd_1.8/function.txt and its plot to doc/function_tt.png. The plot below comes from the commands of `make run`, run on 2026-12-24 with the circuit and bench of commit 3ad0cb1.

    python3 -m pip install numpy scipy matplotlib && make run

![Differential output of the code sequence at tt](doc/function_tt.png)

Pass the tests:

    python3 -m pytest -q tests

Draw the array and extract it (`make layout extract`), redraw its picture with `make layout-png` (needs $PYTHON_EXE with the klayout module), and rerun the sweeps beyond CI with `make crossings` (about 125 CPU minutes), `make mismatch` (ten ramp runs, about 10 CPU minutes), `make ramp-compare` (the ramp bench beside a ramp through the whole macro on the nominal die at tt, about 28 CPU minutes) and `make trim-spread` (90 Monte Carlo runs, about 14 minutes on 3 cores). `make datasheet` redraws the datasheet's curves from the spec folder of a whole sign-off run.

## Tools

The project needs `signoff`, the sign-off command installed on these machines; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem, the OpenROAD flow scripts with Yosys, Icarus Verilog, the sky130A kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (matplotlib for the plots). `.ci/run` installs the Python packages and runs the build, the tests and the sign-off.
