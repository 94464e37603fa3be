* ---------------------------------------------------------------------------
* replica.spice   forced and twin 1/15 shunt replicas with their DACs
* ---------------------------------------------------------------------------
* Each replica is one npn13G2 of Nx 2 against the shunt's three of Nx 10, so
* N is 15 and the forced emitter takes I_F / 15. Each has its own 1/15 copy
* of the base DAC, which keeps the base DAC's lengths and scales its widths.
* Bit 0 would fall under the minimum width, so its source keeps the W/L of
* the copy at 0.3 um wide.

* ---------------------------------------------------------------------------
* 1/15 base DAC
* ---------------------------------------------------------------------------

.subckt replica_dac base vbp vcg sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b
+ sel4 sel4b sel5 sel5b enable_b vdrive vss

* bit 0, 2.7 uA
XMs0   x0    vbp    vdrive  vdrive  sg13_hv_pmos  w=0.3u    l=0.675u  ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u   $ 4u/15 is under the minimum, W/L kept
XMc0   c0    vcg    x0      vdrive  sg13_hv_pmos  w=0.3u    l=0.4u    ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u   $ minimum width
XMb0   base  sel0b  c0      c0      sg13_hv_pmos  w=0.3u    l=0.4u    ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u
XMd0   vss   sel0   c0      c0      sg13_hv_pmos  w=0.3u    l=0.4u    ng=1  as=0.09p  ad=0.09p  ps=1.2u   pd=1.2u

* bit 1, 5.3 uA
XMs1   x1    vbp    vdrive  vdrive  sg13_hv_pmos  w=0.535u  l=0.6u    ng=1  as=0.16p  ad=0.16p  ps=1.67u  pd=1.67u  $ 2 x 4u/15
XMc1   c1    vcg    x1      vdrive  sg13_hv_pmos  w=0.535u  l=0.4u    ng=1  as=0.16p  ad=0.16p  ps=1.67u  pd=1.67u
XMb1   base  sel1b  c1      c1      sg13_hv_pmos  w=0.535u  l=0.4u    ng=1  as=0.16p  ad=0.16p  ps=1.67u  pd=1.67u
XMd1   vss   sel1   c1      c1      sg13_hv_pmos  w=0.535u  l=0.4u    ng=1  as=0.16p  ad=0.16p  ps=1.67u  pd=1.67u

* bit 2, 10.7 uA
XMs2   x2    vbp    vdrive  vdrive  sg13_hv_pmos  w=1.065u  l=0.6u    ng=1  as=0.32p  ad=0.32p  ps=2.73u  pd=2.73u  $ 4 x 4u/15
XMc2   c2    vcg    x2      vdrive  sg13_hv_pmos  w=1.065u  l=0.4u    ng=1  as=0.32p  ad=0.32p  ps=2.73u  pd=2.73u
XMb2   base  sel2b  c2      c2      sg13_hv_pmos  w=1.065u  l=0.4u    ng=1  as=0.32p  ad=0.32p  ps=2.73u  pd=2.73u
XMd2   vss   sel2   c2      c2      sg13_hv_pmos  w=1.065u  l=0.4u    ng=1  as=0.32p  ad=0.32p  ps=2.73u  pd=2.73u

* bit 3, 21 uA
XMs3   x3    vbp    vdrive  vdrive  sg13_hv_pmos  w=2.135u  l=0.6u    ng=1  as=0.64p  ad=0.64p  ps=4.87u  pd=4.87u  $ 8 x 4u/15
XMc3   c3    vcg    x3      vdrive  sg13_hv_pmos  w=2.135u  l=0.4u    ng=2  as=0.64p  ad=0.64p  ps=5.47u  pd=5.47u
XMb3   base  sel3b  c3      c3      sg13_hv_pmos  w=2.135u  l=0.4u    ng=1  as=0.64p  ad=0.64p  ps=4.87u  pd=4.87u
XMd3   vss   sel3   c3      c3      sg13_hv_pmos  w=2.135u  l=0.4u    ng=1  as=0.64p  ad=0.64p  ps=4.87u  pd=4.87u

* bit 4, 43 uA
XMs4   x4    vbp    vdrive  vdrive  sg13_hv_pmos  w=4.265u  l=0.6u    ng=2  as=1.28p  ad=1.28p  ps=9.73u  pd=9.73u  $ 16 x 4u/15
XMc4   c4    vcg    x4      vdrive  sg13_hv_pmos  w=4.265u  l=0.4u    ng=4  as=1.28p  ad=1.28p  ps=10.9u  pd=10.9u
XMb4   base  sel4b  c4      c4      sg13_hv_pmos  w=4.265u  l=0.4u    ng=2  as=1.28p  ad=1.28p  ps=9.73u  pd=9.73u
XMd4   vss   sel4   c4      c4      sg13_hv_pmos  w=4.265u  l=0.4u    ng=2  as=1.28p  ad=1.28p  ps=9.73u  pd=9.73u

