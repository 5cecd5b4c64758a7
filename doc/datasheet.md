# sadtrim datasheet

sadtrim is an 8-bit, 10 MS/s segmented current-steering DAC, built as a hard macro on SKY130 for an impedance-sensor interface. It sinks a full scale of 127.5 uA (255 units of 500 nA) from two on-macro 4 kOhm loads, so the differential output swings about 1 V peak to peak. A production tester trims the full scale to within 2% through five static trim pins. The four low bits steer binary cells of 1, 2, 4 and 8 units, and the four high bits a thermometer code of fifteen 16-unit cells.

## Block diagram

```
 vref -> [OTA] -> [lvt follower + 50 kOhm] --Iref 10 uA--> [5-bit PMOS trim mirror] --8 uA--> [bias: VBN VBC VL]
                                                                  trim[4:0]                                |
 d[7:0] -> [register + 4-to-15 decoder, routed kit cells on dvdd] -> 19 x [master-slave latch + driver on avdd]
                                                                        -> [array: 15 x 16 + 8, 4, 2, 1 units] -> outp, outn
 clk -------^ rising edge                                                  ^ falling edge        [2 x 4 kOhm to avdd]
```

| Block | Contents |
|---|---|
| Reference | PMOS-input folded-cascode OTA and an nfet_01v8_lvt follower that hold vref across a 50 kOhm res_high_po, so Iref is 10 uA |
| Trim mirror | Cascoded PMOS mirror with a fixed leg of 62 units and binary legs of 1 to 16 units, switched by PMOS switches from inverters on the trim pins |
| Bias | Wide-swing cascode bias that gives VBN from a 16-unit replica of a unary cell, VBC for the cascodes and VL, the low rail of the switch drivers |
| Array | 255 unit sources (two nfet_01v8 of W 1.4 um, L 15 um in series) in a 16 x 16 common-centroid matrix with a dummy ring, one cascode and one switch pair per cell |
| Latches | 19 static master-slave latches that take the decoded code on the falling clk edge and drive the switch gates between VL and avdd through drivers of W 0.84 um, sized for the 6 fF route to each gate, with a clear of master and slave from rst_n |
| Logic | Input register with asynchronous reset and the 4-to-15 decoder, SystemVerilog through the stock OpenROAD flow on sky130_fd_sc_hd |
| Loads | Two res_high_po resistors of 4 kOhm from avdd to outp and outn |

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd | supply | Analog supply, 1.62 to 1.98 V |
| dvdd | supply | Logic supply, 1.62 to 1.98 V |
| vss | ground | The one ground and substrate tie |
| vref | input | Reference voltage, 0.5 V, high impedance |
| clk | input | Sample clock, 10 MHz, dvdd levels |
| rst_n | input | Active-low asynchronous reset of the input register |
| d[7:0] | input | Offset-binary code, dvdd levels, captured on the rising clk edge |
| trim[4:0] | input | Static trim code, avdd levels, 16 when untrimmed |
| outp, outn | output | Load nodes, from avdd down to about avdd - 0.62 V |

## Operation

### Codes and clocking

The register takes d[7:0] on the rising clk edge. The decoder turns the upper nibble into the thermometer code t[14:0] (t[k] is set when the nibble exceeds k) and passes the lower nibble on as b[3:0]. The latches take these 19 bits on the following falling edge, half a period later, and each latch switches its cell between the two loads. A code is therefore on the output half a clock period after the edge that captured it, and has settled to within 0.5 LSB another 50 ns later.

A set bit steers its cell into outn, so the current into outn is code x I_unit, and the rest of the 255 units flow into outp. The differential output v(outp) - v(outn) rises with the code, from about -0.51 V at code 0 to about +0.51 V at code 255 with nominal loads. We take one LSB as the step of the straight line through codes 0 and 255.

Each latch opens its master and closes its slave on the rising edge, so a bit that changed before the slave had closed could pass straight through. The register's clock therefore reaches its flops through a tree of delay buffers, 0.7 to 1.9 ns after the pin over the logic's timing corners, and the logic's outputs start to move at least 0.5 ns after the slaves have closed. The function bench measures that margin at every corner and at both split supply pairings.

