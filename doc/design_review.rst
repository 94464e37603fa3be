Design review of the architecture
=================================

1. Findings
-----------

The architecture was read against the specification before any circuit was
drawn, and each fault found was worked through a concrete case. The table
below keeps each finding with its fix and the bench, test or recorded run that
covers it. Findings R1 to R11 come from the first review of the plan,
C1 and C2 from a second reading of the plan as fixed, D1 to D6 from the
review of the first circuit, its netlists, benches and CI run, and E1 to E9
from the review of the drawn core. Figures quoted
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
   * - E1
     - The main DAC steered its unused units into the dump, so supply power
       was 8.8 to 9.25 mW at tt whatever the held code, and code 63 gave more
       isolation than the calibrated code at the same power.
     - serious
     - Each bit of base_dac has its own cascode gate switch, on only while
       its side is enabled and its bit is set, and one steer input moves
       every unit in use from the dump to the base at cal_done. The logic
       applies the held code when it arms the selected side, four cycles
       before cal_done, so cal_done still moves only steering pairs.
     - rows supply_power_calibrated (6 mW over the tt samples), on_settling,
       off_settling and dac_zero_code at every corner; the note on the DAC's
       unused current
   * - E2
     - The verify decided the marginal code a second time, and the
       comparator can't decide it alike twice, so a tt mismatch sample and
       the nominal tt part calibrated at 85 C ended with cal_fail.
     - serious
     - The verify and the held code are the last failing code plus a guard of
       four codes, set from the comparator's resolution at the capture and
       three times its noise against the smallest step per code. Where that
       would pass code 63, or no code passed, 63 is held with no verify and
       cal_top is asserted. The comparator bench prints its resolution and
       noise at every corner, and the decision-error rows use that band.
     - rows calibration_flagged_noise (logic bench, noisy comparator),
       calibration_not_flagged at every corner, over the tt samples and at
       tt at -20 and 85 C, calibration_code_typical and
       calibration_code_temperature; the note on the verify of the marginal
       code
   * - E3
     - The replica's forced current ran through its sense path (a Via3 and
       25.7 um of 0.6 um Metal4 between the divider's tap and the HBTs), at
       least 75 mV inside a 100 mV decision, and through single vias and a
       narrow column over the current-density limits.
     - serious (silicon)
     - Kelvin sense at the emitters, the twin's collectors on the forced
       collectors' rail, the divider's return on its own line to vss, and a
       force path sized for its current with via arrays. The wiring's
       resistance is computed from the drawn GDS and simulated with the
       extracted replica in every bench, and every path of the drawn core
       over 0.4 mA is tabled against the current-density limits.
     - row replica_wiring_error (within 1% at every corner), the layout
       fault replica_tap_on_force_path, doc/current_density.rst (the
       shunt's base feed was widened when the table found it over its
       limits)
   * - E4
     - The merge of extracted fingers dropped every parameter it did not
       sum, pre_layout=0 among them, so the kit added its pre-layout
       estimates on top of Magic's capacitors, and a whole bit took one
       mismatch draw.
     - moderate
     - The merge keeps every parameter and merges only fingers that agree in
       all of them. The whole-IP benches keep the bit-merged netlist, and
       the DNL row is judged on the finger-level netlist, where every finger
       takes its own draw. The replica block benches stay on the bit-merged
       replica, because the finger-level one carries no wiring split yet.
     - tests of the merge (tests/test_netlist.py), row dac_dnl on the
       dac_units bench
   * - E5
     - The loop inductance assumed a ground plane under the stack and a feed
       from above, while the line's landing and the frame's join to ground
       are not drawn; a field solver gave 1.96 to 3.12 pH by landing.
     - serious
     - Open in this release: the landing and ground join are to be drawn and
       the loop solved from the built GDS by a field solver.
     - not covered yet
   * - E6
     - The throw node's leads are ideal and the inductors have no tolerance.
     - moderate
     - Open in this release: a floorplan with the lead inductances, and every
       inductor at plus and minus 5% in the slow-corner records.
     - not covered yet
   * - E7
     - The model's smooth clip leaves an off conductance, and away from its
       fit points the model reads loss high and isolation optimistic.
     - moderate
     - Open in this release: a clip with no off conductance, a fit with the
       loop, and rows off the fit grid and on isolation.
     - not covered yet
   * - E8
     - iref sets I_F and so the threshold, and its tolerance entered no
       budget; with power following the code, the threshold's errors become
       a spread of power.
     - moderate
     - iref is specified within 2% in the operating conditions, and the
       threshold's budget adds it to vref's 3%. The datasheet gives power
       against the held code over the tt samples.
     - datasheet sections 4 and 5, row supply_power_calibrated
   * - E9
     - Smaller findings: the comparator's bench tested 1 mV of overdrive
       only, the decision-error band of 2 mV spanned 2 to 13 codes, and the
       calibration plot's 0 to 100 mV scale hid decisions made at 0.3 mV.
     - minor
     - The comparator bench sweeps the overdrive at the capture, the band is
       the comparator's own, and the plot shows the margin and answer at
       each capture. The comparator's comments, the replica's drift at the
       capture, the overlap of both base currents at a sel edge and the
       shunt's LVS by device class were not changed.
     - comparator bench, calibration_decisions row, doc/calibration.png
