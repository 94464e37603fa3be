* ---------------------------------------------------------------------------
* shunt_pair.spice   reverse-saturated npn13G2 shunts, one per throw
* ---------------------------------------------------------------------------
* Emitter on the RF node, collector to its own ground piece, base fed with
* current. The loop inductance lies in the passive network, since extraction
* gives capacitance only.

.subckt shunt_pair emit_a base_a coll_a emit_b base_b coll_b vss

* side a
XQa1  coll_a  base_a  emit_a  vss  npn13G2  Nx=10    $ three Nx 10: Ron floor 80.5/30 ohm
XQa2  coll_a  base_a  emit_a  vss  npn13G2  Nx=10    $ Coff about 31 fF, the pi's throw-side C
XQa3  coll_a  base_a  emit_a  vss  npn13G2  Nx=10

* side b
XQb1  coll_b  base_b  emit_b  vss  npn13G2  Nx=10
XQb2  coll_b  base_b  emit_b  vss  npn13G2  Nx=10
XQb3  coll_b  base_b  emit_b  vss  npn13G2  Nx=10
.ends shunt_pair
