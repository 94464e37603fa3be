* ---------------------------------------------------------------------------
* base_dac.spice   6-bit PMOS current-steering base drive
* ---------------------------------------------------------------------------
* Every unit is its own instance, so each unit gets its own mismatch draw.
* The units of a bit share their source node (x) and cascode node (c), as
* drawn, so all of a bit's fingers are in parallel. All four devices share the
* array's well on vdrive. A unit is five fingers of
* 0.8 um in every device, and one finger is the replica's unit. Junctions are
* those of a drawn five-finger device (z1 0.34 um end stripe, z2 0.38 um
* inner stripe): 0.88 pm2 and 7 um a side, 0.176 pm2 and 1.4 um a finger.

.subckt dac_unit base vbp vcg steer_base steer_dump x c vdrive vss
XMsrc   x     vbp         vdrive  vdrive  sg13_hv_pmos  w=4u  l=0.62u  ng=5  as=0.88p  ad=0.88p  ps=7u  pd=7u  $ 2.5 um2 for 1% sigma, l trimmed from 0.6 um for 40 uA on the bias' 2 um fingers
XMcas   c     vcg         x       vdrive  sg13_hv_pmos  w=4u  l=0.4u   ng=5  as=0.88p  ad=0.88p  ps=7u  pd=7u  $ W/L 10 keeps vbc off the floor with body effect, ss cold
XMbase  base  steer_base  c       vdrive  sg13_hv_pmos  w=4u  l=0.4u   ng=5  as=0.88p  ad=0.88p  ps=7u  pd=7u  $ gate at vss gives 0.9 V over its body-raised threshold, so c stays 0.6 V under x
XMdump  vss   steer_dump  c       vdrive  sg13_hv_pmos  w=4u  l=0.4u   ng=5  as=0.88p  ad=0.88p  ps=7u  pd=7u
.ends dac_unit

.subckt base_dac base d0 d1 d2 d3 d4 d5 en steer vbp vbc vdd vdrive vss

* level shifters
XLen  en     en_h     en_hb     vdd  vdrive  vss  level_shifter
XL0   d0     sel0     sel0b     vdd  vdrive  vss  level_shifter
XL1   d1     sel1     sel1b     vdd  vdrive  vss  level_shifter
XL2   d2     sel2     sel2b     vdd  vdrive  vss  level_shifter
XL3   d3     sel3     sel3b     vdd  vdrive  vss  level_shifter
XL4   d4     sel4     sel4b     vdd  vdrive  vss  level_shifter
XL5   d5     sel5     sel5b     vdd  vdrive  vss  level_shifter
XLst  steer  steer_h  steer_hb  vdd  vdrive  vss  level_shifter

* cascode gate switches, one a bit
* A bit's cascode gate is at vbc only while en and its code bit are both
* high, so a bit out of use draws no current. Each switch is sized for its
* bit's share of the cascode gates, so every bit turns on and off alike.
XMcgn5  vcgm5  en_h   vbc     vss     sg13_hv_nmos  w=4u    l=0.45u  ng=2  as=1.2p   ad=0.8p   ps=6.4u  pd=4.4u  $ in series, as one 2 um device, for 0.1 pF in about 1 ns
XMcgs5  vcg5   sel5   vcgm5   vss     sg13_hv_nmos  w=4u    l=0.45u  ng=2  as=1.2p   ad=0.8p   ps=6.4u  pd=4.4u
XMcgu5  vcg5   en_h   vdrive  vdrive  sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ either pull-up alone turns the bit off
XMcgv5  vcg5   sel5   vdrive  vdrive  sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u

XMcgn4  vcgm4  en_h   vbc     vss     sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u  $ half of bit 5
XMcgs4  vcg4   sel4   vcgm4   vss     sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.8p   ad=0.8p   ps=4.8u  pd=4.8u
XMcgu4  vcg4   en_h   vdrive  vdrive  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgv4  vcg4   sel4   vdrive  vdrive  sg13_hv_pmos  w=0.5u  l=0.4u   ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u

XMcgn3  vcgm3  en_h   vbc     vss     sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u  $ a quarter of bit 5
XMcgs3  vcg3   sel3   vcgm3   vss     sg13_hv_nmos  w=1u    l=0.45u  ng=1  as=0.4p   ad=0.4p   ps=2.8u  pd=2.8u
XMcgu3  vcg3   en_h   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u  $ narrowest, still faster than bit 5's
XMcgv3  vcg3   sel3   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u

XMcgn2  vcgm2  en_h   vbc     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u  $ bits 0 to 2 at the level shifter's narrowest NMOS
XMcgs2  vcg2   sel2   vcgm2   vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgu2  vcg2   en_h   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XMcgv2  vcg2   sel2   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u

XMcgn1  vcgm1  en_h   vbc     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgs1  vcg1   sel1   vcgm1   vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgu1  vcg1   en_h   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XMcgv1  vcg1   sel1   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u

XMcgn0  vcgm0  en_h   vbc     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgs0  vcg0   sel0   vcgm0   vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u  pd=1.8u
XMcgu0  vcg0   en_h   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u
XMcgv0  vcg0   sel0   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=0.4u   ng=1  as=0.12p  ad=0.12p  ps=1.4u  pd=1.4u

* base pull-down
XMpd    base  en_hb  vss     vss     sg13_hv_nmos  w=10u  l=0.45u  ng=4  as=2.0p  ad=2.0p  ps=14u    pd=14u   $ takes the stored base charge out within 20 ns

* bits, 40 uA a unit, bit k is 2^k units
* Every unit in use is steered to the base while steer is high and to the
* dump while it is low.
XU0_0   base  vbp  vcg0  steer_hb  steer_h  x0  c0  vdrive  vss  dac_unit

XU1_0   base  vbp  vcg1  steer_hb  steer_h  x1  c1  vdrive  vss  dac_unit
XU1_1   base  vbp  vcg1  steer_hb  steer_h  x1  c1  vdrive  vss  dac_unit

XU2_0   base  vbp  vcg2  steer_hb  steer_h  x2  c2  vdrive  vss  dac_unit
XU2_1   base  vbp  vcg2  steer_hb  steer_h  x2  c2  vdrive  vss  dac_unit
XU2_2   base  vbp  vcg2  steer_hb  steer_h  x2  c2  vdrive  vss  dac_unit
XU2_3   base  vbp  vcg2  steer_hb  steer_h  x2  c2  vdrive  vss  dac_unit

XU3_0   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_1   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_2   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_3   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_4   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_5   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_6   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit
XU3_7   base  vbp  vcg3  steer_hb  steer_h  x3  c3  vdrive  vss  dac_unit

XU4_0   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_1   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_2   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_3   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_4   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_5   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_6   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_7   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_8   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_9   base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_10  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_11  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_12  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_13  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_14  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit
XU4_15  base  vbp  vcg4  steer_hb  steer_h  x4  c4  vdrive  vss  dac_unit

XU5_0   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_1   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_2   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_3   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_4   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_5   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_6   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_7   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_8   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_9   base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_10  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_11  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_12  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_13  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_14  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_15  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_16  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_17  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_18  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_19  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_20  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_21  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_22  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_23  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_24  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_25  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_26  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_27  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_28  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_29  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_30  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit
XU5_31  base  vbp  vcg5  steer_hb  steer_h  x5  c5  vdrive  vss  dac_unit

.ends base_dac
