Design review of the architecture
=================================

1. Findings
-----------

The architecture was read against the specification before any circuit was
drawn, and each fault found was worked through a concrete case. The table
below keeps each finding with its fix and the bench, test or recorded run that
covers it. Findings R1 to R11 come from the first review of the plan,
C1 and C2 from a second reading of the plan as fixed, and D1 to D6 from the
review of the first circuit, its netlists, benches and CI run. Figures quoted
here are schematic figures from the runs named in the last column, unless
they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Tag
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One shunt sized for 15 fF off capacitance gives 7.5 ohm or more on
       resistance and 16 to 18 dB isolation. Sized for 3 ohm it gives 46 fF,
       3.95 dB loss and under 10 dB return loss.
     - serious
     - Three npn13G2 of Nx 10 per side. The off shunt is the throw-side
       capacitor of the pi, the resonator takes only its excess, and the
       lines are centred at 145 GHz with the junction capacitor 15% low.
       The resonator is 72 pH, set by a sweep of the passive network at tt
       and ss_hot, because the drawn shunt with its wiring is 34 fF.
     - sparam rows at every corner
   * - R2
     - With the emitter current forced, the replica's V_EC holds the
       saturation offset and the base current's drop in the collector
       resistance, so the search stops at code 7 (ss_hot) with 19.8 dB.
     - serious
     - A twin replica with the same drive and no forced current. Kit
       resistors put (V_forced + vss)/2 and (V_twin + vref)/2 on the
       comparator inputs, so I_F x Ron is compared with vref.
     - replica_tracking row at every corner, isolation row after the
       bench's own calibration
   * - R3
     - Centred at 140 GHz, return loss at 155 GHz on the slow corner is
       9.4 dB at the selected throw.
     - serious
     - Centring at 145 GHz and the junction trim of R1.
     - return loss rows at ss_cold and ss_hot
   * - R4
     - A 140 GHz burst needs about 0.18 ps steps, so a whole calibration in
       the same transient takes hours.
     - serious
     - The sparam and function benches calibrate in a first run and hold the
       code as static levels through the same buffers in a second, short
       run. The second run checks that it draws the same mismatch sample.
     - CI run time, logged per bench and corner
   * - R5
     - A model of Ron and a lossless Coff misses the 0.5 dB agreement row.
     - serious
     - The Verilog-A model (va/dicke_shunt.va) keeps the off capacitance
       behind a series resistance in both states, both fitted from the
       same .sp characterisation as Ron.
     - model_agreement row at every corner (model bench)
   * - R6
     - Capturing one cycle after the trial leaves 100 ns for a replica that
       settles with 260 ns at low codes on ss_cold.
     - minor
     - Seven-cycle steps with the capture at the end of the fifth cycle.
     - cal bench at ss_cold, logic bench case with a lagging comparator
   * - R7
     - At code 0 in the settle cycles, I_F/N drives the replica emitter
       towards vdd and the first trial starts from saturation.
     - serious
     - The replica DACs hold code 32 in the settle cycles, and the force
       source has a compliance clamp.
     - cal bench (first_diff_mv), logic bench settle case
   * - R8
     - At cal_done one main DAC turns on with no partner turning off, and
       its kick on vbp leaves a 3 to 21% error at 50 ns.
     - serious
     - The selected side is enabled into the dump four cycles before
       cal_done. vbp and vbc each have a branch of about 100 uA and
       cap_cmim decoupling.
     - state bench, which includes the first turn-on (first_on_error_pct)
   * - R9
     - A continuous-time comparator never reset between steps carries the
       last answer into the next, and 21% of thresholds end in cal_fail.
     - serious
     - The comparator is parked in the fail state in the first cycle of
       every step.
     - logic bench case with a lagging comparator, cal bench at ss_hot and
       ss_cold
   * - R10
     - No single forced current serves a vref of 80 to 120 mV.
     - minor
     - vref is a bench reference of 100 mV within 3%, held through its
       source impedance, and I_F is vref / 3.4 ohm (C2).
     - every calibrating bench, drift bench at vref + 3%
   * - R11
     - At ss_hot no code may pass within the plan's own tolerances, and
       cal_fail then flags a good part.
     - minor
     - A search in which no code passes holds code 63 with cal_done and
       without cal_fail.
     - logic bench no-code-passes case, sparam bench at ss_hot
   * - C1
     - A comparator stuck in its parked state makes every trial fail, so
       code 63 is held without cal_fail. Code 63 is the best RF case, so
       every RF and power row still passes.
     - serious
     - The cal bench reads the replica difference at every capture and
       counts the decisions that disagree with it by more than 2 mV at the
       comparator. It prints cal.cycles only without cal_fail and with no
       such decision. The function bench finds the lowest passing code from
       a static sweep of the replica on the same mismatch sample and prints
       the held code's offset from it.
     - calibration_decisions row (0) and calibration_code row (within 5
       codes) at every corner. A copy of the cal deck at tt with the
       comparator's enable tied to vss held code 63 without cal_fail, gave
       7 decision errors and printed no cycles, so both rows fail.
   * - C2
     - A part calibrated at -20 C with vref 3% high keeps its code while it
       warms to 85 C. The part of Ron that depends on base current grows
       with temperature, and with the threshold at 4.0 ohm isolation can
       fall under 20 dB.
     - serious
     - I_F is vref / 3.4 ohm, so the threshold with vref, offset and
       tracking at their limits stays under the 4.6 ohm that gives 20 dB at
       ss_hot. The drift bench calibrates at -20 C with vref at 103 mV and
       measures isolation at 85 C with the code held.
     - isolation_after_drift row at tt
   * - D1
     - ngspice's VBIC transient loses base current in a saturated npn13G2,
       growing as the step shrinks, so the 0.18 ps burst reads the on shunt
       high and two tt mismatch samples missed the function row.
     - serious (simulator)
     - No change to the kit or the simulator. The minimal deck is kept as a
       recorded case, and the function bench also prints the .sp isolation
       at 140 GHz of the very code and sample that its burst used. With the
       replica of D4, function_typical is met in the transient too (20.59 dB
       at worst over the tt samples).
     - tests/cases/vbic_saturated_transient.sp with the note on the
       saturated shunt in transient analysis; rows function_sp_corners and
       function_sp_typical
   * - D2
     - Isolation falls about 1 dB per pH of shunt loop inductance, and the
       2 pH in the passive network was a placeholder that extraction never
       checks.
     - serious
     - The shunt_pair layout draws the emitter stack and the collector
       ground, and scripts/shunt_loop.py computes the loop inductance from
       the drawn GDS by partial inductance with the ground plane's image. Its
       figure replaces the 2 pH in every bench, and CI recomputes it. The
       resonator is retuned against the extracted shunt.
     - RF rows on the extracted shunt at every corner; known-answer tests
       of dicke/inductance.py
   * - D3
     - With the 3.4 ohm threshold no code passes at the slow corners, so no
       whole-IP run there shows the comparator's pass decision or the
       search's pass path.
     - serious
     - The cal bench also runs at ss_cold and ss_hot with vref at 130 mV
       (a 4.4 ohm threshold).
     - rows calibration_decisions_raised_vref (0) and
       calibration_code_raised_vref (below 63) at ss_cold and ss_hot
   * - D4
     - The kit gives every npn13G2 instance a 10% area sigma whatever its
       Nx, so the single Nx 2 replica spread about 10% and the held code ran
       from 8 to 63 over the tt samples.
     - serious
     - Each replica is six Nx 1 instances (N = 5), with I_F/N, the force
       mirror, the clamp and the replica DACs rescaled. The sizing and its
       mismatch run are in the note on the replica's spread.
     - row replica_spread (three sigma over the tt samples), rows
       function_sp_typical and supply_power over the same samples
   * - D5
     - CI took 161 minutes of CPU, most of it in the function bench's 3 ns
       bursts, its 63-point static sweep and the calibration transients.
     - serious (CI)
     - The burst is 0.6 ns with a 0.25 ns window (the network settles within
       0.3 ns), the replica block's own configuration runs one operating
       point, the static sweep walks from the held code to the lowest
       passing code and its failing neighbour, the calibration transients
       run with abstol 1e-10, vntol 1e-5 and chgtol 1e-13, which halved
       their time with the same codes, and the whole-IP configuration sets
       pivtol 1e-16, which kept the solver's fill-in at ss_cold. The state
       bench sets abstol and vntol only (see the note on CI time).
     - the CPU time of the whole CI run, reported with each landing
   * - D6
     - The tracking bench fed the shunt from an ideal source, and the
       replica DAC's low bits were no 1/N copy of the main DAC's.
     - moderate
     - The main DAC's unit is five fingers of 0.8 um, and the replica DAC's
       unit is one such finger. The tracking bench drives the shunt from a
       base_dac at the decision code, and the twin emitter has a DC path.
     - row replica_tracking at every corner
