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

All figures below are from the schematic (no layout is drawn yet) and come from `signoff run signoff/sadtrim.toml` inside `.ci/run` on a clean clone of commit fad870c, run on 2026-12-22 over tt, ss_cold and ff_hot. The margin is the distance from the worst figure to the limit, as a share of the limit.

| Row | Worst figure | Where | Limit | Margin |
|---|---|---|---|---|
| function_typical | 0.017 LSB | tt | 0.25 LSB | 93% |
| function_corners | 0.026 LSB | ss_cold | 0.5 LSB | 95% |
| dnl | 0.076 LSB | ss_cold, seed 1 | 0.7 LSB | 89% |
| inl | 0.097 LSB | ss_cold, seed 1 | 0.8 LSB | 88% |
| unit_sigma | 0.93% | ss_cold, trim 0 | 1% | 7% |
| unit_sigma_schematic | 0.93% | ss_cold, trim 0 | 1% | 7% |
| full_scale_trimmed | 1.827% | ss_cold (code 26) | 2% | 9% |
| settling | 37.4 ns | ss_cold, 85 C | 50 ns | 25% |
| power_analog | 0.406 mW | tt | 0.8 mW | 49% |
| loop_phase_margin | 84.4 deg | ff_hot, 85 C | at least 60 deg | 41% |
| startup | 6.24 us | ss_cold, 85 C | 20 us | 69% |
| trim_at_pins_res_high (own row) | 1.827% | ss_cold | 2% | 9% |
| full_scale_trimmed_temperature (stretch) | 2.81% | ff_hot | 3% | 6% |
| power_logic (reported only) | 5.45 uW | tt | none | |

Every transistor row of the specification is met. The error model rows (sfdr, model_inl), the logic bench, reset test and flow rows, the drawn array and three of the four planted faults are not built yet and stand in signoff/pending. The planted circuit fault (one unary cell's cascode gate on VBN) is caught by function_typical at 2.39 LSB. The unit row at ss_cold and trim 0 and the trimmed full scale at ss_cold have the least margin.

### Simulation time

A whole-circuit period costs about 3 s of one thread at tt and 4 s at ss_cold. A 10-period run of the function deck at ss_cold took 74 s, of which 35 s went to loading the models and the operating point (the deck that `signoff sim` wrote, with its transient cut to 1 us, under `/usr/bin/time` on 2026-12-22). Each bench's minutes are set at about twice the longest run measured with `signoff sim signoff/sadtrim.toml BENCH --corner CORNER` on the same day, with other runs alongside on 8 cores.

| Bench | Runs in the sign-off | Longest run measured | minutes |
|---|---|---|---|
| function | 3 | 3.4 min (ff_hot) | 7 |
| ramp | 6 | 16.5 min (ss_cold) | 34 |
| unit, unit_schematic | 360 | a few seconds | 1 |
| trim | 3 | 2.2 min | 5 |
| step | 6 | 1.2 min | 3 |
| power | 1 | 1.8 min | 4 |
| startup | 6 | 1.2 min | 3 |
| loop | 6 | under 5 s | 1 |

The whole `.ci/run` of commit fad870c took 22 min 9 s on 8 cores and 146 min of user CPU time. Its spec check took 1,132 s and the planted fault 173 s.

Every bench also checks that the bias sits in its working window (VBN from 0.45 to 1.2 V, VBC 0.2 to 0.8 V above VBN, and the full scale within 0.7 to 1.35 times the nominal of its trim code) and fails with an error outside it, because a DC solve can land the reference chain in a second state with VBN near 1.64 V.

## Use

Set up and run the main job, the code sequence at tt, which writes the differential output to build/signoff/sadtrim.sim.function/spec/function/tt/function.txt and its plot to doc/function_tt.png:

    python3 -m pip install numpy scipy matplotlib && make run

![Differential output of the code sequence at tt](doc/function_tt.png)

Pass the tests:

    python3 -m pytest -q tests

## Tools

The project needs `signoff`, the sign-off command installed on these machines; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem, Yosys with the OpenROAD flow scripts, the sky130A kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (matplotlib for the plot). `.ci/run` installs the Python packages and runs the build, the tests and the sign-off.