### Reset

rst_n low clears the register to code 0 at once, without a clock. It also reaches the latch bank through a level shifter on avdd (sadtrim_rstshift) and clears the master and slave of every latch, so the output is code 0 from power-up, with the clock stopped or running, and all current flows into outp. rst_n is a dvdd-level pin that an avdd inverter reads directly, because the two supplies differ by at most 0.36 V, under the PMOS threshold, and while dvdd is down rst_n sits at 0 V and holds the clear. Hold rst_n low until both supplies are up. The first rising edge after rst_n returns high captures a new code, and until the falling edge after it the output stays at code 0. The reset bench checks this with the clock stopped low and stopped high, from latches that start at full scale: rst_n pulsed low brings the output to code 0, and it stays there after rst_n returns high with no clock edge.

### Trim

The trim code sets the mirror ratio to (62 + trim) / 77.5 of nominal, in steps of 1.29%, from 0.80 at code 0 to 1.20 at code 31. Code 16 is the untrimmed default. The tester trims at 1.8 V with outn held at avdd through an ammeter, which then carries the whole array current, and full scale is the ammeter current at code 255 less that at code 0. It measures full scale at trim codes 8 and 24, solves the straight line for the code nearest 127.5 uA, clamped to 0 to 31, and measures that code. While the reading lies more than half a step from the target, it measures the next code towards the target and moves there if the error falls (sadtrim/trim.py). Every reading must be a finite, positive current, or the die is rejected with the code that gave it, and a die is rejected for its trim only when its best measured code misses 2%.

### Output load

The settling row is met with the 1 pF bench load on each output. At ss_cold and 85 C, the slowest case, settling to 0.5 LSB takes 38.0 ns with 1 pF, 49.6 ns with 1.4 pF, 52.5 ns with 1.5 pF and 66.4 ns with 2 pF on each side (step bench, hand runs of 2026-12-24 with the estimated wire loads, made before the clock buffer was resized, which moves the clock path by under 0.3 ns), so the largest load that still settles within 50 ns is 1.4 pF on each of outp and outn, the next stage and its routing included.

### Supplies

avdd feeds the reference, the bias, the latches and the loads, and dvdd only the logic. Each may lie anywhere from 1.62 to 1.98 V, independently of the other. The sign-off runs the code sequence with the supplies apart in both directions (avdd 1.62 V with dvdd 1.98 V at ss_cold, and avdd 1.98 V with dvdd 1.62 V at ff_hot). The macro has one ground, vss.

## Error model

Records too long for a transistor run, such as a 4096-sample spectrum, come from a Python model of the DAC (sadtrim/model.py). Each cell k carries c_k (1 - lambda D) into the load it is steered to, where D is that load's drop below avdd, so each side settles at D = A / (1 + lambda A), with A the sum of the weights R c_k of the cells on that side plus a small leak term. The output is the difference of the two drops. The model has four parts:

- Cell weights, fitted for each die by least squares to the settled outputs of a whole-circuit run at the codes that isolate each cell (0, 1, 2, 4, 8, 16k for k = 1 to 15, and 255).
- lambda, the output conductance per volt of drop, from two operating points of the reference chain, array and loads at code 0 with the outp load drop moved by 0.1 V.
- Switch timing. After a code change the output lacks charge in proportion to the step, because the switches act late and the loads settle (about 5 ns with the 1 pF bench load). Each cell's delay, and one difference between turning on and off, is fitted to the charge missing after every code change of the same whole-circuit run, and a late cell moves its weight's share of the period. At tt the unary cells come out near 5.8 ns and binary cell 0 near 7.5 ns.
- Noise, integrated from 1 kHz to 5 MHz in a .noise run of the reference chain, array and loads at code 255 and added to each sample as white noise. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.

