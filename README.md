# D-band Dicke switch

This IP is a single-pole double-throw switch for 125 to 155 GHz on IHP
SG13G2, placed ahead of the first LNA of a radiometer receiver. Each throw
has a quarter-wave shunt of three npn13G2 (Nx 10) in reverse saturation,
driven from a 6-bit PMOS current-steering DAC on the drive rail. At start-up
a successive-approximation search finds the code at which a 1/5 replica of
the shunt, six npn13G2 of Nx 1, shows an on-resistance under vref / I_F
(3.4 ohm), and holds a code four above the last failing one for both sides,
so that no code is decided twice. Only the bits of the held code draw
current, so supply power follows the base drive that the part needs.
Calibration then powers down, and sel chooses the throw with no clock. The core (shunt pair, base
DAC and replica) is drawn from the kit's PCells, and every bench simulates
it extracted.

A Verilog-A model of one side of the shunt (va/dicke_shunt.va, compiled by
OpenVAF) gives Ron against base current and temperature and the off
capacitance behind its series loss. It is fitted in CI at every corner from
the extracted shunt devices and held to them on insertion loss at 140 GHz.
The calibration logic goes through the kit's stock OpenROAD flow. The
datasheet is doc/datasheet.rst.

## 1. Block diagram

```
             throw_a                                      throw_b
                |                                            |
             C_block                                      C_block
                |                                            |
   L_res_a ---- node_a ---- lambda/4 ----+---- lambda/4 ---- node_b ---- L_res_b
                |                        |                   |
           shunt_pair(a) <- L_feed_a    C_block           shunt_pair(b) <- L_feed_b
                ^                        |                   ^
          base_dac(a)                  common            base_dac(b)
                ^                                            ^
                +------ code, en_a, en_b --- sar_cal --------+
                                               ^
  replica (forced and twin, 1/N HBTs and DACs) -> comparator <- vref
                bias <- iref
```

The blocks are one file each in spice/, and the calibration logic is
rtl/sar_cal.sv. The table below lists them.

| Block | File | Contents |
|---|---|---|
| shunt_pair | spice/shunt_pair.spice, layout/shunt_pair.py | three npn13G2 of Nx 10 per side, emitter stack up to TopMetal2, collector ground along each rail |
| base_dac | spice/base_dac.spice, layout/base_dac.py | 6-bit cascoded PMOS DAC, 40 uA units of five 0.8 um fingers in a common-centroid row, a cascode gate switch a bit so that unused bits are off, steering to base or dump, base pull-down, its level shifters |
| level_shifter | spice/level_shifter.spice | core to drive rail, settles off while vdd is down |
| replica | spice/replica.spice, layout/replica.py | forced and twin replicas of six npn13G2 of Nx 1, their 1/5 DACs, I_F / 5 and the comparator input network, the forced emitters sensed at the devices |
| comparator | spice/comparator.spice | PMOS pair, NMOS mirror, common-source stage, parked low by its enable |
| bias | spice/bias.spice | vbp and vbc branches of 100 uA with cap_cmim, comparator and replica sinks |
| qwave_line | spice/qwave_line.spice | lumped pi of Q 20, 54.9 pH |
| rf_inductor | spice/rf_inductor.spice | L with series R for a given Q at 140 GHz |
| rf_path | spice/rf_path.spice | DC blocks, lines, 33 pH resonators and the drawn shunt loops around the shunts |
| dicke_switch | spice/dicke_switch.spice | top level, base feeds, logic in and out through kit buffer cells |
| sar_cal | rtl/sar_cal.sv, flow/ | reset and comparator synchronisers, 59-cycle search with a verify four codes above the last failing code, cal_top, its OpenROAD flow |
| dicke_shunt | va/dicke_shunt.va | Verilog-A model of one side of the shunt |

