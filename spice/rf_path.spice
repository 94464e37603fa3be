* ---------------------------------------------------------------------------
* rf_path.spice   passive network around the shunts
* ---------------------------------------------------------------------------
* The shunts and their base feeds are outside, so that the model bench can
* put the Verilog-A shunt into the same network as the transistors.

.subckt rf_path common throw_a throw_b node_a coll_a node_b coll_b vss

* DC blocks
XCcom   common  junc    cap_cmim     w=14.1u  l=14.1u     $ 300 fF, 3.8 ohm at 140 GHz
XCta    throw_a node_a  cap_cmim     w=14.1u  l=14.1u
XCtb    throw_b node_b  cap_cmim     w=14.1u  l=14.1u

* quarter-wave lines
XLINa   junc    node_a  vss  qwave_line
XLINb   junc    node_b  vss  qwave_line

* resonators, emitter DC return
XLRa    node_a  vss     rf_inductor  l=33p    q=15       $ drawn shunt's excess over the pi's 22 fF, centred at 145 GHz
XLRb    node_b  vss     rf_inductor  l=33p    q=15

* shunt loops, drawn stack and collector ground
XLSa    coll_a  vss     rf_inductor  l={l_loop} q=20     $ drawn loop, extraction gives no inductance
XLSb    coll_b  vss     rf_inductor  l={l_loop} q=20

* RF wiring
XCWj    junc    vss     cparasitic   c=3f                 $ junction star
XCWa    node_a  vss     cparasitic   c=3f                 $ throw node to resonator and block
XCWb    node_b  vss     cparasitic   c=3f
.ends rf_path