The model bench (sadtrim/modelbench.py) runs the whole circuit at its corner and mismatch seed in parts joined by alterparam and reset, which keep the die. The first part steps through the isolating codes and fits the weights. The second visits 35 codes that the fit did not use, 16k - 1 and 16k + 7 for every k and the model's four worst-INL codes among the rest, and the agreement row is the largest INL difference between model and transistors there. The same difference for a model of ideal cells (every cell at its nominal share of the fitted mean unit) is printed beside it, and a project row holds the model's under a third of that, so that a model which had learnt nothing from the fit would fail. Codes 0 and 255 are visited in both parts, and the bench fails if they moved by more than 0.05 LSB, since that would mean another die. The cell delays are fitted once both parts have run.

For SFDR we draw 100 instances around the corner's die without mismatch. After its other parts the model bench runs the fit part once more in the same ngspice session, after `alterparam mc_mm_switch=0` and a reset, so that this die carries every systematic error of the simulated cells. It takes the delays of the fitted die, and each instance moves its cells by a fresh draw of sigma_unit / sqrt(n) for a cell of n units. sigma_unit comes from 30 unit sources drawn in one block run. The record is a full-scale tone of 2003 cycles in 4096 samples at 10 MS/s (4.89 MHz), and the row reports the SFDR that 90 of the 100 instances reach. A die with decoder bits b2 and b3 crossed brings that figure to 39.3 dB, and one with cell 3 weak by 10% brings it from 66.7 to 54.9 dB (test_model). The bench also prints the fitted die's own SFDR, which the project's row die_sfdr holds at every corner and seed, the SFDR of the die without mismatch, the SFDR of the ideal codes of the record (67.4 dB, the floor that an ideal 8-bit converter would show on this tone) and the largest spur of the modelled effects alone, which is the model's record less the straight line through its codes, against the tone.

Every SFDR here is that of the period means, the output averaged over each clock period. That is the sampled sequence a following stage sees after filtering, and it is not the spectrum at the pins: the zero-order hold at the pins takes a further sinc off the tone, about 3.7 dB at 0.49 of the sample rate, and adds images above Nyquist.

### Transistor spectrum

Twice in each sign-off, at tt and at ss_cold, the model bench runs a third part on the nominal die: a full-scale tone of 15 cycles in 32 samples (4.69 MHz), sampled half a sample after the sine's zero crossings so that no code rounds from exactly half a step, and preceded by its own last two samples, so that it plays as a tone that repeats. The model's record of the same codes and die is subtracted from the transistors' period means, and the project's row tone_model_error holds the largest bin of that difference at -65 dBc or less. The rounding of the codes is the same in both records and cancels, so a short record is enough. A model without its switch delays reads about -17.6 dBc there, all of it in the tone bin, and a model that lacks a third harmonic of -62 dBc reads -62 dBc, so both fail (test_model). The transistors' own figure, the added spur, is their distortion: the largest bin of the record less its best fit by a gain, an offset and a share of each code change, with the tone bin left out. A period mean that settles late by tau holds tau / period of the previous code, so the fit takes any settling delay that is the same for every code as linear, however long, and what remains is what no linear response to the codes holds, such as cell mismatch, a code-dependent delay or a harmonic of the output. The project's rows tone_added_spur (tt and ss_cold) and tone_added_spur_typical (tt, the run that the crossed-bits fault reruns) hold it at -70 dBc or less. A uniform delay of 9 ns reads under -90 dBc, and a -65 dBc third harmonic behind it reads -65 dBc (test_model). Until commit 20d20ea the fit took only the gain and the offset, and most of the figure was then the rounding error delayed by the output's settling. The SFDR of the record and of its ideal codes are printed beside these, but the ideal codes of 32 samples reach only 51.95 dB, so those two say little about the circuit.

In the clean-clone CI run of commit e05c911 the model error read -71.9 dBc at tt and -73.7 dBc at ss_cold. The added spur read -73.1 and -73.9 dBc, and the transistors' SFDR 51.46 and 51.39 dB against 51.95 dB for the ideal codes.

![The 32-sample tone on transistors, in the model of the same die and their difference](tone.png)

## Logic