Extraction gives capacitance only, so what it can't see is computed from
the built GDS. scripts/shunt_loop.py gives the shunt's loop inductance
(emitter stack and collector ground, 2.06 pH a side), scripts/replica_wiring.py
the resistance of the replica's force, sense and ground paths, which every
bench simulates on split nets of the extracted replica, and
scripts/current_density.py the current density of every drawn path over
0.4 mA (doc/current_density.rst). The benches simulate Magic's extraction of
each drawn block with parallel fingers merged and every device parameter
kept (scripts/merge_extracted.py). The DNL row takes the finger-level
extraction of base_dac, where every finger has its own mismatch draw.

## 2. Results

The figures below come from the whole CI run of commit 22c20f1 (`.ci/run`
on a clean clone, exit 0). Its drawn blocks ended with SIGNOFF PASS, and the
whole-IP configuration with SIGNOFF OPEN, because two project rows over the
tt mismatch samples are missed and stand on signoff/pending (section 2.1). The shunt pair,
the base DACs and the replica are simulated from their extracted layouts
(Magic's extraction with parallel fingers merged), with the loop inductance
and the replica's wiring resistance computed from the drawn GDS. The
comparator, bias, level shifters outside the drawn blocks, kit buffers and
the passive network are schematic, so signoff labels the rows "on the
schematic". The model rows are the Verilog-A model's figures, fitted in the
same run. doc/datasheet.rst gives every row of the run, generated from its
run folders, and the table below follows it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Insertion loss, worst over 125 to 155 GHz (dB) | at most 3.5 | 2.31 | 2.91 | 3.02 | 1.93 |
| Isolation, worst (dB) | at least 20 | 22.26 | 21.90 | 21.51 | 22.63 |
| Return loss, common port (dB) | at least 10 | 16.40 | 12.66 | 12.50 | 18.32 |
| Return loss, selected throw (dB) | at least 10 | 15.23 | 13.82 | 13.01 | 16.35 |
| Calibration cycles | at most 64 | 59 | 59 | 59 | 59 |
| On-current error from 50 ns (%) | at most 2 | 0.14 | 0.20 | 0.20 | 0.13 |
| Off-current residual from 50 ns (%) | at most 1 | 0.0004 | 0.0006 | 0.0003 | 0.0002 |
| Function, 140 GHz burst isolation (dB) | at least 20 | 21.36 | 21.60 | 21.34 | 21.42 |
| Function stand-in, .sp isolation at 140 GHz (dB) | at least 20 | 23.19 | 22.51 | 22.10 | 23.77 |
| Model against transistors, loss at 140 GHz (dB) | at most 0.5 | 0.14 | 0.06 | 0.005 | 0.18 |
| Replica Ron against shunt RF Ron (%) | within 10 | 2.69 | 1.75 | 2.82 | 7.90 |
| Threshold error of the replica's wiring (%) | within 1 | 0.08 | 0.01 | 0.02 | 0.12 |
| Held code less lowest passing code | within 5 | 5 | 0 | 0 | 4 |
| DAC base current at code 0, enabled (uA) | at most 5 | 0.00003 | 0.00000004 | 0.0005 | 0.008 |

With eight fixed-seed mismatch samples at tt the run gave supply power
after calibration of 3.29 to 6.06 mW (4.15 mW on average, held codes 20 to
41). These eight samples do not bound the spread. The held code follows the
replica's own mismatch and the comparator's offset, so a typical part can
hold any code up to 63, and its power rises with the code. The same samples
gave burst isolation of 21.08 to 22.39 dB and its .sp stand-in of 22.85 to
23.68 dB (at least 20), no cal_fail, a comparator offset of 1.67 mV at three
sigma (at most 2), DAC DNL of 0.05 to 0.13 LSB on the finger-level
extraction (at most 0.5) and replica Ron of 2.92 to 3.42 ohm at three sigma
(2.73 to 3.70). Calibrated at tt at -20 C and 85 C the part held codes 3
and 6 above the lowest passing one, without cal_fail. The logic bench's
noisy comparator flagged none of 1,000 healthy parts at the measured noise
(at most 1%). The calibration logic routes with no violation and has 9.70 ns
of setup and 0.13 ns of hold slack, and its self-checking testbench passes
on the routed netlist. A part calibrated at -20 C with vref 3% high keeps
21.34 dB of isolation at 85 C. Every drawn path over 0.4 mA meets the
current-density limits (doc/current_density.rst). Each drawn block passes
DRC, LVS and its own row, and the five planted faults are caught. The
isolation stretch row (26 dB) is missed at every corner. The run took 79.9
minutes of CPU (4738 s user and 55 s system, 12.2 minutes on 8 cores).

### 2.1 Open rows

The rows below are missed and stand on signoff/pending, with their
attempts in doc/failures/held_code_spread.rst.

| Row | Limit | Best figure | Cause |
|---|---|---|---|
| supply_power_calibrated | at most 6 mW at every tt sample | 6.06 mW at sample 8 | that sample's replica first passes at code 38, and the guard holds 41 |
| calibration_code_typical | held code at most 6 above the lowest passing code | 7 at sample 7 | the sample's comparator offset is left out of the static sweep |

The plot below, generated by scripts/datasheet_plots.py from the same run,
shows both states at tt and at ss_hot after calibration.

![S-parameters at tt and ss_hot](doc/sparam_corners.png)

## 3. Setting up

The project needs ngspice with d_cosim, Icarus Verilog, OpenVAF, KLayout
with its Python (`$PYTHON_EXE`), Magic and Netgen, Yosys, OpenROAD and the
OpenROAD flow scripts (`$FLOW_HOME`), Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`. `make` and `make test` make
the Python environment themselves (build/venv, from requirements.txt). A run of `signoff run` is signed off only when its
last line is `SIGNOFF PASS`. The two commands below run the main job and the
tests.

```
make          # layouts, extraction, calibrate at tt, S-parameters of both states under build/sparam
make test     # Python environment, logic image, measurement code tests (as .ci/run calls them)
```

Other targets: `make plot` (after `make`, a plot of the Touchstone files in
build/sparam), `make flow` (the OpenROAD flow and the gate-level testbench
into build/flow), `make drift-record` (doc/drift_model.rst) and
`make current-density` (doc/current_density.rst from the built GDS) and
`make datasheet RUN="..."` (the datasheet's plots and tables from the run
folders of a whole `signoff run`, which RUN names).

`.ci/run` installs what is missing, builds the logic, the layouts and their
extractions from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ (the whole IP in dicke_switch.toml, and each drawn
block with DRC, LVS and its own row in shunt_pair.toml, base_dac.toml and
replica.toml), and prints signoff/pending, which lists every row and part
that is not met or not built yet, with its reason. Runs too long for CI are
kept outside signoff/: crossings/crossings.toml (block benches at the range
crossings, doc/crossings.rst), records/slow_mismatch.toml (calibration and
S-parameters with mismatch at the slow corners) and records/drift_model.toml
(held codes over temperature with the model's shunts).

## 4. Documents

The documents below are kept under doc/.

| Document | Contents |
|---|---|
| doc/datasheet.rst | the datasheet, with every row of the last CI run and its plots |
| doc/current_density.rst | every drawn DC path over 0.4 mA against the current-density limits, generated from the built GDS |
| doc/drift_model.rst | loss and isolation from -20 to 85 C at held codes, with the model's shunts |
| doc/design_review.rst | the findings of the reviews, each with its failing case, fix and covering test or run |
| doc/crossings.rst | every block's shortest bench at the four range crossings outside the corners of CI |
| doc/slow_mismatch.rst | calibration and S-parameters with eight mismatch samples at ss_cold and ss_hot |
| doc/failures/ | a note on each design failure met so far, with its cause and fix |

The recorded case tests/cases/vbic_saturated_transient.sp holds ngspice's
VBIC transient defect in a saturated npn13G2 at its smallest
(`ngspice -b tests/cases/vbic_saturated_transient.sp`).
