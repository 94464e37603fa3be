* ---------------------------------------------------------------------------
* base_dac.spice   6-bit PMOS current-steering base drive
* ---------------------------------------------------------------------------
* Bit k is one dac_bit of 2^k units, weighted by width and fingers, so each
* bit gets the mismatch draw of its own area.

.subckt dac_bit base vbp vcg steer_base steer_dump vdrive vss units=1
XMsrc   x     vbp         vdrive  vdrive  sg13_hv_pmos  w={4u*units}  l=0.6u  ng={2*units}  as={1.2p*units}  ad={0.8p*units}  ps={6.4u*units}  pd={4.4u*units}  $ 2.4 um2 a unit for 1.2% sigma, Vov about 0.5 V
XMcas   c     vcg         x       vdrive  sg13_hv_pmos  w={4u*units}  l=0.4u  ng={4*units}  as={1.2p*units}  ad={0.8p*units}  ps={8.4u*units}  pd={5.6u*units}  $ W/L 10 a unit keeps vbc off the floor with body effect, ss cold
XMbase  base  steer_base  c       c       sg13_hv_pmos  w={4u*units}  l=0.4u  ng={2*units}  as={1.2p*units}  ad={0.8p*units}  ps={6.4u*units}  pd={4.4u*units}  $ wide so c stays 0.6 V under x, own well
XMdump  vss   steer_dump  c       c       sg13_hv_pmos  w={4u*units}  l=0.4u  ng={2*units}  as={1.2p*units}  ad={0.8p*units}  ps={6.4u*units}  pd={4.4u*units}
.ends dac_bit

.subckt base_dac base d0 d1 d2 d3 d4 d5 en vbp vbc vdd vdrive vss

* level shifters
XLen  en  en_h  en_hb  vdd  vdrive  vss  level_shifter
XL0   d0  sel0  sel0b  vdd  vdrive  vss  level_shifter
XL1   d1  sel1  sel1b  vdd  vdrive  vss  level_shifter
XL2   d2  sel2  sel2b  vdd  vdrive  vss  level_shifter
XL3   d3  sel3  sel3b  vdd  vdrive  vss  level_shifter
XL4   d4  sel4  sel4b  vdd  vdrive  vss  level_shifter
XL5   d5  sel5  sel5b  vdd  vdrive  vss  level_shifter

* cascode gate switch and base pull-down
XMcgp   vcg   en_h   vbc     vss     sg13_hv_nmos  w=4u   l=0.45u  ng=2  as=1.2p  ad=0.8p  ps=6.4u   pd=4.4u  $ moves 0.2 pF of cascode gates in about 1 ns
XMcgu   vcg   en_h   vdrive  vdrive  sg13_hv_pmos  w=2u   l=0.4u   ng=1  as=0.8p  ad=0.8p  ps=4.8u   pd=4.8u
XMpd    base  en_hb  vss     vss     sg13_hv_nmos  w=10u  l=0.45u  ng=4  as=2.0p  ad=2.0p  ps=14u    pd=14u   $ takes the stored base charge out within 20 ns

* bits, 40 uA a unit
XB0     base  vbp  vcg  sel0b  sel0  vdrive  vss  dac_bit  units=1
XB1     base  vbp  vcg  sel1b  sel1  vdrive  vss  dac_bit  units=2
XB2     base  vbp  vcg  sel2b  sel2  vdrive  vss  dac_bit  units=4
XB3     base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_bit  units=8
XB4     base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_bit  units=16
XB5     base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_bit  units=32

* wire loads
XCbase  base  vss  cparasitic  c=30f   $ base line across the array
XCvbp   vbp   vss  cparasitic  c=40f
XCvbc   vbc   vss  cparasitic  c=20f
XCvcg   vcg   vss  cparasitic  c=40f
.ends base_dac