The register and decoder (rtl/sadtrim_logic.sv) are taken through the stock OpenROAD flow on sky130_fd_sc_hd by synth/flow.py, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The routed netlist, written by write_cdl, is what every whole-circuit run simulates at transistor level. Its ports are not buffered. The clock tree is built of clkdlybuf4s50_1 delay buffers, whose insertion delay meets the hold that the latches need. The SDC asks every output to hold 0.8 ns after the clk pin, the slaves' slowest closing (0.274 ns at ss_cold, held under 0.3 ns by the project's row latch_slave_close) plus 0.5 ns. The flow's hold slack does not bound the transistors, because the kit's Liberty times these cells about 0.12 ns slower than their transistor netlists and the simulated netlist carries no wire capacitance, so the function bench's latch_hold rows are the hold check that counts (doc/failures.md). The flow's repair steps are off, so no delay gate is added to the outputs and a shortfall would show in the hold slack. A self-checking testbench in Icarus Verilog (tb/sadtrim_logic_tb.sv) drives every code, a reset in mid-run and 2000 seeded random codes against its own reference model, and a second testbench checks that no output is unknown after reset while d is still unknown.

## Characteristics

Every figure below comes from `.ci/run` on a clean clone of commit e05c911, run on 2026-12-25. Every row was met there but startup and startup_final_level, whose two runs at ff_hot and -20 C did not finish within the bench's 4-minute bound, so the main configuration ended SIGNOFF FAIL; their figures come from the five runs that finished, and the bench's bound is now 10 minutes (doc/failures.md). All 4 planted faults were caught, sadtrim_array ended SIGNOFF PASS, and the run took 291 CPU minutes, over the budget that stands in signoff/pending. The transistor rows simulate the drawn array's extraction (Magic's, with couplings under 0.1 fF grounded at both ends), inside a macro whose other blocks are schematics with junction areas and whose logic is the routed netlist at transistor level. The model rows come from the error model, whose parameters come from transistor runs at the row's corner and seed. Mismatch rows use fixed seeds 1 and 2 (30 samples for the unit rows). The margin is the distance from the worst figure to the limit, as a share of the limit.

