* ---------------------------------------------------------------------------
* replica_fixture.spice   replica, its drive and the DAC-driven shunt
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, reference and bias
* ---------------------------------------------------------------------------
* The replica has supplies of its own, so its current can be read apart from
* the bias branches and the main DAC.

Vdd     vdd      0  dc {vdd}
Vdrive  vdrive   0  dc {vdrive}
Vrdd    rep_vdd  0  dc {vdd}
Vrdrv   rep_vdrv 0  dc {vdrive}

Iref    0        iref_src  dc 10u
Rref    iref_src 0         10meg
Rpin    iref_src iref      1k
Vvref   vref_src 0         dc 100m
Rvref   vref_src vref      1k                        $ source resistance of the bench reference

Xbias   iref rep_en vbp vbc sink_cmp sink_rep vdd vdrive 0  bias
Vsrep   isink_rep sink_rep  dc 0                     $ reads the 50 uA sink
Rscmp   vdd      sink_cmp  40k                       $ comparator tail stand-in

* ---------------------------------------------------------------------------
* Code and enables through kit buffers
* ---------------------------------------------------------------------------
* One set of code lines drives the replica DACs and the main DAC, as the
* held code drives the main DACs after calibration.

Vd0     d0_src   0  dc 0
Vd1     d1_src   0  dc 0
Vd2     d2_src   0  dc 0
Vd3     d3_src   0  dc 0
Vd4     d4_src   0  dc 0
Vd5     d5_src   0  dc {vdd}
Ven     en_src   0  dc {vdd}
Vdacen  dacen_src 0 dc {vdd}
XB0     d0       d0_src   vdd  0  sg13g2_buf_2
XB1     d1       d1_src   vdd  0  sg13g2_buf_2
XB2     d2       d2_src   vdd  0  sg13g2_buf_2
XB3     d3       d3_src   vdd  0  sg13g2_buf_2
XB4     d4       d4_src   vdd  0  sg13g2_buf_2
XB5     d5       d5_src   vdd  0  sg13g2_buf_2
XBen    rep_en   en_src   vdd  0  sg13g2_buf_2
XBdac   dac_en   dacen_src vdd 0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Replica, loaded by the comparator inputs
* ---------------------------------------------------------------------------

Xdut    d0 d1 d2 d3 d4 d5 rep_en vbp vbc isink_rep vref cmp_p cmp_m rep_vdd rep_vdrv 0  replica
Ccmpp   cmp_p    0  0.3p                             $ comparator input pair
Ccmpm   cmp_m    0  0.3p

* ---------------------------------------------------------------------------
* Shunt driven by a main DAC at the same code
* ---------------------------------------------------------------------------

Xdac    dac_out d0 d1 d2 d3 d4 d5 dac_en vdd vbp vbc vdd vdrive 0  base_dac
Vib     dac_out  line_a  dc 0                        $ reads the shunt's base current
Xfeed   line_a   ba    rf_inductor  l=300p q=15
Rbb     bb       0     1k                            $ the other side stays off

Vport1  p1       0     dc 0 ac 1 portnum 1 z0 50
Vport2  p2       0     dc 0 ac 0 portnum 2 z0 50
Cblk1   p1       ea    10p
Cblk2   p2       eb    10p
Lret_a  ea       0     10n
Lret_b  eb       0     10n
Xshunt  ea ba 0 eb bb 0 0  shunt_pair
