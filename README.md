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
clone, `signoff run signoff/dicke_switch.toml`). Every figure is from the
schematic with estimated wire loads, because no block is drawn yet. Each
bench calibrates in its own run at its own corner, so the held code is given
for the cal bench.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Held code (cal bench) | | 21 | 63 | 63 | 13 |
| Calibration cycles | at most 64 | 59 | 59 | 59 | 59 |
| Insertion loss, worst over 125 to 155 GHz (dB) | at most 3.5 | 1.99 | 2.56 | 2.66 | 1.57 |
| Isolation, worst (dB) | at least 20 | 22.79 | 21.97 | 21.52 | 23.05 |
| Return loss, common port (dB) | at least 10 | 17.99 | 13.59 | 13.49 | 21.33 |
| Return loss, selected throw (dB) | at least 10 | 18.64 | 16.10 | 15.07 | 21.60 |
| Supply power after calibration (mW) | at most 12 at tt | 8.82 | 7.92 | 7.87 | 9.70 |
| On-current error from 50 ns (%) | at most 2 | 0.13 | 0.14 | 0.12 | 0.14 |
| Off-current residual from 50 ns (%) | at most 1 | 0.0007 | 0.0008 | 0.0005 | 0.0005 |
| Function, 140 GHz burst isolation (dB) | at least 20 | 21.02 | 21.47 | 21.23 | 20.81 |
| Replica Ron against shunt RF Ron (%) | within 10 | 1.6 | 0.6 | 1.4 | 6.7 |
| Held code less lowest passing code | within 5 | 2 | 0 | 0 | 1 |
| Search decisions against the replica | 0 | 0 | 0 | 0 | 0 |

With the eight fixed-seed mismatch samples at tt, supply power is 8.73 to
9.04 mW and every sample takes 59 cycles. The function bench gives 18.37 to
22.96 dB over the same samples, and samples 3 and 5 (19.82 and 18.37 dB)
miss the 20 dB row, which stays on signoff/pending. A part calibrated at
-20 C with vref 3% high (code 9) keeps 21.61 dB of isolation at 85 C. The
isolation stretch row (26 dB) is missed at every corner.

The plot below shows both states at tt after calibration, made by `make`
and `make plot` (scripts/sparam_plot.py) from the schematic.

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

The design review of the architecture, with the failing case and the
coverage of each finding, and a note on each design failure met so far with
its cause and fix, are kept under doc/.
