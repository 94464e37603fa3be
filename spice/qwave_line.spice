* ---------------------------------------------------------------------------
* qwave_line.spice   lumped quarter-wave pi section, centred at 145 GHz
* ---------------------------------------------------------------------------
* The throw-side capacitor of the pi is the off shunt itself, with its excess
* resonated at the throw node, so only the junction-end capacitor is here.

.subckt qwave_line junc throw vss
XL1   junc  throw  rf_inductor  l=54.9p  q=20           $ 50 ohm at 145 GHz, Q 20 line
XC1   junc  vss    cap_cmim     w=3.3u   l=3.3u         $ 18.7 fF, 15% under 22 fF to match the line
XCw   junc  vss    cparasitic   c=2f                    $ junction wiring
.ends qwave_line
