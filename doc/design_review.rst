Design review
=============

The plan was reviewed before design work. This table keeps each finding with the run or test that covers it.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1 unit device too small
     - 7 um2 unit gives 1.3 to 1.7% at ss_cold, trim 0
     - serious
     - unit of W 1.4 um, L 18 um (25 um2), later two W 1.4 um, L 15 um devices in series (42 um2) after RV4
     - rows unit_sigma and unit_sigma_schematic at trim 0 and 31 on every corner; startup row at ss_cold
   * - DR2 unit figure counted the reference chain
     - common error of about 1% read as cell mismatch
     - serious
     - normalise within the sample, 500 nA x (I(1) - I(0)) / ((I(255) - I(0)) / 255)
     - sadtrim.measure.unit_current_na and its tests; bench unit
   * - DR3 agreement codes missed the binary cells
     - swapped b1 and b2 weights score 0 LSB on a 33-code staircase
     - serious
     - fit on isolating codes (0, 1, 2, 4, 8, 16k, 255), compare on 16k - 1, 16k + 7 and the model's four worst-INL codes
     - tests/test_model.py feeds the agreement a model with the b1 and b2 weights swapped and requires about 2 LSB, which fails the row; row model_inl on every corner and seed (0.0056 LSB worst, ss_cold seed 2, CI run of commit e5419a2)
   * - DR4 model and transistors on two dies
     - two draws differ by about 0.3 LSB of INL
     - serious
     - fit and compare in one whole-circuit run, two parts joined by alterparam and reset; block runs give only lambda, noise and the unit sigma
     - row model_inl on every corner and seed; the bench logs each fitted cell and fails if codes 0 and 255 move by more than 0.05 LSB across the reset (they moved by under 0.006 LSB in all six runs of the CI run of commit e5419a2)
   * - DR5 kind models cannot judge the drawn array
     - no DRC, LVS or extraction check
     - serious
     - own configuration of kind analog for the drawn array
     - signoff/sadtrim_array.toml ends SIGNOFF PASS (DRC, LVS, extraction, row array_unit_sigma 0.44%) in the CI run of commit e5419a2
   * - DR6 phase margin could not be measured
     - OTA output, follower gate and feedback in one cell
     - serious
     - sadtrim_ota and sadtrim_follower as separate cells
     - bench loop, row loop_phase_margin
   * - DR7 CPU budget did not close
     - about 200 CPU minutes before start-up and faults
     - serious
     - timed runs set the bench minutes
     - the CI run of commit e5419a2 took 44 min 52 s and 263 CPU minutes against the 30-minute aim (README, simulation time)
   * - DR8 untrimmed cascode bias at high trim codes
     - Vds margin falls to 7 to 17 mV at trim 31
     - minor
     - VBC from a 4-unit NMOS copy of the trimmed current
     - bench unit at trim 0 and 31
   * - DR9 temperature stretch row fails by design
     - res_high_po tc1 gives -3.2% at 85 C
     - minor
     - unmet at 85 C on a slow, res-high die with mismatch; CTAT correction is later work
     - bench trim, fs_error_temp_pct, 1.8 V, die without mismatch only
   * - DR10 half-step term understated
     - 0.75% at ff, not 0.65%
     - minor
     - budget reads 1.55% against 2%
     - bench trim
   * - Second review, case 1: full scale at the pins
     - a res-high die read through the internal load ships 12% low
     - serious
     - full scale is the ammeter current into outn held at avdd, in the trim bench and sadtrim.trim
     - bench trim; the project's row trim_at_pins_res_high at ss_cold, which carries res high
   * - RV1 bypass option made most misses
     - bypass=1 let the reference loops wander while the array switched: 0.436 LSB of function error, 88.7 ns of settling (sign-off run at commit 959e21a)
     - serious
     - no bypass option in the configuration or any deck
     - bench function at tt (0.017 LSB) and bench step on every corner (37.4 ns worst), CI run of commit fad870c
   * - RV2 decks ran on several threads
     - reruns of the unit Monte Carlo landed in the false state at different codes
     - serious
     - one thread through the spice init and at the top of every control block
     - every bench; reruns of function at tt give the same figure
   * - RV3 benches accepted a false DC state
     - VBN near 1.64 V and tens of mA in the array still gave unit and trim figures
     - serious
     - every bench checks VBN, VBC and the full scale against a working window and fails outside it
     - sadtrim.measure.check_bias and check_full_scale with their tests, test_post's false-state records, and every bench
   * - RV4 unit sigma has little margin
     - 0.93% at ss_cold and trim 0 against the 1% row, with 13% spread in a 30-sample estimate (rerun of the unit bench in the review of the first whole circuit)
     - serious
     - the unit is two W 1.4 um, L 15 um devices in series, since the kit bins nfet_01v8 only to L 20 um; four other sizes are recorded in doc/failures.md
     - rows unit_sigma (0.39%, extracted array), unit_sigma_schematic (0.47%) and array_unit_sigma (0.44%), all at trim 0, in the CI run of commit e9fd98f
   * - RV5 full scale sags at low supply on the slow corner
     - trimmed at ss, full scale falls 1.83% from 1.8 V to 1.62 V; start-up at ss_cold and trim 31 settles 13% low (runs of the review of the first whole circuit)
     - serious
     - the NMOS drain switches of the trim legs lost their drive with the source near VBN; they are now PMOS driven from inverters, and the full scale at ss_cold and trim 31 changes by 0.16% from 1.62 to 1.98 V (hand DC runs)
     - the project's row startup_final_level_trim_high (0.41% at ss_cold, -20 C, trim 31) and full_scale_trimmed (0.215% worst), CI run of commit e9fd98f; bench unit and startup at the crossings in doc/crossings.md
   * - RV6 start-up figure accepts a wrong final state
     - the bench times settling to its own final value
     - minor
     - the bench also prints final_error_pct, the distance of the output 30 us after the ramp from the full scale that its trim code sets, and the project's row startup_final_level holds it within 2%
     - row startup_final_level (0.92% worst, ff_hot at 85 C, CI run of commit e9fd98f); tests of the start-up post in test_post
   * - RV7 smaller repairs
     - power deck gave no figure; the loop break unloads the OTA; no neighbouring-code step in the trim; no plot of the main job
     - minor
     - power deck and plot fixed; a copy of the follower, its drain following iref, loads the OTA side of the loop break; the trim measures the neighbouring code towards the target when the verified error exceeds half a step and keeps the closer
     - bench power; bench loop (84.6 deg worst); sadtrim.trim and test_trim; make run writes doc/function_tt.png
   * - RV8 supplies never run apart, hold rests on delay gates
     - avdd 1.62 V with dvdd 1.98 V speeds the logic by about a third while the latch clock stays, so the 0.5 ns hold from 14 delay gates timed on dvdd alone was expected to fall to 0.2 to 0.3 ns
     - serious
     - the register's clock tree is built of delay buffers, whose insertion delay holds the outputs; the flow's repair steps are off, so no delay gate is added and a shortfall shows in the hold slack; the SDC asks 0.8 ns, the slaves' closing on avdd at 1.62 V plus 0.5 ns
     - the function bench measures the hold margin from its waveforms (sadtrim.measure.hold_margin and its tests); the project's rows latch_hold at every corner, latch_hold_split_fast_logic (ss_cold, dvdd 1.98 V), latch_hold_split_slow_logic (ff_hot, dvdd 1.62 V), function_split_fast_logic and function_split_slow_logic, and the hold_slack row, in the CI run of commit a160586; the model bench at both split pairings outside CI (doc/failures.md)
   * - RV9 SFDR rests on terms never compared with transistors
     - instances are the fitted die plus a fresh draw; switch timing from gate crossings; a transistor record outside CI read 5.5 to 6.2 dB under its ideal codes while the model read 0.2 dB under them
     - serious
     - instances are drawn around the nominal die; the bench prints the die's own SFDR, the ideal codes' floor and the spur of the modelled effects; the gap was a record that began after a preroll at code 0 (one period with a 140 LSB step) and a missing linear term, the charge that the settling output lacks after each step (about 5.8 ns of delay against 0.4 to 0.6 ns of gate crossing), now fitted per cell from the output's charge; the transistor record starts after its own last samples (doc/failures.md)
     - the model bench's 128-sample transistor record on the nominal die at tt and ss_cold, held by the project's rows tone_model_error (model within 3 dB; 0.084 dB worst) and tone_transistor_sfdr (at least 60 dB; 60.79 dB worst, ss_cold) in the CI runs of commits 4cc9172 and 2de5a3c; runs outside CI at all three corners; test_model (nominal die, instance spread, spur of the effects, short record floor, delays from a known charge, period means of a settling step)
   * - RV10 model agreement row cannot fail
     - a model of ideal cells also agrees within 0.25 LSB, and a conductance wrong by 100 times moves the figure by 4e-5 LSB
     - serious
     - the bench prints the agreement of ideal cells at the same codes beside the model's; the conductance, unit sigma and delay arithmetic are functions of sadtrim.model with known-answer tests
     - the project's row model_agreement_against_ideal (ratio at most 1/3, every corner, both seeds; 0.213 worst, ff_hot, in the CI run of commit 2de5a3c); test_model (25 ppm/V from two drops, swapped drops refused, unit sigma of known currents, ideal cells agree worse than the fitted die)
   * - RV15 switch edges not aligned
     - one driver size drives switch gates of 1 to 14 fF, so the binary cells switch about 0.13 ns before the unary ones; spread 120 to 293 ps
     - serious
     - the latch bank tops each binary on and onb line up with a dummy NMOS gate to a unary switch's width, drain and source on avdd
     - the project's row switch_skew (spread of gate crossings at most 100 ps, every corner, both seeds; 92.0 ps worst, ss_cold, in the CI run of commit 2de5a3c, against 14 to 25 ps on the nominal die, so the rest is the latch drivers' mismatch); missed at 118.7 ps (ss_cold, seed 2) in the CI run of commit 5e77787, after the latch clear, the resized clock buffer and the wire loads, and repaired after RV24
   * - RV17 smaller repairs
     - a negative analog power and a loop of inverted sign pass their rows; the flow passes a constraint that failed to apply, counts no antenna violation and sets no driving cell; latches hold random states after power-up; block benches drive switch gates from ideal sources; twelve of sixteen deliberate code changes pass pytest; the layout script fits only 16 x 16 sites
     - minor
     - done: the power post fails unless analog power exceeds full scale times avdd and logic power is at least zero, the loop post fails unless the phase at 1 Hz lies within 45 deg of zero and the margin below 180 deg, and the flow fails unless its final SDC holds exactly one clock, no STA warning was logged, and both slacks are finite and under 100 ns; it adds the antenna violations to route_violations, and the SDC sets a buf_2 driving cell with 1 ns input edges. Later: rst_n reaches the latch bank through sadtrim_rstshift, an avdd inverter that reads the dvdd-level pin, and one clear line pulls the master and slave of every latch to code 0 while rst_n is low; the block benches drive the off switch gates to VL; known-answer tests catch a flipped turn-off delay, a wrong instance sigma, a noise term ten times too large, and a trim-spread summary computed wrongly in either order. The layout script's numbers for other matrix sizes stay open for the 10-bit mode; the script now checks its pitch against the netlist script's
     - test_post (test_power_sign, test_loop_sign) and test_flow (clock count, constraint warnings, slack range, antenna count, missing and garbled reports); benches power and loop and the flow in the CI run of commit a160586; the project's row startup_reset_level (rst_n held low through the supply ramp with the clock running and code 255 on the pins) 6.96e-05 LSB in the CI run of commit 5e77787, which could not see the clear and was replaced after RV22 by the reset rows, and function runs that start at code 0 (doc/failures.md); test_model and test_spread (the deliberate changes tried, each failing a test)
   * - F2 simulation budget could not close
     - the six ramp runs alone take 120 of 150 CPU minutes, the new rows add 90 to 110, and delay gates cost more than their share of devices
     - serious
     - a profile of the function run (doc/failures.md) found the extraction's default drain and source resistance and the logic's slow edges as the largest costs; the hold is met by the clock tree, the extraction is simulated with nrd = nrs = 0, the model fault reruns two model runs, the unit decks load once, and the step, start-up, trim and function decks have explicit step limits; the ramp bench, whose logic and latch edges took four fifths of a whole-circuit ramp's time points, now simulates the reference chain, bias, extracted array and loads with the switch gates driven from the pins, and agrees with the whole-circuit ramp within 0.003 LSB of INL at every code and corner with mismatch off (doc/failures.md); the function deck takes trapezoidal steps, which took its six runs from 38 to 30 minutes
     - the CI run of commit 2de5a3c took 183 CPU minutes, against 294 for commit 4cc9172 and 221 for commit a160586, and the run of commit 3ad0cb1, with the model's fit without mismatch and the fast cold split added, 178.4, where runs of the same simulations before the function deck's change took 178.5 to 207 (README, simulation time); test_measure (slot samples) and test_post (ramp); the run of commit 5e77787, with the latch clear, the resized clock buffer, the wire loads and one more start-up case, took 218 CPU minutes with its fault reruns cut short, and the budget is open again in signoff/pending; the cuts after RV22 to RV25 (unit operating points, one trim session a corner, no preroll, the crossed-bits fault on one tone run) were measured in the clean-clone run of commit e05c911 at 291 CPU minutes on a machine that ran the unchanged ramp and loop benches at about half the speed of the run of commit ca9b9e4 (246), so the budget stays open (README, simulation time)
   * - RV18 ramp puts ideal sources in place of the latch drivers
     - benches/ramp.sp drives the 38 switch gates from behavioural sources at avdd or VL behind a behavioural decoder, and the static equivalence rested on one run outside CI
     - serious
     - kept as a waiver of the specification's rule against ideal sources in place of or between the macro's blocks, written down in the deck, the README and the datasheet, because a ramp through the whole macro took 27 minutes at tt against under one; the function bench saves the 38 switch gates and VL and prints the largest distance of a settled gate from avdd or VL
     - the project's rows switch_gate_level (every corner), switch_gate_level_split_fast_logic, switch_gate_level_split_slow_logic and switch_gate_level_fast_cold_split, at most 3 mV, 0.018 mV worst (ff_hot) in the CI run of commit 3ad0cb1; `make ramp-compare` on the nominal die at tt, 0.0027 LSB of INL and 0.0006 LSB of DNL between the two ramps at every code (doc/crossings.md, 2026-12-24)
   * - RV19 SFDR instances no longer see the simulated cells
     - instances drawn around ideal cells, so a die with b2 and b3 crossed and a correct die both gave 66.75 dB on the locked row
     - serious
     - the model bench reruns its fit part in the same session after `alterparam mc_mm_switch=0` and a reset and draws the instances around that die, with the fitted die's delays; it fails if the rerun gives the fitted die's weights; the fitted die's own SFDR is held at every corner and seed; the crossed-bits fault is aimed at sfdr_typical, the typical-corner copy of the locked row
     - test_model (crossed bits 39.3 dB, cell 3 weak by 10% 54.9 dB against 66.7 dB for the correct die, weak by 20% 49.2 dB); at tt the rerun's weights equal those of a run without mismatch exactly (runs of 2026-12-24, doc/failures.md); rows sfdr, sfdr_typical and die_sfdr, 66.57 dB and 66.65 dB worst (ss_cold) in the CI run of commit 3ad0cb1, where the crossed-bits fault fails sfdr_typical at 39.27 dB
   * - RV20 transistor tone record is quantisation-limited and its comparison cannot fail
     - the 128-sample record's phase was picked for the best ideal-code SFDR, so transistors, model and codes shared every spur; a model with no cells and no delays met the 3 dB row
     - serious
     - the transistors' period means are compared with the model's record of the same codes and die bin by bin, where the rounding cancels; the figure is the largest bin of the difference against the tone, with the tone bin printed apart; the record is 15 cycles in 32 samples, sampled half a sample after the zero crossings; the transistors' own figure is the largest spur that they add to the straight line through their codes, which replaces tone_transistor_sfdr
     - test_model (a model without delays reads -17.6 dBc, one without a -62 dBc third harmonic -62 dBc, against the limit of -65 dBc); the project's rows tone_model_error (at most -65 dBc) and tone_added_spur (at most -70 dBc) at tt and ss_cold, -68.9 dBc (tt) and -72.7 dBc (ss_cold) in the CI run of commit 3ad0cb1
   * - RV21 hold not run at the fast cold split, flow's hold does not bound the transistors
     - no run at ff, -20 C, avdd 1.62 V and dvdd 1.98 V, where a run outside CI read 0.550 ns; the flow puts the earliest output 0.915 ns after the clk pin while the bench sees 0.73 ns at ff_hot
     - moderate
     - a function run at the fast cold split holds the hold and the code sequence; the function bench prints the slaves' latest closing after the clk pin, and the SDC's 0.8 ns is that closing's bound of 0.3 ns plus 0.5 ns; doc/failures.md takes the flow's 0.915 ns apart to the bench's 0.680 ns (Liberty against the kit's cell netlists 0.118 ns, routed wires absent from the simulated netlist 0.086 ns, derate, load, supply and threshold)
     - the project's rows latch_hold_fast_cold_split and function_fast_cold_split (ff_hot at -20 C, avdd 1.62 V, dvdd 1.98 V) and latch_slave_close (every corner), 0.552 ns, 0.0097 LSB and 0.275 ns (ss_cold) in the CI run of commit 3ad0cb1
   * - RV11 trim's verify step does not verify
     - a NaN, a dead ammeter or an infinite reading at the verify step returns a code, and nothing compares the kept value with 2%
     - serious
     - every reading must be a finite, positive current or the die is rejected with the code that gave it; the solved code is clamped to 0 to 31 and measured; the procedure steps one code at a time towards the target while the error falls and the reading lies more than half a step away, keeps the best measured code, and rejects a die only when that code misses 2%
     - test_trim (a NaN, 0 A, an infinite and a negative reading at codes 8 and 24 and at the verify step, a leg worth half its weight found at 0.0%, a line that puts the target at code 31.6 trimmed to code 31, a die beyond reach and a best code at +4.52% rejected); the trim bench and the trim spread in the CI run of commit 5e77787 (full_scale_trimmed 0.26%, trim_at_pins_res_high 0.22%)
   * - RV12 trim spread ran at the wrong temperature
     - scripts/trim_spread.py overrides only the supply, so the corners trim at -20 C and 85 C
     - serious
     - scripts/trim_spread.py passes temp=27 with the supply and fails unless every run deck holds .temp 27; doc/trim_spread.md and its plot are rewritten from that run
     - `make trim-spread` on 2026-12-24 (every die within 2%, worst +0.87% at ff_hot, none rejected; doc/trim_spread.md)
   * - RV13 PMOS trim-leg switches leak at ff_hot
     - the off W 4, L 0.15 switches lose about 15 nA a leg, and the carries from 7 to 8 and 15 to 16 are 1.34 and 1.49 steps
     - serious
     - the five drain switches of the trim legs have L 0.5, which blocks an off leg; the trim_steps bench solves the reference chain and bias at every trim code in one run a corner
     - the project's rows trim_step_min and trim_step_max (every step within 0.5 to 1.5 mean steps of codes 0 to 31, every corner) , 0.983 to 1.005 in the CI run of commit 5e77787 and 0.982 to 1.006 at the six crossings (doc/crossings.md); the L 0.15 switches read 0.79 to 1.80 mean steps at ff, 85 C and 1.98 V (doc/failures.md); test_measure and test_post (known steps of a leaking leg, a short, broken or falling sweep)
   * - RV14 schematic parts carry no estimated wire loads
     - the latch bank and the top-level nets are schematic without wire loads, and the simulated logic netlist carries no routed wire capacitance
     - serious
     - every route between blocks that is still schematic carries an estimated load at 0.15 fF/um over the lengths of the README's floorplan: the 38 gate lines, ck and ckb, clk, the clear line, VBN, VBC and VL, the reference chain's nets and outp and outn; the register's outputs carry none, because a later data edge only adds hold margin and their setup slack is about 45 ns; the clock buffer was widened to keep the slaves' closing under 0.3 ns with its 50 fF spine (doc/failures.md); the datasheet states 1.4 pF a side as the largest output load that settles within 50 ns at ss_cold and 85 C
     - every whole-circuit row in the CI run of commit 5e77787, among them latch_slave_close 0.261 ns and settling 37.8 ns (ss_cold, 85 C); switch_skew read 118.7 ps there, over its 100 ps, and stands in signoff/pending; step bench runs outside CI at ss_cold and 85 C with 1.4, 1.5 and 2 pF a side, 49.6, 52.5 and 66.4 ns (datasheet)
   * - RV16 unary cells do not cancel a quadratic gradient
     - every round of the placement gives its sites to cells 4 to 18 in the same order
     - serious
     - each unary cell takes, in every quadrant, four sites that cover one row and one column from each of the two halves {0, 3, 5, 6} and {1, 2, 4, 7} of the distances from the centre lines, whose sums and sums of squares are equal, so every unary cell has the same mean x^2 and y^2; the array is redrawn from that order; the error model takes a linear and a quadratic gradient over the sites, and the model bench prints their INL for a 1% gradient
     - test_placement (every centroid within 0.01 site of the centre, cell 0 aside; second moments of the unary cells and cell 3 equal, where the old order spread them by 23 site^2); test_model (a 1% bow gives 0.098 LSB with the old order and 0.0050 LSB with the new, a 1% linear gradient 0.0044 LSB); `signoff run signoff/sadtrim_array.toml` SIGNOFF PASS on the redrawn array in the CI run of commit 5e77787
   * - RV22 reset row cannot show the latch clear
     - rst_n also resets the input register and the clock ran, so the latches loaded code 0 through their normal path; with the clear line tied to vss the row still read under 0.001 LSB
     - serious
     - the reset bench stops the clock, low in one case and high in the other, starts every master and slave at full scale by initial conditions, pulses rst_n low and releases it before any clock edge; its post fails unless the output sits at full scale before rst_n falls and the clock never moves; the supply-ramp reset case of the start-up bench is gone
     - the project's rows reset_level_clock_low and reset_level_clock_high (at most 0.5 LSB from code 0 from 0.5 us after rst_n falls to 1.5 us after it rises, tt), 0.0006 and 0.0020 LSB in the clean-clone CI run of commit e05c911, where the planted fault clear_line_grounded.patch (clear line tied to vss), aimed at reset_level_clock_low, was caught; it read 255 LSB in both rows in a `signoff sim` run of 2026-12-25; test_post (known codes, clock stopped high, a code after the release, latches not at full scale, a moving clock, rst_n never released, a dead bias, a missing outn)
   * - RV23 added-spur row measures settling, not distortion
     - a fit of gain and offset alone leaves a uniform settling delay's rounding error as a spur, so 9 ns of delay fails -70 dBc and a -75 dBc third harmonic is invisible
     - moderate
     - sadtrim.model.spur_dbc fits the gain, the offset and the first difference of the codes of the periodic record, so a uniform delay reads as linear; the datasheet says what the figure is
     - test_model (a uniform delay of 5.8 ns and of 9 ns, 9% of a period, reads under -90 dBc; a -65 dBc and a -62 dBc third harmonic behind the 9 ns delay read within 2 dB, the -65 dBc one failing the limit; a unary cell 2% strong reads over -70 dBc); the project's rows tone_added_spur (tt, ss_cold) and tone_added_spur_typical (tt), -73.1 dBc worst (tt) in the clean-clone CI run of commit e05c911, which caught the crossed-bits fault on tone_added_spur_typical (-38.8 dBc in a `signoff sim` run of 2026-12-25)
   * - RV24 switch skew cannot be closed by a dummy device alone
     - at ss_cold, seed 2, each switching direction alone spread by 76 to 91 ps after the 6 fF gate-line loads went in
     - moderate
     - fit-part reruns of that die read 91.1 ps without the gate-line loads and 116.9 ps without the clear devices, so the loads were the cause; the drivers are W 0.84 at the same lengths, the slave write stacks twice as wide, and a dummy of the clear device sits on s (doc/failures.md)
     - the project's row switch_skew (every corner, both seeds), 12.1 to 41.9 ps (ss_cold, seed 2) in the clean-clone CI run of commit e05c911, against 118.7 ps before; latch_hold 0.561 ns, latch_hold_fast_cold_split 0.520 ns, latch_slave_close 0.276 ns and switch_gate_level 0.029 mV in the same run
   * - RV25 trim walk stops at a code it has read without comparing it
     - with the target at code 23.4 and code 23 half a step low, the walk read 8, 24 and 23 and kept 23 at -1.2% while 24 read +0.8%
     - moderate
     - the walk compares a neighbour that was read already like any other, and the procedure keeps the best of every reading
     - test_trim (the 23 and 24 case keeps 24, its mirror at 9 and 8 keeps 8, each after three readings; the old procedure fails both)
   * - F1 row-column rule off by one
     - cell (r, c) on when R[r+1] or (R[r] and C[c]) turns on a cell at code 0
     - serious
     - open: the 10-bit mode is not built yet
     - none yet
   * - F3 planted latch fault stops acting once the latch bank is drawn
     - the patch edits the latch bank's netlist, which the benches no longer read once it has a layout
     - serious
     - open: the latch bank is not drawn yet
     - none yet
   * - F4 10-bit INL budget was a mean die
     - 0.47 LSB at 99.7% yield against 0.25 LSB on average
     - moderate
     - open: the 10-bit mode is not built yet
     - none yet
   * - F5 21 steering cells do not fit 19 slots
     - cells 19 and 20 land beyond the east straps
     - minor
     - open: the 10-bit mode is not built yet
     - none yet
   * - F6 drawing the reference as one block loses the loop break
     - the loop bench breaks the loop between sadtrim_ota and sadtrim_follower
     - minor
     - open: the reference is not drawn yet
     - none yet
