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

The logic's outputs are held for at least 0.5 ns after the rising edge (a hold constraint in its SDC). Each latch opens its master on that edge, and a bit that changed sooner could pass its closing slave.

### Reset

rst_n low clears the register to code 0 at once, without a clock, and the latches pass code 0 to the array on the next falling edge. All current then flows into outp. The first rising edge after rst_n returns high captures a new code.

### Trim

The trim code sets the mirror ratio to (62 + trim) / 77.5 of nominal, in steps of 1.29%, from 0.80 at code 0 to 1.20 at code 31. Code 16 is the untrimmed default. The tester trims at 1.8 V with outn held at avdd through an ammeter, which then carries the whole array current, and full scale is the ammeter current at code 255 less that at code 0. It measures full scale at trim codes 8 and 24, solves the straight line for the code nearest 127.5 uA, measures that code, and where it lands more than half a step from the target also measures the neighbouring code towards it and keeps the closer one (sadtrim/trim.py).

### Supplies

avdd feeds the reference, the bias, the latches and the loads, and dvdd only the logic. Both may lie anywhere from 1.62 to 1.98 V. The macro has one ground, vss.

## Error model

Records too long for a transistor run, such as a 4096-sample spectrum, come from a Python model of the DAC (sadtrim/model.py). Each cell k carries c_k (1 - lambda D) into the load it is steered to, where D is that load's drop below avdd, so each side settles at D = A / (1 + lambda A), with A the sum of the weights R c_k of the cells on that side plus a small leak term. The output is the difference of the two drops. The model has four parts:

- Cell weights, fitted for each die by least squares to the settled outputs of a whole-circuit run at the codes that isolate each cell (0, 1, 2, 4, 8, 16k for k = 1 to 15, and 255).
- lambda, the output conductance per volt of drop, from two operating points of the reference chain, array and loads at code 0 with the outp load drop moved by 0.1 V.
- Switch timing. The delay from each falling clk edge to the crossing of each cell's switch gates is taken from the same whole-circuit run, for each cell and direction, and a late switch moves its weight's share of the period.
- Noise, integrated from 1 kHz to 5 MHz in a .noise run of the reference chain, array and loads at code 255 and added to each sample as white noise. ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate.

The model bench (sadtrim/modelbench.py) runs the whole circuit at its corner and mismatch seed in two parts joined by alterparam and reset, which keep the die. The first part steps through the isolating codes and fits the model. The second visits 35 codes that the fit did not use, 16k - 1 and 16k + 7 for every k and the model's four worst-INL codes among the rest, and the agreement row is the largest INL difference between model and transistors there. Codes 0 and 255 are visited in both parts, and the bench fails if they moved by more than 0.05 LSB, since that would mean another die.

For SFDR we draw 100 instances from the fitted die, each cell of n units moved by a fresh draw of sigma_unit / sqrt(n), where sigma_unit comes from 30 unit sources drawn in one block run. Each instance carries the die's own mismatch as well, so its cell spread is about 1.4 times that of a real part, which makes the figure pessimistic. The record is a full-scale tone of 2003 cycles in 4096 samples at 10 MS/s (4.89 MHz), each sample averaged over its period, and the row reports the SFDR that 90 of the 100 instances reach.

## Logic

The register and decoder (rtl/sadtrim_logic.sv) are taken through the stock OpenROAD flow on sky130_fd_sc_hd by synth/flow.py, timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners with a 5% derate. The routed netlist, written by write_cdl, is what every whole-circuit run simulates at transistor level. Its ports are not buffered, and the hold repair adds delay gates on the outputs to meet the 0.5 ns hold that the latches need. A self-checking testbench in Icarus Verilog (tb/sadtrim_logic_tb.sv) drives every code, a reset in mid-run and 2000 seeded random codes against its own reference model, and a second testbench checks that no output is unknown after reset while d is still unknown.
