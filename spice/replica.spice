* ---------------------------------------------------------------------------
* replica.spice   forced and twin 1/5 shunt replicas with their DACs
* ---------------------------------------------------------------------------
* Each replica is six npn13G2 of Nx 1 against the shunt's three of Nx 10, so
* N is 5 and the forced emitter takes I_F / 5. The kit draws the area of every
* instance apart, so six instances spread as 10% over the root of six.
* Each replica has its own 1/5 copy of the base DAC: one 0.8 um finger of
* source, cascode and steering pair for the five of a main DAC unit.

* ---------------------------------------------------------------------------
* 1/5 base DAC
* ---------------------------------------------------------------------------
* One unit is one 0.8 um finger of each device of a main DAC unit, with the
* main DAC's lengths and all four bodies on vdrive. The units of a bit share
* their source node (x) and cascode node (c), as drawn, so the fingers of a
* bit are in parallel. Source and cascode share the x diffusion and both
* steering devices the c diffusion, an inner stripe of 0.38 um split between
* the two. The outer stripes are drawn alone (0.34 um).

.subckt replica_unit base vbp vcg steer_base steer_dump x c vdrive vss
XMsrc   x     vbp         vdrive  vdrive  sg13_hv_pmos  w=0.8u  l=0.62u  ng=1  as=0.272p  ad=0.152p  ps=2.28u  pd=0.38u  $ 8 uA, a fifth of the main unit
XMcas   c     vcg         x       vdrive  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1  as=0.152p  ad=0.272p  ps=0.38u  pd=2.28u
XMbase  base  steer_base  c       vdrive  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1  as=0.152p  ad=0.272p  ps=0.38u  pd=2.28u
XMdump  vss   steer_dump  c       vdrive  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1  as=0.152p  ad=0.272p  ps=0.38u  pd=2.28u
.ends replica_unit

.subckt replica_dac base vbp vcg sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b
+ sel4 sel4b sel5 sel5b enable_b vdrive vss

* bits, 8 uA a unit, bit k is 2^k units

XU0_0   base  vbp  vcg  sel0b  sel0  x0  c0  vdrive  vss  replica_unit

XU1_0   base  vbp  vcg  sel1b  sel1  x1  c1  vdrive  vss  replica_unit
XU1_1   base  vbp  vcg  sel1b  sel1  x1  c1  vdrive  vss  replica_unit

XU2_0   base  vbp  vcg  sel2b  sel2  x2  c2  vdrive  vss  replica_unit
XU2_1   base  vbp  vcg  sel2b  sel2  x2  c2  vdrive  vss  replica_unit
XU2_2   base  vbp  vcg  sel2b  sel2  x2  c2  vdrive  vss  replica_unit
XU2_3   base  vbp  vcg  sel2b  sel2  x2  c2  vdrive  vss  replica_unit

XU3_0   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_1   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_2   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_3   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_4   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_5   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_6   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit
XU3_7   base  vbp  vcg  sel3b  sel3  x3  c3  vdrive  vss  replica_unit

XU4_0   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_1   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_2   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_3   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_4   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_5   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_6   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_7   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_8   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_9   base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_10  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_11  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_12  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_13  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_14  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit
XU4_15  base  vbp  vcg  sel4b  sel4  x4  c4  vdrive  vss  replica_unit

XU5_0   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_1   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_2   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_3   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_4   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_5   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_6   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_7   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_8   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_9   base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_10  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_11  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_12  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_13  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_14  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_15  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_16  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_17  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_18  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_19  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_20  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_21  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_22  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_23  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_24  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_25  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_26  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_27  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_28  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_29  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_30  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit
XU5_31  base  vbp  vcg  sel5b  sel5  x5  c5  vdrive  vss  replica_unit

* base pull-down while disabled
XMpd    base  enable_b  vss  vss  sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 10u/5 of the main pull-down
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
XMcgp  vcg   enable  vbc     vss     sg13_hv_nmos  w=2u  l=0.45u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 0.25 pF of cascode gates within a cycle
XMcgu  vcg   enable  vdrive  vdrive  sg13_hv_pmos  w=1u  l=0.4u   ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* DACs
XDf    base_forced  vbp  vcg  sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+      enable_b  vdrive  vss  replica_dac
XDt    base_twin    vbp  vcg  sel0 sel0b sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b sel5 sel5b
+      enable_b  vdrive  vss  replica_dac

* forced replica, six Nx 1 against three Nx 10, so N = 5
XQf1   vss  base_forced  emit_forced  vss  npn13G2  Nx=1
XQf2   vss  base_forced  emit_forced  vss  npn13G2  Nx=1
XQf3   vss  base_forced  emit_forced  vss  npn13G2  Nx=1
XQf4   vss  base_forced  emit_forced  vss  npn13G2  Nx=1
XQf5   vss  base_forced  emit_forced  vss  npn13G2  Nx=1
XQf6   vss  base_forced  emit_forced  vss  npn13G2  Nx=1

* twin replica
XQt1   vss  base_twin    emit_twin    vss  npn13G2  Nx=1
XQt2   vss  base_twin    emit_twin    vss  npn13G2  Nx=1
XQt3   vss  base_twin    emit_twin    vss  npn13G2  Nx=1
XQt4   vss  base_twin    emit_twin    vss  npn13G2  Nx=1
XQt5   vss  base_twin    emit_twin    vss  npn13G2  Nx=1
XQt6   vss  base_twin    emit_twin    vss  npn13G2  Nx=1

* Without base current the twin emitter is held only through the divider and
* the emitter junction, which left the node near singular at DC. A 100 kOhm
* return to vss gives it a defined level and takes under 0.1 uA at a decision.
XRtw   emit_twin    vss    vss  rppd  w=0.5u  l=190u                                                         $ 100 kOhm, as the divider

* force current, I_F/N = 5.88 mA from the 50 uA sink
* I_F is vref / 3.4 ohm, which leaves room under the 4.6 ohm of 20 dB isolation
* at ss_hot for vref, offset, tracking and drift.
XMfd   isink_rep    isink_rep  vdd  vdd  sg13_lv_pmos  w=15u    l=1u     ng=3    as=4.5p   ad=4.5p   ps=31.8u   pd=31.8u   $ three fingers of 5 um
XMfo   emit_forced  isink_rep  vdd  vdd  sg13_lv_pmos  w=1770u  l=1u     ng=354  as=531p   ad=531p   ps=3756u   pd=3756u   $ 118 to 1, with the low sink and the 2% gain of its Vsd at tt
XMfu   isink_rep    rep_en     vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1    as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   $ shuts the mirror off when disabled, 12 pF of gates

* The emitter would run to vdd with no base current. The clamp holds it at
* 0.5 to 0.65 V and leaks about a microampere at the 0.1 V of a decision.
XMcl   emit_forced  emit_forced  vss  vss  sg13_lv_nmos  w=240u  l=0.13u  ng=96  as=72p  ad=72p  ps=538u  pd=538u  $ three times the N = 15 clamp, short L for its high threshold; 2.5 um fingers keep 0.16 mA/um of M1 at full I_F

* comparator inputs, (V_twin + vref)/2 and V_forced/2
XRp1   vref         cmp_p      vss  rppd  w=0.5u  l=190u                                                     $ 100 kOhm, 0.5% load on a 1 kOhm vref
XRp2   cmp_p        emit_twin  vss  rppd  w=0.5u  l=190u
XRm1   emit_forced  cmp_m      vss  rppd  w=0.5u  l=190u
XRm2   cmp_m        vss        vss  rppd  w=0.5u  l=190u
.ends replica
