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
| Latches | 19 static master-slave latches that take the decoded code on the falling clk edge and drive the switch gates between VL and avdd |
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

rst_n low clears the register to code 0 at once, without a clock, and the latches pass code 0 to the array on the next falling edge. All current then flows into outp. The first rising edge after rst_n returns high captures a new code.

### Trim

The trim code sets the mirror ratio to (62 + trim) / 77.5 of nominal, in steps of 1.29%, from 0.80 at code 0 to 1.20 at code 31. Code 16 is the untrimmed default. The tester trims at 1.8 V with outn held at avdd through an ammeter, which then carries the whole array current, and full scale is the ammeter current at code 255 less that at code 0. It measures full scale at trim codes 8 and 24, solves the straight line for the code nearest 127.5 uA, measures that code, and where it lands more than half a step from the target also measures the neighbouring code towards it and keeps the closer one (sadtrim/trim.py).

### Supplies

avdd feeds the reference, the bias, the latches and the loads, and dvdd only the logic. Each may lie anywhere from 1.62 to 1.98 V, independently of the other. The sign-off runs the code sequence with the supplies apart in both directions (avdd 1.62 V with dvdd 1.98 V at ss_cold, and avdd 1.98 V with dvdd 1.62 V at ff_hot). The macro has one ground, vss.

## Error model

Records too long for a transistor run, such as a 4096-sample spectrum, come from a Python model of the DAC (sadtrim/model.py). Each cell k carries c_k (1 - lambda D) into the load it is steered to, where D is that load's drop below avdd, so each side settles at D = A / (1 + lambda A), with A the sum of the weights R c_k of the cells on that side plus a small leak term. The output is the difference of the two drops. The model has four parts:

- Cell weights, fitted for each die by least squares to the settled outputs of a whole-circuit run at the codes that isolate each cell (0, 1, 2, 4, 8, 16k for k = 1 to 15, and 255).
- lambda, the output conductance per volt of drop, from two operating points of the reference chain, array and loads at code 0 with the outp load drop moved by 0.1 V.
- Switch timing. After a code change the output lacks charge in proportion to the step, because the switches act late and the loads settle (about 5 ns with the 1 pF bench load). Each cell's delay, and one difference between turning on and off, is fitted to the charge missing after every code change of the same whole-circuit run, and a late cell moves its weight's share of the period. At tt the unary cells come out near 5.8 ns and binary cell 0 near 7.5 ns.
- Noise, integrated from 1 kHz to 5 MHz in a .noise run of the reference chain, array and loads at code 255 and added to each sample as white noise. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.

The model bench (sadtrim/modelbench.py) runs the whole circuit at its corner and mismatch seed in parts joined by alterparam and reset, which keep the die. The first part steps through the isolating codes and fits the weights. The second visits 35 codes that the fit did not use, 16k - 1 and 16k + 7 for every k and the model's four worst-INL codes among the rest, and the agreement row is the largest INL difference between model and transistors there. The same difference for a model of ideal cells (every cell at its nominal share of the fitted mean unit) is printed beside it, and a project row holds the model's under a third of that, so that a model which had learnt nothing from the fit would fail. Codes 0 and 255 are visited in both parts, and the bench fails if they moved by more than 0.05 LSB, since that would mean another die. The cell delays are fitted once both parts have run.

For SFDR we draw 100 instances around the nominal die: the fitted leaks, output conductance and delays, with every cell at its nominal share of the fitted mean unit and moved by a fresh draw of sigma_unit / sqrt(n) for a cell of n units. sigma_unit comes from 30 unit sources drawn in one block run. The record is a full-scale tone of 2003 cycles in 4096 samples at 10 MS/s (4.89 MHz), and the row reports the SFDR that 90 of the 100 instances reach. The bench also prints the fitted die's own SFDR, the SFDR of the ideal codes of the record (67.4 dB, the floor that an ideal 8-bit converter would show on this tone) and the largest spur of the modelled effects alone, which is the model's record less the straight line through its codes, against the tone.

Every SFDR here is that of the period means, the output averaged over each clock period. That is the sampled sequence a following stage sees after filtering, and it is not the spectrum at the pins: the zero-order hold at the pins takes a further sinc off the tone, about 3.7 dB at 0.49 of the sample rate, and adds images above Nyquist.

### Transistor spectrum

Twice in each sign-off, at tt and at ss_cold, the model bench runs a third part on the nominal die: a full-scale tone of 63 cycles in 128 samples (4.92 MHz), preceded by its own last two samples, so that it plays as a tone that repeats. It prints the SFDR of the transistors' period means, of their settled samples, of the record's ideal codes, and of the model fitted on the same run for the same codes. A project row holds the model within 3 dB of the transistors, and another the transistors at 60 dB or more. The ideal codes of so short a record reach only 61.9 dB, at the phase that we chose for the best floor, so the 60 dB leaves 1.9 dB for the converter. In the CI run of commit 2de5a3c the transistors read 60.89 dB at tt and 60.79 dB at ss_cold, their settled samples 61.9 dB, and the model 60.81 and 60.80 dB, within 0.084 dB of the transistors. A run outside CI on commit 4cc9172, whose circuit is the same, read 61.02 dB at ff_hot, with the model 0.11 dB lower. The 1 dB between settled samples and period means is the settling term above, which lowers a near-Nyquist tone by about 11% and adds no spur.