DNL and INL come from the ramp bench, which steps the 256 codes at 10 MS/s through the reference chain, bias, extracted array and loads, with each switch gate driven from the code pins at avdd or VL through 1 kOhm, as the latch drivers hold it once settled. The specification allows no ideal source in place of or between the macro's blocks, so this bench is a waiver, kept because a ramp through the whole macro took 27 minutes at tt against under one minute for this bench (`make ramp-compare`, 2026-12-24, beside other runs), and six of them would not fit the two-core budget. VL carries no driver load in it. Every function run checks the stand-in: the project's rows switch_gate_level, at every corner and at both split pairings and the fast cold split, hold each settled switch gate within 3 mV of avdd or VL, and the drivers settle within 0.029 mV of them in the clean-clone CI run of commit e05c911. The unit-sigma benches, the trim spread and the model bench's array and unit blocks drive the switch gates from ideal sources too, at avdd or VL, so that they solve the array at DC alone. That is the same waiver, guarded by the same rows. `make ramp-compare` runs both ramps on the nominal die, and at tt they agreed within 0.0027 LSB of INL and 0.0006 LSB of DNL at every code (doc/crossings.md, 2026-12-24). The function rows run the whole signal path, register, decoder and latches included.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| function_typical: code sequence at tt, largest settled error | at most 0.25 LSB | 0.0123 LSB | tt | 95% | extracted array |
| function_corners: the same at every corner | at most 0.5 LSB | 0.0144 LSB | ss_cold | 97% | extracted array |
| function_split_fast_logic (project row): avdd 1.62 V, dvdd 1.98 V | at most 0.5 LSB | 0.0144 LSB | ss_cold | 97% | extracted array |
| function_split_slow_logic (project row): avdd 1.98 V, dvdd 1.62 V | at most 0.5 LSB | 0.0100 LSB | ff_hot | 98% | extracted array |
| latch_hold (project row): slaves closed to first input move | at least 0.5 ns | 0.561 ns | ff_hot | 12% | extracted array |
| latch_hold_split_fast_logic (project row) | at least 0.5 ns | 0.711 ns | ss_cold, dvdd 1.98 V | 42% | extracted array |
| latch_hold_split_slow_logic (project row) | at least 0.5 ns | 0.827 ns | ff_hot, dvdd 1.62 V | 65% | extracted array |
| function_fast_cold_split (project row): ff, -20 C, avdd 1.62 V, dvdd 1.98 V | at most 0.5 LSB | 0.0141 LSB | ff_hot at -20 C | 97% | extracted array |
| latch_hold_fast_cold_split (project row) | at least 0.5 ns | 0.520 ns | ff_hot at -20 C, avdd 1.62 V, dvdd 1.98 V | 4% | extracted array |
| latch_slave_close (project row): slaves closed after the clk pin | at most 0.3 ns | 0.276 ns | ss_cold | 8% | extracted array |
| switch_gate_level (project row): settled switch gates from avdd or VL, every corner | at most 3 mV | 0.029 mV | ff_hot | 99% | extracted array |
| switch_gate_level_split_fast_logic, _split_slow_logic, _fast_cold_split (project rows) | at most 3 mV | 0.028 mV | ff_hot, dvdd 1.62 V | 99% | extracted array |
| dnl: 256-code ramp, untrimmed | at most 0.7 LSB | 0.067 LSB | ss_cold, seed 2 | 90% | extracted array |
| inl: endpoint INL of the ramp | at most 0.8 LSB | 0.114 LSB | ss_cold, seed 2 | 86% | extracted array |
| unit_sigma: sigma(I)/I of one unit | at most 1% | 0.57% | ss_cold, trim 0 | 43% | extracted array |
| unit_sigma_schematic | at most 1% | 0.52% | ss_cold, trim 0 | 48% | array schematic |
| array_unit_sigma: the drawn array alone | at most 1% | 0.49% | tt, trim 0 | 51% | extracted array |
| full_scale_trimmed: after trim at 1.8 V, over 1.62 to 1.98 V | at most 2% | 0.26% | tt | 87% | extracted array |
| trim_at_pins_res_high (project row) | at most 2% | 0.22% | ss_cold | 89% | extracted array |
| trim_step_min, trim_step_max (project rows): trim steps over the mean step, every corner | 0.5 to 1.5 | 0.983 to 1.005 | ss_cold | 97% | trim mirror schematic |
| settling to 0.5 LSB after a full-scale step | at most 50 ns | 37.8 ns | ss_cold, 85 C | 24% | extracted array |
| power_analog at 10 MS/s | at most 0.8 mW | 0.416 mW | tt | 48% | extracted array |
| loop_phase_margin of the V-I loop | at least 60 deg | 84.6 deg | ff_hot, 85 C | 41% | extracted array |
| startup: 10 us supply ramp, counted from avdd at 90%, to within 1% of full scale; a faster ramp takes longer | at most 20 us | 13.3 us, ff_hot at -20 C not finished (7.85 us outside CI) | ss_cold, 85 C | 33% | extracted array |
| startup_final_level (project row) | at most 2% | 0.31%, ff_hot at -20 C not finished (0.16% outside CI) | ss_cold, -20 C | 84% | extracted array |
| startup_final_level_trim_high (project row) | at most 2% | 0.38% | ss_cold, -20 C, trim 31 | 81% | extracted array |
| reset_level_clock_low, reset_level_clock_high (project rows): latches from full scale, rst_n pulsed low, clock stopped low or high | at most 0.5 LSB | 0.0020 LSB | tt, clock high | 99% | extracted array |
| sfdr: near-Nyquist tone, level met by 90 of 100 instances | at least 50 dB | 66.54 dB | ss_cold, seed 1 | 33% | model |
| sfdr_typical (project row) | at least 50 dB | 66.64 dB | tt, seed 1 | 33% | model |
| die_sfdr (project row): the fitted die itself, every corner | at least 50 dB | 66.63 dB | ss_cold, seed 2 | 33% | model |
| model_inl: INL difference, model against transistors | at most 0.25 LSB | 0.0096 LSB | ss_cold, seed 1 | 96% | model and extracted array |
| model_agreement_against_ideal (project row) | at most 0.333 | 0.245 | ff_hot, seed 2 | 26% | model and ideal cells |
| switch_skew (project row): spread of gate crossings | at most 100 ps | 41.9 ps | ss_cold, seed 2 | 58% | extracted array |
| tone_added_spur, tone_added_spur_typical (project rows): distortion of the 32-sample tone, nominal die | at most -70 dBc | -73.1 dBc | tt | 3.1 dB | extracted array |
| tone_model_error (project row): transistors less model, same codes and die | at most -65 dBc | -71.9 dBc | tt | 6.9 dB | model and extracted array |
| logic_bench: failures of the self-checking testbench | 0 | 0 | | | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| setup_slack, worst of ss 100 C and ff -40 C with 5% derate | at least 0 ns | 46.1 ns | worst of both corners | | routed logic |
| hold_slack, the same corners | at least 0 ns | 0.115 ns | worst of both corners | | routed logic |
| route_violations | 0 | 0 | | | routed logic |
| full_scale_trimmed_temperature (stretch): trimmed at 27 C and 1.8 V, held at 1.8 V from -20 to 85 C, die without mismatch | at most 3% | 2.83% | ff_hot | 6% | extracted array |
| sfdr_stretch | at least 55 dB | 66.54 dB | ss_cold, seed 1 | 21% | model |
| power_logic (reported only) | none | 6.16 uW | tt | | routed logic, transistors |