* bit 5, 85 uA
XMs5   x5    vbp    vdrive  vdrive  sg13_hv_pmos  w=8.535u  l=0.6u    ng=4  as=2.56p  ad=2.56p  ps=19.5u  pd=19.5u  $ 32 x 4u/15
XMc5   c5    vcg    x5      vdrive  sg13_hv_pmos  w=8.535u  l=0.4u    ng=8  as=2.56p  ad=2.56p  ps=21.9u  pd=21.9u
XMb5   base  sel5b  c5      c5      sg13_hv_pmos  w=8.535u  l=0.4u    ng=4  as=2.56p  ad=2.56p  ps=19.5u  pd=19.5u
XMd5   vss   sel5   c5      c5      sg13_hv_pmos  w=8.535u  l=0.4u    ng=4  as=2.56p  ad=2.56p  ps=19.5u  pd=19.5u

* base pull-down while disabled
XMpd   base  enable_b  vss  vss     sg13_hv_nmos  w=0.67u   l=0.45u   ng=1  as=0.2p   ad=0.2p   ps=1.94u  pd=1.94u  $ 10u/15

XCbase base  vss  cparasitic  c=5f                                                                                $ base line across the array
.ends replica_dac

* ---------------------------------------------------------------------------
* Replica pair
* ---------------------------------------------------------------------------

.subckt replica d0 d1 d2 d3 d4 d5 rep_en vbp vbc isink_rep vref cmp_p cmp_m
+ vdd vdrive vss

* level shifters, shared by both DACs
XLen   rep_en  enable   enable_b  vdd  vdrive  vss  level_shifter
XL0    d0      sel0     sel0b     vdd  vdrive  vss  level_shifter
XL1    d1      sel1     sel1b     vdd  vdrive  vss  level_shifter
XL2    d2      sel2     sel2b     vdd  vdrive  vss  level_shifter
XL3    d3      sel3     sel3b     vdd  vdrive  vss  level_shifter
XL4    d4      sel4     sel4b     vdd  vdrive  vss  level_shifter
XL5    d5      sel5     sel5b     vdd  vdrive  vss  level_shifter

* cascode gate switch
XMcgp  vcg   enable  vbc     vss     sg13_hv_nmos  w=1u  l=0.45u  ng=1  as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u  $ 30 fF of cascode gates
XMcgu  vcg   enable  vdrive  vdrive  sg13_hv_pmos  w=1u  l=0.4u   ng=1  as=0.3p  ad=0.3p  ps=2.6u  pd=2.6u

* DACs
XDf    base_forced  vbp  vcg  sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+      enable_b  vdrive  vss  replica_dac
XDt    base_twin    vbp  vcg  sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+      enable_b  vdrive  vss  replica_dac

* replicas
XQf    vss  base_forced  emit_forced  vss  npn13G2  Nx=2                                                       $ N = 15 against three Nx 10
XQt    vss  base_twin    emit_twin    vss  npn13G2  Nx=2

* force current, I_F/N = 1.96 mA from the 50 uA sink
* I_F is vref / 3.4 ohm, which leaves room under the 4.6 ohm of 20 dB isolation
* at ss_hot for vref, offset, tracking and drift.
XMfd   isink_rep    isink_rep  vdd  vdd  sg13_lv_pmos  w=15u   l=1u     ng=3    as=4.5p   ad=4.5p   ps=31.8u  pd=31.8u  $ three fingers of 5 um
XMfo   emit_forced  isink_rep  vdd  vdd  sg13_lv_pmos  w=590u  l=1u     ng=118  as=177p   ad=177p   ps=1252u  pd=1252u  $ 39.3 to 1, with the low sink and the 2% gain of its Vsd at tt
XMfu   isink_rep    rep_en     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    as=0.3p   ad=0.3p   ps=2.6u   pd=2.6u   $ shuts the mirror off when disabled

* The emitter would run to vdd with no base current. The clamp holds it at
* 0.5 to 0.65 V and leaks under a microampere at the 0.1 V of a decision.
XMcl   emit_forced  emit_forced  vss  vss  sg13_lv_nmos  w=80u  l=0.13u  ng=16  as=24p  ad=24p  ps=170u  pd=170u  $ short L for its high threshold: 0.5 uA at 0.1 V ff hot, 0.65 V at 1.7 mA ss cold

* comparator inputs, (V_twin + vref)/2 and V_forced/2
XRp1   vref         cmp_p  vss  rppd  w=0.5u  l=190u                                                         $ 100 kOhm, 0.5% load on a 1 kOhm vref
XRp2   cmp_p        emit_twin  vss  rppd  w=0.5u  l=190u
XRm1   emit_forced  cmp_m  vss  rppd  w=0.5u  l=190u
XRm2   cmp_m        vss    vss  rppd  w=0.5u  l=190u

* wire loads
XCef   emit_forced  vss  cparasitic  c=10f                                                                      $ force mirror, clamp and divider
XCet   emit_twin    vss  cparasitic  c=5f
XCbf   base_forced  vss  cparasitic  c=5f
XCbt   base_twin    vss  cparasitic  c=5f
XCcp   cmp_p        vss  cparasitic  c=5f
XCcm   cmp_m        vss  cparasitic  c=5f
.ends replica
