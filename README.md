# D-band Dicke switch

This IP is a single-pole double-throw switch for 125 to 155 GHz on IHP
SG13G2, placed ahead of the first LNA of a radiometer receiver. Each throw
has a quarter-wave shunt of three npn13G2 (Nx 10) in reverse saturation,
driven from a 6-bit PMOS current-steering DAC on the drive rail. At start-up
a successive-approximation search finds the lowest DAC code at which a 1/5
replica of the shunt, six npn13G2 of Nx 1, shows an on-resistance under
vref / I_F (3.4 ohm), and holds it for both sides. Calibration then powers
down, and sel chooses the throw with no clock. The core (shunt pair, base
DAC and replica) is drawn from the kit's PCells, and every bench simulates
it extracted.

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
| base_dac | spice/base_dac.spice, layout/base_dac.py | 6-bit cascoded PMOS DAC, 40 uA units of five 0.8 um fingers in a common-centroid row, steering to base or dump, base pull-down, its level shifters |
| level_shifter | spice/level_shifter.spice | core to drive rail, settles off while vdd is down |
| replica | spice/replica.spice, layout/replica.py | forced and twin replicas of six npn13G2 of Nx 1, their 1/5 DACs, I_F / 5 and the comparator input network |
| comparator | spice/comparator.spice | PMOS pair, NMOS mirror, common-source stage, parked low by its enable |
| bias | spice/bias.spice | vbp and vbc branches of 100 uA with cap_cmim, comparator and replica sinks |
| qwave_line | spice/qwave_line.spice | lumped pi of Q 20, 54.9 pH |
| rf_inductor | spice/rf_inductor.spice | L with series R for a given Q at 140 GHz |
| dicke_switch | spice/dicke_switch.spice | top level, 33 pH resonators, the drawn shunt loop, logic in and out through kit buffer cells |
| sar_cal | rtl/sar_cal.sv | reset and comparator synchronisers, 59-cycle search |

The shunt's loop inductance (emitter stack and collector ground, 2.06 pH a
side) is computed from the built GDS by scripts/shunt_loop.py, because
extraction gives capacitance only. The benches simulate Magic's extraction
of each drawn block with parallel fingers merged (scripts/merge_extracted.py).

## 2. Results

