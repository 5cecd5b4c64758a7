# sadtrim

sadtrim is an 8-bit, 10 MS/s segmented current-steering DAC hard macro for a SKY130 impedance-sensor chip. It sinks 255 units of 500 nA from a pair of on-macro 4 kOhm res_high_po loads, and a production tester trims its full scale through five trim pins. Leaf cells are xschem schematics, everything above them is hand-written SPICE, and the register and 4-to-15 decoder are SystemVerilog, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow and simulated at transistor level in every whole-circuit run. doc/datasheet.md describes its operation and every figure.

```
 vref -> [OTA] -> [lvt follower + 50 kOhm] --Iref 10 uA--> [5-bit PMOS trim mirror] --8 uA--> [bias: VBN VBC VL]
                                                                  trim[4:0]                                |
 d[7:0] -> [register + decoder, kit cells on dvdd] -> 19 x [master-slave latch + driver on avdd] -> [array: 15 x 16 + 8,4,2,1 units] -> outp/outn
 clk ---------------------------------------------------------------^ falling edge                           [2 x 4 kOhm to avdd]
```

## Results

From `.ci/run` on a clean clone of commit a160586 (2026-12-23, CI=true, empty HOME): both configurations ended SIGNOFF PASS, with every row met and every planted fault caught, in 43 min 5 s and 221 CPU minutes on 8 cores. The transistor rows simulate the extracted array. doc/datasheet.md has the rest.

| Row | Limit | Worst | Margin | Source |
|---|---|---|---|---|
| function_typical | 0.25 LSB | 0.0072 LSB (tt) | 97% | transistors |
| function_corners | 0.5 LSB | 0.0088 LSB (ss_cold) | 98% | transistors |
| latch_hold (project row) | at least 0.5 ns | 0.60 ns (ff_hot) | 20% | transistors |
| latch_hold at avdd 1.62 V, dvdd 1.98 V | at least 0.5 ns | 0.73 ns (ss_cold) | 47% | transistors |
| latch_hold at avdd 1.98 V, dvdd 1.62 V | at least 0.5 ns | 0.89 ns (ff_hot) | 79% | transistors |
| dnl | 0.7 LSB | 0.052 LSB (ss_cold) | 93% | transistors |
| inl | 0.8 LSB | 0.083 LSB (ss_cold) | 90% | transistors |
| unit_sigma | 1% | 0.39% (ss_cold, trim 0) | 61% | transistors |
| full_scale_trimmed | 2% | 0.26% (tt) | 87% | transistors |
| settling | 50 ns | 37.2 ns (ss_cold, 85 C) | 26% | transistors |
| power_analog | 0.8 mW | 0.407 mW (tt) | 49% | transistors |
| sfdr | at least 50 dB | 66.5 dB (ss_cold) | 33% | model |
| model_inl | 0.25 LSB | 0.0075 LSB (ss_cold) | 97% | model against transistors |
| hold_slack (0.8 ns hold) | at least 0 ns | 0.115 ns | | routed logic |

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

`.ci/run` on a clean clone of commit e5419a2, run on 2026-12-23 with shared/ beside it, CI=true and an empty HOME, exited 0. pytest gave 177 passed, and both configurations ended SIGNOFF PASS: signoff/sadtrim.toml with its 21 spec rows and 3 planted faults, and signoff/sadtrim_array.toml with DRC, LVS (705 devices, 43 ports), extraction, its row and its planted fault. signoff/pending holds no open item. The table of every row, with its worst figure, corner, margin and source, is in doc/datasheet.md. The transistor rows simulate the drawn array's extraction (Magic's, with couplings under 0.1 fF grounded at both ends by scripts/lump_caps.py) inside a macro whose other blocks are schematics, so `signoff` reports them as met on the schematic.

The least margins are settling (37.3 ns against 50 ns, ss_cold at 85 C) and the temperature stretch row (2.74% against 3%, which gates nothing). The error model agrees with the transistors within 0.0056 LSB of INL at the codes it did not fit, and the SFDR that 90 of 100 model instances reach is 67.2 dB against 50 dB.

The planted faults are all caught. A latch that drives its switch gates the wrong way round fails function_typical, decoder bits b2 and b3 crossed at the latch inputs fail sfdr, a decoder comparison off by one fails logic_bench, and unit drain vias that ignore the row flip fail the array's LVS.

### Array layout