The SFDR stretch row is met. The temperature stretch row is met only at 1.8 V on the die without mismatch, and fails at 85 C on a slow, res-high die with mismatch, worst at 1.62 V: the res_high_po resistor that sets Iref drifts by +0.51e-3 /C, and nothing in the reference corrects it. Among the met rows the least margins are those of latch_hold_fast_cold_split (20 ps), latch_slave_close (24 ps) and the tone's added spur (3.1 dB). The hold is least where the logic is fastest against the slowest slaves, and the wider latch drivers and write stacks that brought the switch skew from 118.7 to 41.9 ps close the slaves 10 to 16 ps later.

The same run gives the spread of switch-gate crossings over cells and directions from 12.1 to 41.9 ps on the mismatch dies. On the six mismatch dies the SFDR of the die without mismatch read 66.66 to 66.85 dB, against 66.63 to 66.85 dB for the fitted dies themselves.

## Trim spread

`make trim-spread` runs the production trim on 200 model dies at each corner, drawn from a 30-sample Monte Carlo of the reference chain, trim mirror, bias and array, at 1.8 V and 27 C as production trims. In the run of 2026-12-24 every die trimmed to within 2% and none was rejected. That run used the trim walk from before commit 20d20ea, which keeps the best of every reading, and it has not been run again since. The worst residual was +0.87% at ff_hot, about half a step there, and the legs came out at 1.01, 2.00, 3.99, 8.00 and 16.00 mean steps at every corner. doc/trim_spread.md has the tables and the run that made them.

![Trim codes and full-scale error after trim](trim_spread.png)

## Curves

scripts/datasheet_plots.py generates these plots and the tone plot above from the spec folder of a sign-off run (`make datasheet`). These come from the clean-clone CI run of commit e05c911.

![Ramp at tt: settled output, DNL and INL](transfer.png)

![Full-scale steps at ss_cold and 85 C](settling.png)

![Spectrum of one model instance at tt, and model against transistors](spectrum.png)

## Layout

The current-source array is drawn in Magic by layout/sadtrim_array.tcl in a 16 x 16 common-centroid order with a dummy ring, and measures 322.7 um x 134.2 um. Every unary cell has the same centroid and the same second moments over its 16 sites, so a linear or quadratic gradient across the matrix cancels to first order: a 1% linear gradient gives 0.0044 LSB of INL and a 1% bow 0.0050 LSB, which the model bench prints. Its own configuration (signoff/sadtrim_array.toml) finds no DRC error, matches LVS, and simulates the extraction. The logic has its own routed layout of 60 um x 60 um from the OpenROAD flow. The rest of the macro is not drawn yet.

![Array layout](array_layout.png)