The figures below come from the last whole CI run (`.ci/run` on a clean
clone of commit 0c88f8d, `signoff run signoff/dicke_switch.toml`). The shunt
pair, the base DACs and the replica are simulated from their extracted
layouts (Magic's extraction with parallel fingers merged), with the loop
inductance computed from the drawn shunt. The comparator, bias, level
shifters outside the drawn blocks, kit buffers and the passive network are
schematic. signoff labels every row "on the schematic" because some cells
of each bench are schematic. Each bench calibrates in its own run at its own
corner, so the held code is given for the cal bench.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Held code (cal bench) | | 21 | 63 | 63 | 13 |
| Calibration cycles | at most 64 | 59 | 59 | 59 | 59 |
| Insertion loss, worst over 125 to 155 GHz (dB) | at most 3.5 | 2.30 | 2.89 | 3.00 | 1.94 |
| Isolation, worst (dB) | at least 20 | 22.18 | 21.89 | 21.53 | 22.44 |
| Return loss, common port (dB) | at least 10 | 16.48 | 12.70 | 12.54 | 18.31 |
| Return loss, selected throw (dB) | at least 10 | 15.39 | 13.96 | 13.13 | 16.16 |
| Supply power after calibration (mW) | at most 12 at tt | 8.91 | 8.03 | 7.79 | 9.75 |
| On-current error from 50 ns (%) | at most 2 | 0.17 | 0.20 | 0.43 | 0.17 |
| Off-current residual from 50 ns (%) | at most 1 | 0.0004 | 0.0004 | 0.0003 | 0.0002 |
| Function, 140 GHz burst isolation (dB) | at least 20 | 21.11 | 21.61 | 21.36 | 20.87 |
| Function stand-in, .sp isolation at 140 GHz (dB) | at least 20 | 23.12 | 22.52 | 22.11 | 23.60 |
| Replica Ron against shunt RF Ron (%) | within 10 | 2.5 | 1.6 | 2.6 | 7.7 |
| Held code less lowest passing code | within 5 | 2 | 0 | 0 | 1 |
| Search decisions against the replica | 0 | 0 | 0 | 0 | 0 |
| Held code with vref at 130 mV | at most 62 | | 6 | 21 | |
| Decision errors with vref at 130 mV | 0 | | 0 | 0 | |

The rows with eight fixed-seed mismatch samples at tt gave the figures in
the next table, from the same run.

| Figure | Limit | Samples |
|---|---|---|
| Supply power after calibration (mW) | at most 12 | 8.80 to 9.25 |
| Function, burst isolation (dB) | at least 20 | 20.59 to 22.80 |
| Function stand-in, .sp isolation (dB) | at least 20 | 22.73 to 23.68 |
| Comparator offset, three sigma (mV) | at most 2 | 1.67 |
| DAC DNL (LSB) | at most 0.5 | 0.05 to 0.37 |
| Replica Ron at code 32, mean and three sigma (ohm) | 2.73 to 3.70 | 2.92 to 3.42 |

The held codes of the eight samples are 63, 24, 20, 22, 29, 17, 24 and 19.
Sample 1 ends with cal_fail and holds code 63, its fail-safe code, because
the comparator's answer near its threshold is no clean logic level
(doc/failures/cal_fail_sample.rst); the other seven end without cal_fail.
A part calibrated at -20 C with vref 3% high (code 9) keeps 21.03 dB of
isolation at 85 C. The isolation stretch row (26 dB) is missed at every
corner. Each drawn block passes DRC and LVS in its own configuration, with
its row met at every corner: the shunt's Ron at full-scale base current,
the DAC's full scale and the replica's forced current. The run took 76.0
minutes of CPU (4523 s user and 36 s system, 13.0 minutes on 8 cores), and the rows of the Verilog-A
model and the OpenROAD flow stay on signoff/pending. The record with
mismatch at the slow corners is in doc/slow_mismatch.rst, and the block
benches at the range crossings are in doc/crossings.rst.

The plot below shows both states at tt after calibration, from the
Touchstone files of the same run's sparam bench (scripts/sparam_plot.py).

![S-parameters at tt](doc/sparam_tt.png)

## 3. Setting up

The project needs ngspice with d_cosim, Icarus Verilog, KLayout with its
Python (`$PYTHON_EXE`), Magic and Netgen, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT`, and the sign-off command `signoff`. `make` and `make test` make
the Python environment themselves (build/venv, from requirements.txt). A run of `signoff run` is signed off only when its
last line is `SIGNOFF PASS`. The two commands below run the main job and the
tests.

```
make          # layouts, extraction, calibrate at tt, S-parameters of both states under build/sparam
make test     # Python environment, logic image, measurement code tests (as .ci/run calls them)
make plot     # after make: doc/sparam_tt.png from the Touchstone files
```

`.ci/run` installs what is missing, builds the logic, the layouts and their
extractions from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ (the whole IP in dicke_switch.toml, and each drawn
block with DRC, LVS and its own row in shunt_pair.toml, base_dac.toml and
replica.toml), and prints signoff/pending, which lists every row and part
that is not met or not built yet, with its reason. Runs too long for CI are
kept outside signoff/: crossings/crossings.toml (block benches at the range
crossings, doc/crossings.rst) and records/slow_mismatch.toml (calibration and
S-parameters with mismatch at the slow corners).

## 4. Documents

The documents below are kept under doc/.

| Document | Contents |
|---|---|
| doc/design_review.rst | the findings of the reviews, each with its failing case, fix and covering test or run |
| doc/crossings.rst | every block's shortest bench at the four range crossings outside the corners of CI |
| doc/slow_mismatch.rst | calibration and S-parameters with eight mismatch samples at ss_cold and ss_hot |
| doc/failures/ | a note on each design failure met so far, with its cause and fix |

The recorded case tests/cases/vbic_saturated_transient.sp holds ngspice's
VBIC transient defect in a saturated npn13G2 at its smallest
(`ngspice -b tests/cases/vbic_saturated_transient.sp`).
