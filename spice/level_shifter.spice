* ---------------------------------------------------------------------------
* level_shifter.spice   core to drive rail shifter, off by default
* ---------------------------------------------------------------------------
* out follows in on the drive rail and outb is its complement. Node a is
* pulled high by a weak long PMOS whenever both input NMOS are off, so with
* vdd down the outputs settle to in = 0 (out low, outb at vdrive). The weak
* device draws about 1 uA from vdrive only while in is high.

.subckt level_shifter in out outb vdd vdrive vss

* input complement on vdd
XMip   inb   in    vdd     vdd     sg13_lv_pmos  w=1u    l=0.13u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 2:1 over the NMOS for a mid-rail trip
XMin   inb   in    vss     vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* cross-coupled latch
XMna   a     in    vss     vss     sg13_hv_nmos  w=3u    l=0.45u  ng=2  as=0.9p   ad=0.6p   ps=6.4u   pd=3.4u   $ beats the latch PMOS from 1.08 V of gate drive, ss cold
XMnb   b     inb   vss     vss     sg13_hv_nmos  w=3u    l=0.45u  ng=2  as=0.9p   ad=0.6p   ps=6.4u   pd=3.4u
XMpa   a     b     vdrive  vdrive  sg13_hv_pmos  w=0.5u  l=1u     ng=1  as=0.2p   ad=0.2p   ps=1.8u   pd=1.8u   $ weak, about 20 uA, so the NMOS wins by 3x
XMpb   b     a     vdrive  vdrive  sg13_hv_pmos  w=0.5u  l=1u     ng=1  as=0.2p   ad=0.2p   ps=1.8u   pd=1.8u

* default pull-up
XMdef  a     vss   vdrive  vdrive  sg13_hv_pmos  w=0.3u  l=30u    ng=1  as=0.12p  ad=0.12p  ps=1.4u   pd=1.4u   $ about 1 uA, only has to beat leakage

* output drivers
XMop   out   a     vdrive  vdrive  sg13_hv_pmos  w=4u    l=0.4u   ng=2  as=1.2p   ad=0.8p   ps=7.2u   pd=4.4u   $ sized for 32 switch gates, about 0.2 pF; the steer shifter drives 63 and settles well inside a cycle
XMon   out   a     vss     vss     sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.8p   ad=0.8p   ps=4.8u   pd=4.8u
XMxp   x     a     vdrive  vdrive  sg13_hv_pmos  w=1u    l=0.4u   ng=1  as=0.4p   ad=0.4p   ps=2.8u   pd=2.8u   $ predriver for outb
XMxn   x     a     vss     vss     sg13_hv_nmos  w=0.5u  l=0.45u  ng=1  as=0.2p   ad=0.2p   ps=1.8u   pd=1.8u
XMobp  outb  x     vdrive  vdrive  sg13_hv_pmos  w=4u    l=0.4u   ng=2  as=1.2p   ad=0.8p   ps=7.2u   pd=4.4u
XMobn  outb  x     vss     vss     sg13_hv_nmos  w=2u    l=0.45u  ng=1  as=0.8p   ad=0.8p   ps=4.8u   pd=4.8u
.ends level_shifter
