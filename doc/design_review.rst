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
     - unit of W 1.4 um, L 18 um (25 um2)
     - rows unit_sigma and unit_schematic_sigma (open, false operating points); startup row at ss_cold
   * - DR2 unit figure counted the reference chain
     - common error of about 1% read as cell mismatch
     - serious
     - normalise within the sample, 500 nA x (I(1) - I(0)) / ((I(255) - I(0)) / 255)
     - sadtrim.measure.unit_current_na and its tests; bench unit
   * - DR3 agreement codes missed the binary cells
     - swapped b1 and b2 weights score 0 LSB on a 33-code staircase
     - serious
     - fit on isolating codes, compare on others
     - not built yet: the error model and its test
   * - DR4 model and transistors on two dies
     - two draws differ by about 0.3 LSB of INL
     - serious
     - fit and compare in one whole-circuit run
     - not built yet: the model bench
   * - DR5 kind models cannot judge the drawn array
     - no DRC, LVS or extraction check
     - serious
     - own configuration of kind analog for the drawn array
     - not built yet: the drawn array (pending key drawn_array)
   * - DR6 phase margin could not be measured
     - OTA output, follower gate and feedback in one cell
     - serious
     - sadtrim_ota and sadtrim_follower as separate cells
     - bench loop, row loop_phase_margin
   * - DR7 CPU budget did not close
     - about 200 CPU minutes before start-up and faults
     - serious
     - timed runs set the bench minutes
     - function at tt: 51 periods in 4 min 40 s; the 10-period ss_cold timing and CI wall time are not recorded yet
   * - DR8 untrimmed cascode bias at high trim codes
     - Vds margin falls to 7 to 17 mV at trim 31
     - minor
     - VBC from a 4-unit NMOS copy of the trimmed current
     - bench unit at trim 0 and 31
   * - DR9 temperature stretch row fails by design
     - res_high_po tc1 gives -3.2% at 85 C
     - minor
     - recorded as unmet; a CTAT correction is later work
     - bench trim, fs_error_temp_pct
   * - DR10 half-step term understated
     - 0.75% at ff, not 0.65%
     - minor
     - budget reads 1.55% against 2%
     - bench trim
   * - Second review, case 1: full scale at the pins
     - a res-high die read through the internal load ships 12% low
     - serious
     - full scale is the ammeter current into outn held at avdd, in the trim bench and sadtrim.trim
     - bench trim
