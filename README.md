# D-band Dicke switch

This IP is a single-pole double-throw switch for 125 to 155 GHz on IHP
SG13G2, placed ahead of the first LNA of a radiometer receiver. Each throw
has a quarter-wave shunt of three npn13G2 (Nx 10) in reverse saturation,
driven from a 6-bit PMOS current-steering DAC on the drive rail. At start-up
a successive-approximation search finds the lowest DAC code at which a 1/15
replica of the shunt shows an on-resistance under vref / I_F (3.4 ohm), and
holds it for both sides. Calibration then powers down, and sel chooses the
throw with no clock.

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
| shunt_pair | spice/shunt_pair.spice | three npn13G2 of Nx 10 per side, emitter on the RF node |
| base_dac | spice/base_dac.spice | 6-bit cascoded PMOS DAC, 40 uA LSB, steering to base or dump, base pull-down |
| level_shifter | spice/level_shifter.spice | core to drive rail, settles off while vdd is down |
| replica | spice/replica.spice | forced and twin npn13G2 of Nx 2, their 1/15 DACs, I_F / 15 and the comparator input network |
| comparator | spice/comparator.spice | PMOS pair, NMOS mirror, common-source stage, parked low by its enable |
| bias | spice/bias.spice | vbp and vbc branches of 100 uA with cap_cmim, comparator and replica sinks |
| qwave_line | spice/qwave_line.spice | lumped pi of Q 20, 54.9 pH |
| rf_inductor | spice/rf_inductor.spice | L with series R for a given Q at 140 GHz |
| dicke_switch | spice/dicke_switch.spice | top level, logic in and out through kit buffer cells |
| sar_cal | rtl/sar_cal.sv | reset and comparator synchronisers, 59-cycle search |

## 2. Results

RESULTS

## 3. Setting up

The project needs ngspice with d_cosim, Icarus Verilog, Python 3 with the
packages of requirements.txt, the IHP SG13G2 PDK under `$PDK_ROOT`, and the
sign-off command `signoff`. A run of `signoff run` is signed off only when its
last line is `SIGNOFF PASS`. The two commands below run the main job and the
tests.

```
make          # calibrate at tt, then S-parameters of both states: table and Touchstone under build/sparam
make test     # logic image, measurement code tests (as .ci/run calls them)
```

`.ci/run` installs what is missing, builds from source, runs `make test`,
runs `signoff run` on each configuration in signoff/, and prints
signoff/pending, which lists every row and part that is not met or not built
yet, with its reason.

## 4. Documents

The design review of the architecture, with the case and coverage of each
finding, is doc/design_review.rst. Each design failure met so far has a note
in doc/failures/ with its cause and fix.