![The 128-sample tone on transistors and in the model of the same die](tone.png)

## Logic

The register and decoder (rtl/sadtrim_logic.sv) are taken through the stock OpenROAD flow on sky130_fd_sc_hd by synth/flow.py, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The routed netlist, written by write_cdl, is what every whole-circuit run simulates at transistor level. Its ports are not buffered. The clock tree is built of clkdlybuf4s50_1 delay buffers, whose insertion delay meets the hold that the latches need (0.8 ns after the clk pin in the SDC: the slaves' closing at the slowest avdd plus 0.5 ns). The flow's repair steps are off, so no delay gate is added to the outputs and a shortfall would show in the hold slack. A self-checking testbench in Icarus Verilog (tb/sadtrim_logic_tb.sv) drives every code, a reset in mid-run and 2000 seeded random codes against its own reference model, and a second testbench checks that no output is unknown after reset while d is still unknown.

## Characteristics

Every figure below comes from `.ci/run` on a clean clone of commit 2de5a3c, run on 2026-12-23, which ended SIGNOFF PASS for both configurations. The transistor rows simulate the drawn array's extraction (Magic's, with couplings under 0.1 fF grounded at both ends), inside a macro whose other blocks are schematics with junction areas and whose logic is the routed netlist at transistor level. The model rows come from the error model, whose parameters come from transistor runs at the row's corner and seed. Mismatch rows use fixed seeds 1 and 2 (30 samples for the unit rows). The margin is the distance from the worst figure to the limit, as a share of the limit.

DNL and INL come from the ramp bench, which steps the 256 codes at 10 MS/s through the reference chain, bias, extracted array and loads, with each switch gate driven from the code pins at avdd or VL through 1 kOhm, as the latch drivers hold it once settled. With mismatch off it agrees with a ramp through the whole macro within 0.003 LSB of INL at every code at tt, ss_cold and ff_hot, in runs of both benches made by hand on 2026-12-23 (doc/failures.md). The function rows run the whole signal path, register, decoder and latches included.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| function_typical: code sequence at tt, largest settled error | at most 0.25 LSB | 0.0072 LSB | tt | 97% | extracted array |
| function_corners: the same at every corner | at most 0.5 LSB | 0.0088 LSB | ss_cold | 98% | extracted array |
| function_split_fast_logic (project row): avdd 1.62 V, dvdd 1.98 V | at most 0.5 LSB | 0.0087 LSB | ss_cold | 98% | extracted array |
| function_split_slow_logic (project row): avdd 1.98 V, dvdd 1.62 V | at most 0.5 LSB | 0.0054 LSB | ff_hot | 99% | extracted array |
| latch_hold (project row): slaves closed to first input move | at least 0.5 ns | 0.599 ns | ff_hot | 20% | extracted array |
| latch_hold_split_fast_logic (project row) | at least 0.5 ns | 0.735 ns | ss_cold, dvdd 1.98 V | 47% | extracted array |
| latch_hold_split_slow_logic (project row) | at least 0.5 ns | 0.894 ns | ff_hot, dvdd 1.62 V | 79% | extracted array |
| dnl: 256-code ramp, untrimmed | at most 0.7 LSB | 0.038 LSB | ss_cold, seed 2 | 95% | extracted array |
| inl: endpoint INL of the ramp | at most 0.8 LSB | 0.074 LSB | ss_cold, seed 1 | 91% | extracted array |
| unit_sigma: sigma(I)/I of one unit | at most 1% | 0.39% | ss_cold, trim 0 | 61% | extracted array |
| unit_sigma_schematic | at most 1% | 0.47% | ss_cold, trim 0 | 53% | array schematic |
| array_unit_sigma: the drawn array alone | at most 1% | 0.44% | tt, trim 0 | 56% | extracted array |
| full_scale_trimmed: after trim at 1.8 V, over 1.62 to 1.98 V | at most 2% | 0.26% | tt | 87% | extracted array |
| trim_at_pins_res_high (project row) | at most 2% | 0.23% | ss_cold | 89% | extracted array |
| settling to 0.5 LSB after a full-scale step | at most 50 ns | 37.2 ns | ss_cold, 85 C | 26% | extracted array |
| power_analog at 10 MS/s | at most 0.8 mW | 0.407 mW | tt | 49% | extracted array |
| loop_phase_margin of the V-I loop | at least 60 deg | 84.6 deg | ff_hot, 85 C | 41% | extracted array |
| startup: supply ramp to within 1% of full scale | at most 20 us | 13.4 us | ss_cold, 85 C | 33% | extracted array |
| startup_final_level (project row) | at most 2% | 0.97% | ff_hot, 85 C | 52% | extracted array |
| startup_final_level_trim_high (project row) | at most 2% | 0.36% | ss_cold, -20 C, trim 31 | 82% | extracted array |
| sfdr: near-Nyquist tone, level met by 90 of 100 instances | at least 50 dB | 66.57 dB | ss_cold, seed 1 | 33% | model |
| sfdr_typical (project row) | at least 50 dB | 66.66 dB | tt, seed 1 | 33% | model |
| die_sfdr_typical (project row): the fitted die itself | at least 50 dB | 66.74 dB | tt, seed 1 | 33% | model |
| model_inl: INL difference, model against transistors | at most 0.25 LSB | 0.0074 LSB | ss_cold, seed 1 | 97% | model and extracted array |
| model_agreement_against_ideal (project row) | at most 0.333 | 0.213 | ff_hot, seed 2 | 36% | model and ideal cells |
| switch_skew (project row): spread of gate crossings | at most 100 ps | 92.0 ps | ss_cold, seed 1 | 8% | extracted array |
| tone_transistor_sfdr (project row): 128-sample tone, nominal die | at least 60 dB | 60.79 dB | ss_cold | 1.3% | extracted array |
| tone_model_error (project row) | at most 3 dB | 0.084 dB | tt | 97% | model and extracted array |
| logic_bench: failures of the self-checking testbench | 0 | 0 | | | RTL in Icarus |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL in Icarus |
| setup_slack, worst of ss 100 C and ff -40 C with 5% derate | at least 0 ns | 46.1 ns | worst of both corners | | routed logic |
| hold_slack, the same corners | at least 0 ns | 0.115 ns | worst of both corners | | routed logic |
| route_violations | 0 | 0 | | | routed logic |
| full_scale_trimmed_temperature (stretch): trimmed at 27 C, held over -20 to 85 C | at most 3% | 2.71% | ss_cold | 10% | extracted array |
| sfdr_stretch | at least 55 dB | 66.57 dB | ss_cold, seed 1 | 21% | model |
| power_logic (reported only) | none | 6.19 uW | tt | | routed logic, transistors |

