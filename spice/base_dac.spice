* ---------------------------------------------------------------------------
* base_dac.spice   6-bit PMOS current-steering base drive
* ---------------------------------------------------------------------------
* Unit cell (dac_cell, one per LSB, 63 in all, 40 uA each):
*   source    sg13_hv_pmos  w=4u  l=0.6u  ng=2   gate vbp
*   cascode   sg13_hv_pmos  w=4u  l=0.4u  ng=4   gate vcg (vbc, or vdrive when off)
*   steering  sg13_hv_pmos  w=4u  l=0.4u  ng=2   two, to base and to the dump at vss
* Bit k is 2^k repeated cells, so every source gets its own mismatch draw.

.subckt dac_cell base vbp vcg steer_base steer_dump vdrive vss
XMsrc   x     vbp         vdrive  vdrive  sg13_hv_pmos  w=4u  l=0.6u  ng=2  as=1.2p  ad=0.8p  ps=6.4u  pd=4.4u  $ 2.4 um2 for 1.2% sigma, Vov about 0.5 V
XMcas   c     vcg         x       vdrive  sg13_hv_pmos  w=4u  l=0.4u  ng=4  as=1.2p  ad=0.8p  ps=8.4u  pd=5.6u  $ W/L 10 keeps vbc off the floor with body effect, ss cold
XMbase  base  steer_base  c       c       sg13_hv_pmos  w=4u  l=0.4u  ng=2  as=1.2p  ad=0.8p  ps=6.4u  pd=4.4u  $ wide so c stays 0.6 V under x, own well
XMdump  vss   steer_dump  c       c       sg13_hv_pmos  w=4u  l=0.4u  ng=2  as=1.2p  ad=0.8p  ps=6.4u  pd=4.4u
.ends dac_cell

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

* cell array
* bit 0, 1 cell
XC0_0   base  vbp  vcg  sel0b  sel0  vdrive  vss  dac_cell

* bit 1, 2 cells
XC1_0   base  vbp  vcg  sel1b  sel1  vdrive  vss  dac_cell
XC1_1   base  vbp  vcg  sel1b  sel1  vdrive  vss  dac_cell

* bit 2, 4 cells
XC2_0   base  vbp  vcg  sel2b  sel2  vdrive  vss  dac_cell
XC2_1   base  vbp  vcg  sel2b  sel2  vdrive  vss  dac_cell
XC2_2   base  vbp  vcg  sel2b  sel2  vdrive  vss  dac_cell
XC2_3   base  vbp  vcg  sel2b  sel2  vdrive  vss  dac_cell

* bit 3, 8 cells
XC3_0   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_1   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_2   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_3   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_4   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_5   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_6   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell
XC3_7   base  vbp  vcg  sel3b  sel3  vdrive  vss  dac_cell

* bit 4, 16 cells
XC4_0   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_1   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_2   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_3   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_4   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_5   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_6   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_7   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_8   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_9   base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_10  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_11  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_12  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_13  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_14  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell
XC4_15  base  vbp  vcg  sel4b  sel4  vdrive  vss  dac_cell

* bit 5, 32 cells
XC5_0   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_1   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_2   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_3   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_4   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_5   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_6   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_7   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_8   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_9   base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_10  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_11  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_12  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_13  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_14  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_15  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_16  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_17  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_18  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_19  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_20  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_21  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_22  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_23  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_24  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_25  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_26  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_27  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_28  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_29  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_30  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell
XC5_31  base  vbp  vcg  sel5b  sel5  vdrive  vss  dac_cell

* wire loads
XCbase  base  vss  cparasitic  c=30f   $ base line across the array
XCvbp   vbp   vss  cparasitic  c=40f
XCvbc   vbc   vss  cparasitic  c=20f
XCvcg   vcg   vss  cparasitic  c=40f
.ends base_dac
