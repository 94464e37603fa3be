* ---------------------------------------------------------------------------
* comparator.spice   continuous-time comparator for the replica decision
* ---------------------------------------------------------------------------
* The input pair's wells sit on vdd. The body effect raises its threshold,
* which keeps the pair in saturation above the NMOS mirror with inputs at vss.
*
* While en is low the output is held low and the first-stage output is shorted
* to the mirror diode, so every decision starts from the balanced state. The
* gain stage is sized to sink a quarter more than its load at balance, so the
* released output reads fail until the input moves it.

.subckt comparator inp inm out en isink_cmp vdd vss

* tail and load mirror
XMPd   isink_cmp isink_cmp vdd   vdd  sg13_lv_pmos  w=8u   l=1u    ng=2   as=3.2p   ad=3.2p   ps=17.6u  pd=17.6u   $ 10 uA reference, low Vov for tail headroom
XMPt   tail      isink_cmp vdd   vdd  sg13_lv_pmos  w=8u   l=1u    ng=2   as=3.2p   ad=3.2p   ps=17.6u  pd=17.6u   $ 1:1 tail
XMPl   out       isink_cmp vdd   vdd  sg13_lv_pmos  w=0.4u l=1u    ng=1   as=0.16p  ad=0.16p  ps=1.6u   pd=1.6u    $ 1/20 of the reference, 0.5 uA load

* input pair
XMP1   first     inp       tail  vdd  sg13_lv_pmos  w=48u  l=2u    ng=8   as=19.2p  ad=19.2p  ps=102u   pd=102u    $ 96 um2 each for offset, weak inversion for gm
XMP2   diode     inm       tail  vdd  sg13_lv_pmos  w=48u  l=2u    ng=8   as=19.2p  ad=19.2p  ps=102u   pd=102u

* mirror load
XMN3   diode     diode     vss   vss  sg13_lv_nmos  w=16u  l=8u    ng=8   as=6.4p   ad=6.4p   ps=38.4u  pd=38.4u   $ long for output resistance, Vgs still fits under the pair
XMN4   first     diode     vss   vss  sg13_lv_nmos  w=16u  l=8u    ng=8   as=6.4p   ad=6.4p   ps=38.4u  pd=38.4u

* gain stage
XMN5   out       first     vss   vss  sg13_lv_nmos  w=2u   l=8u    ng=1   as=0.8p   ad=0.8p   ps=4.8u   pd=4.8u    $ one mirror finger: 0.625 uA at balance against 0.5 uA, small load on first

* park
XMPi   enable_b  en        vdd   vdd  sg13_lv_pmos  w=0.6u l=0.13u ng=1   as=0.24p  ad=0.24p  ps=2u     pd=2u      $ minimum inverter
XMNi   enable_b  en        vss   vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1   as=0.12p  ad=0.12p  ps=1.4u   pd=1.4u
XMNp   out       enable_b  vss   vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1   as=0.12p  ad=0.12p  ps=1.4u   pd=1.4u    $ minimum, holds out against the 0.5 uA load
XMNe   first     enable_b  diode vss  sg13_lv_nmos  w=0.3u l=0.13u ng=1   as=0.12p  ad=0.12p  ps=1.4u   pd=1.4u    $ minimum, for little charge on release

* wire loads
XCinp  inp       vss  cparasitic  c=5f
XCinm  inm       vss  cparasitic  c=5f
XCfst  first     vss  cparasitic  c=3f
XCout  out       vss  cparasitic  c=5f                                            $ route to the synchroniser buffer
.ends comparator