The array is drawn by layout/sadtrim_array.tcl from the common-centroid order of scripts/array_netlist.py. It measures 322.7 um x 134.2 um (43,325 um2) and is built into build/layout by `make layout`.

![Array layout](doc/array_layout.png)

### Crossings and mismatch

`make crossings` runs each block's shortest bench at the four crossings of the specification's ranges, and `make mismatch` runs the ramp at tt with ten seeds. Both write doc/crossings.md. Every crossing met every row, and over the ten seeds the worst DNL was 0.057 LSB (seed 5) and the worst INL 0.080 LSB (seed 6), on the extracted array. Both records were made on commit fbb0277, with the synthesised logic netlist that the routed one has since replaced, and were not rerun.

### Simulation time

The CI run of commit a160586 took 221 CPU minutes against 263 before and against the 200 that a two-core machine needs, so the budget is not met yet. doc/failures.md has the profile, each step and its saving, and what is left. Two further changes (the unit decks' noopiter and fewer jobs on a large machine) came after that run and have not been measured by a whole CI run. The older record below is from commit e5419a2.


The whole `.ci/run` of commit e5419a2 took 44 min 52 s on 8 cores and 263 min of user CPU time (6 min of system time), under `/usr/bin/time -v`. That misses the 30 minutes that CI aims at. The main configuration's spec check took 1,828 s and its three planted faults 787 s, most of it the six model runs of the crossed-bits fault. The array's configuration ran beside it on two cores.

The run times below are from the same run, read from the run folders, with every core busy. The routed logic, with its clock tree and hold delay gates, made every whole-circuit run slower than the synthesised netlist before it (the ramp from 89.5 to 113 CPU minutes in all), and doc/failures.md records what we tried.

| Bench | Runs | Longest run | All runs | minutes |
|---|---|---|---|---|
| ramp | 6 | 19.9 min (ss_cold) | 113.2 min | 50 |
| model | 6 | 4.5 min (tt) | 25.5 min | 12 |
| function | 3 | 6.9 min (ff_hot) | 20.4 min | 15 |
| step | 6 | 2.2 min | 12.4 min | 5 |
| startup | 7 | 2.1 min | 12.9 min | 4 |
| trim | 3 | 3.1 min | 8.9 min | 10 |
| power | 1 | 4.6 min | 4.6 min | 10 |
| unit, unit_schematic | 360 | 0.1 min | 36.1 min | 1 |
| loop | 6 | 0.1 min | 0.6 min | 1 |
| flow | 1 | 0.9 min | 0.9 min | 3 |
| logic | 1 | under 0.1 min | under 0.1 min | 1 |

The ramp deck alone runs with reltol = 2e-3 and a 10 ns step limit. That takes a fifth off its time, and the settled samples of a 15-period run moved by 0.0045 LSB at most against the default tolerance. The model deck instead runs trapezoidal steps with trtol = 1, because the configuration's steps let latches flip between time steps in its code jumps (doc/failures.md).

Every bench also checks that the bias sits in its working window (VBN from 0.45 to 1.2 V, VBC 0.2 to 0.8 V above VBN, and the full scale within 0.7 to 1.35 times the nominal of its trim code) and fails with an error outside it, because a DC solve can land the reference chain in a second state with VBN near 1.64 V.

## Use

Set up and run the main job, the code sequence at tt, which writes the differential output to build/signoff/sadtrim.sim.function/spec/function/tt/function.txt and its plot to doc/function_tt.png:

    python3 -m pip install numpy scipy matplotlib && make run

![Differential output of the code sequence at tt](doc/function_tt.png)

Pass the tests:

    python3 -m pytest -q tests

Draw the array and extract it (`make layout extract`), redraw its picture with `make layout-png` (needs $PYTHON_EXE with the klayout module), and rerun the sweeps beyond CI with `make crossings` (about 45 CPU minutes), `make mismatch` (ten ramp runs, about 150 CPU minutes) and `make trim-spread` (90 Monte Carlo runs, about 14 minutes on 3 cores). `make datasheet` redraws the datasheet's curves from the spec folder of a whole sign-off run.

## Tools

The project needs `signoff`, the sign-off command installed on these machines; its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice, xschem, the OpenROAD flow scripts with Yosys, Icarus Verilog, the sky130A kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (matplotlib for the plots). `.ci/run` installs the Python packages and runs the build, the tests and the sign-off.
