* ---------------------------------------------------------------------------
* bias.spice   DAC gate biases and core sink currents from iref
* ---------------------------------------------------------------------------

.subckt bias iref rep_en vbp vbc isink_cmp isink_rep vdd vdrive vss

* reference mirror, unit w=4u l=2u at 5 uA
XMref  iref  iref  vss  vss  sg13_hv_nmos  w=8u   l=2u  ng=2   as=2.4p   ad=1.6p   ps=9.6u   pd=4.8u   $ two units, Vgs under 0.9 V so a core source can feed iref
XMsbp  vbp   iref  vss  vss  sg13_hv_nmos  w=76u  l=2u  ng=19  as=16p    ad=15.2p  ps=84u    pd=80u    $ 95 uA, trimmed for the drain voltage gain of the mirror
XMsbc  vbc   iref  vss  vss  sg13_hv_nmos  w=80u  l=2u  ng=20  as=16.8p  ad=16p    ps=88.4u  pd=84u    $ 100 uA for the vbc branch
XMscm  ncmp  iref  vss  vss  sg13_hv_nmos  w=8u   l=2u  ng=2   as=2.4p   ad=1.6p   ps=9.6u   pd=4.8u   $ 10 uA comparator sink
XMsrp  nrep  iref  vss  vss  sg13_hv_nmos  w=40u  l=2u  ng=10  as=8.8p   ad=8p     ps=46.4u  pd=44u    $ 50 uA replica sink

* vbp branch
XMdp   vbp   vbp   vdrive  vdrive  sg13_hv_pmos  w=10u  l=0.6u  ng=5   as=2.4p   ad=1.6p   ps=12.8u  pd=8u     $ 2.5 DAC sources, so the LSB is 40 uA
XCvbp  vbp   vdrive  cap_cmim  w=58u  l=58u                                                               $ 5 pF, about 20 ns with the diode's 1/gm

* vbc branch
XMt    n1    n1    vdrive  vdrive  sg13_hv_pmos  w=34u  l=0.6u  ng=17  as=7.2p   ad=6.8p   ps=41.6u  pd=38u    $ 8.5 sources, Vov 0.3 V, sets the source Vsd near 1 V
XMdc   vbc   vbc   n1      vdrive  sg13_hv_pmos  w=10u  l=0.4u  ng=10  as=2.2p   ad=2p     ps=14.4u  pd=12u    $ 2.5 DAC cascodes with their body effect
XCvbc  vbc   vdrive  cap_cmim  w=52u  l=52u                                                               $ 4 pF

* core sinks, switched by rep_en
XMecm  isink_cmp  rep_en  ncmp  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ under 20 mV drop at 10 uA
XMerp  isink_rep  rep_en  nrep  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2  as=1.2p   ad=0.8p   ps=6.4u   pd=4.4u   $ under 30 mV drop at 50 uA

* wire loads
XCwbp  vbp   vss  cparasitic  c=50f
XCwbc  vbc   vss  cparasitic  c=50f
XCwn1  n1    vss  cparasitic  c=20f
.ends bias