Both stretch rows are met. No row is pending. The temperature stretch row and the transistor tone have the least margin. The res_high_po loads drift by +0.51e-3 /C and nothing in the reference corrects for it, and the tone's period means lose about 1.1 dB to the settling of the output after each step, against an ideal-code floor of only 61.9 dB for so short a record.

The same run gives the model's other parameters at each corner and seed. The unit sigma from the 30-source block run ranged from 0.26% to 0.47%, lambda from 18.8 to 31.2 ppm/V (ss_cold to ff_hot), the noise estimate from 0.0195 to 0.0196 LSB rms, and the spread of switch-gate crossings over cells and directions from 29.8 to 92.0 ps on the mismatch dies. Over the eight model runs, codes 0 and 255 read the same within 0.006 LSB before and after the reset that joins the parts.

The planted faults are all caught in that run. A latch that drives its switch gates the wrong way round fails function_typical (7.78 LSB), decoder bits b2 and b3 crossed at the latch inputs fail die_sfdr_typical (39.3 dB at tt), a decoder comparison off by one fails logic_bench (2125 failures), and unit drain vias that ignore the row flip fail the array's LVS.

## Trim spread

`make trim-spread` runs the production trim on 200 model dies at each corner, drawn from a 30-sample Monte Carlo of the reference chain, trim mirror, bias and array. Every die trimmed to within 2% and none fell outside the trim range. The worst residual was +1.0% at ff_hot, where the small legs come out short and the carry from code 7 to 8 is 1.3 steps. doc/trim_spread.md has the tables and the run that made them.

![Trim codes and full-scale error after trim](trim_spread.png)

## Curves

scripts/datasheet_plots.py generates these plots and the tone plot above from the spec folder of a sign-off run (`make datasheet`). These come from the CI run of commit 2de5a3c.

![Ramp at tt: settled output, DNL and INL](transfer.png)

![Full-scale steps at ss_cold and 85 C](settling.png)

![Spectrum of one model instance at tt, and model against transistors](spectrum.png)

## Layout

The current-source array is drawn in Magic by layout/sadtrim_array.tcl in a 16 x 16 common-centroid order with a dummy ring, and measures 322.7 um x 134.2 um. Its own configuration (signoff/sadtrim_array.toml) finds no DRC error, matches LVS, and simulates the extraction. The logic has its own routed layout of 60 um x 60 um from the OpenROAD flow. The rest of the macro is not drawn yet.

![Array layout](array_layout.png)
