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

The figures below come from the last whole CI run (`.ci/run` on a clean
clone of commit 4ab606d), which ended with SIGNOFF PASS on all four
configurations and an empty signoff/pending. The shunt pair, the base DACs
and the replica are simulated from their extracted layouts (Magic's
extraction with parallel fingers merged), with the loop inductance computed
from the drawn shunt. The comparator, bias, level shifters outside the drawn
blocks, kit buffers and the passive network are schematic, so signoff labels
the rows "on the schematic". The model rows are the Verilog-A model's
figures, fitted in the same run. doc/datasheet.rst gives every row of the
run, generated from its run folders, and the tables below follow it.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Insertion loss, worst over 125 to 155 GHz (dB) | at most 3.5 | 2.30 | 2.89 | 3.00 | 1.94 |
| Isolation, worst (dB) | at least 20 | 22.18 | 21.89 | 21.53 | 22.44 |
| Return loss, common port (dB) | at least 10 | 16.48 | 12.70 | 12.54 | 18.31 |
| Return loss, selected throw (dB) | at least 10 | 15.39 | 13.96 | 13.13 | 16.16 |
| Calibration cycles | at most 64 | 59 | 59 | 59 | 59 |
| On-current error from 50 ns (%) | at most 2 | 0.17 | 0.20 | 0.43 | 0.17 |
| Off-current residual from 50 ns (%) | at most 1 | 0.0004 | 0.0004 | 0.0003 | 0.0002 |
| Function, 140 GHz burst isolation (dB) | at least 20 | 21.11 | 21.61 | 21.35 | 20.88 |
| Function stand-in, .sp isolation at 140 GHz (dB) | at least 20 | 23.12 | 22.52 | 22.11 | 23.60 |
| Model against transistors, loss at 140 GHz (dB) | at most 0.5 | 0.14 | 0.07 | 0.01 | 0.18 |
| Model Ron at 2.52 mA of base current (ohm) | at most 4 | 3.08 | 3.69 | 3.93 | 2.51 |
| Model Coff (fF) | 26.35 to 35.65 | 30.39 | 33.58 | 34.38 | 27.12 |
| Replica Ron against shunt RF Ron (%) | within 10 | 2.49 | 1.58 | 2.59 | 7.74 |
| Held code less lowest passing code | within 5 | 2 | 0 | 0 | 1 |

The rows with eight fixed-seed mismatch samples at tt gave supply power
after calibration of 8.80 to 9.25 mW (at most 12), burst isolation of 20.59
to 22.81 dB and its .sp stand-in of 22.73 to 23.68 dB (at least 20), a
comparator offset of 1.67 mV at three sigma (at most 2), DAC DNL of 0.05 to
0.37 LSB (at most 0.5) and replica Ron of 2.92 to 3.42 ohm at three sigma
(2.73 to 3.70). The calibration logic routes with no violation and has
9.69 ns of setup and 0.13 ns of hold slack, the worse of the slow and fast
corners with a 5% derate, and its self-checking testbench passes on the
routed netlist. A part calibrated at -20 C with vref 3% high keeps 21.03 dB
of isolation at 85 C. Each drawn block passes DRC, LVS and its own row, and
the four planted faults are caught. The isolation stretch row (26 dB) is
missed at every corner. The run took 77.8 minutes of CPU (4616 s user and
54 s system, 13.0 minutes on 8 cores).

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
