# sadtrim

sadtrim is an 8-bit, 10 MS/s segmented current-steering DAC hard macro for a SKY130 impedance-sensor chip. It sinks 255 units of 500 nA from a pair of on-macro 4 kOhm res_high_po loads, and a production tester trims its full scale through five trim pins. Leaf cells are xschem schematics, everything above them is hand-written SPICE, and the register and 4-to-15 decoder are SystemVerilog synthesised on sky130_fd_sc_hd and simulated at transistor level in every whole-circuit run.

```
 vref -> [OTA] -> [lvt follower + 50 kOhm] --Iref 10 uA--> [5-bit PMOS trim mirror] --8 uA--> [bias: VBN VBC VL]
                                                                  trim[4:0]                                |
 d[7:0] -> [register + decoder, kit cells on dvdd] -> 19 x [master-slave latch + driver on avdd] -> [array: 15 x 16 + 8,4,2,1 units] -> outp/outn
 clk ---------------------------------------------------------------^ falling edge                           [2 x 4 kOhm to avdd]
```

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

## Results

RESULTS

Every bench also checks that the bias sits in its working window (VBN from 0.45 to 1.2 V, VBC 0.2 to 0.8 V above VBN, and the full scale within 0.7 to 1.35 times the nominal of its trim code) and fails with an error outside it, because a DC solve can land the reference chain in a second state with VBN near 1.64 V.

## Use

Set up and run the main job, the code sequence at tt, which writes the differential output to build/signoff/sadtrim.sim.function/spec/function/tt/function.txt and its plot to doc/function_tt.png:

    python3 -m pip install numpy scipy matplotlib && make run

![Differential output of the code sequence at tt](doc/function_tt.png)

Pass the tests:

    python3 -m pytest -q tests

## Tools

The project needs `signoff`, the sign-off command installed on these machines; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem, Yosys with the OpenROAD flow scripts, the sky130A kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (matplotlib for the plot). `.ci/run` installs the Python packages and runs the build, the tests and the sign-off.
