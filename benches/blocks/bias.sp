* bias: gate biases, branch and sink currents, stiffness of vbp and vbc

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vdd     vdd       0  {vdd}
Vdrive  vdrive    0  {vdrive}
Vbias   vdrive_b  0  {vdrive}                        $ the bias alone on its own source
Iref    0         iref_src  dc 10u
Rref    iref_src  0         10meg                    $ output resistance of the reference
Rpin    iref_src  iref      1k
Cpin    iref      0         1p

* rep_en high until 1500 ns
Vrep    rep_src   0  pwl(0 {vdd} 1500n {vdd} 1501n 0)
XBrep   rep_en    rep_src  vdd  0  sg13g2_buf_2

* ---------------------------------------------------------------------------
* Bias under test
* ---------------------------------------------------------------------------
Xdut    iref rep_en vbp vbc sink_cmp sink_rep vdd vdrive_b 0  bias

* core loads: the PMOS diodes of the comparator and the replica
Vmcmp   sink_cmp  diode_cmp  0
XMdcmp  diode_cmp  diode_cmp  vdd  vdd  sg13_lv_pmos  w=2u   l=0.5u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Vmrep   sink_rep  diode_rep  0
XMdrep  diode_rep  diode_rep  vdd  vdd  sg13_lv_pmos  w=10u  l=0.5u  ng=2  as=2.4p   ad=1.6p   ps=13u    pd=8u

* both DACs on vbp and vbc: one on at code 63 into a base at 0.95 V, one off
Xon     base_on  vdd vdd vdd vdd vdd vdd vdd vdd  vbp vbc vdd vdrive 0  base_dac
Vbase   base_on  0  0.95
Xoff    base_off vdd vdd vdd vdd vdd vdd 0   vdd  vbp vbc vdd vdrive 0  base_dac
Rboff   base_off 0  1k

* current steps of 5 uA out of vbp at 200 ns and out of vbc at 700 ns
Istepp  vbp  0  pwl(0 0 200n 0 201n 5u)
Istepc  vbc  0  pwl(0 0 700n 0 701n 5u)

.option num_threads=1

.control
set num_threads=1
save all @n.xdut.xmdp.nsg13_hv_pmos[ids] @n.xdut.xmt.nsg13_hv_pmos[ids]
tran 0.1n 2000n 0 1n

* operating point before the steps
meas tran vbp_v          avg v(vbp)      from=150n  to=195n
meas tran vbc_v          avg v(vbc)      from=150n  to=195n
meas tran iref_v         avg v(iref)     from=150n  to=195n
meas tran ibranch_vbp    avg @n.xdut.xmdp.nsg13_hv_pmos[ids]  from=150n to=195n
meas tran ibranch_vbc    avg @n.xdut.xmt.nsg13_hv_pmos[ids]   from=150n to=195n
meas tran idrive_bias    avg i(vbias)    from=150n  to=195n
let ibranch_vbp_ua = abs(ibranch_vbp)*1e6
let ibranch_vbc_ua = abs(ibranch_vbc)*1e6
meas tran vdrive_v      avg v(vdrive_b) from=150n  to=195n
let bias_drive_mw = -idrive_bias*vdrive_v*1e3

* sinks with rep_en high and low
meas tran icmp_on        avg i(vmcmp)    from=1000n to=1495n
meas tran irep_on        avg i(vmrep)    from=1000n to=1495n
meas tran icmp_off       avg i(vmcmp)    from=1900n to=2000n
meas tran irep_off       avg i(vmrep)    from=1900n to=2000n
meas tran vcmp_pin       avg v(sink_cmp) from=1000n to=1495n
meas tran vrep_pin       avg v(sink_rep) from=1000n to=1495n
let isink_cmp_on_ua  = -icmp_on*1e6
let isink_rep_on_ua  = -irep_on*1e6
let isink_cmp_off_na = -icmp_off*1e9
let isink_rep_off_na = -irep_off*1e9

* time constants: time to 63% of the settled step
meas tran vbp_final      avg v(vbp)      from=600n  to=690n
meas tran vbc_final      avg v(vbc)      from=1400n to=1490n
meas tran vbc_before     avg v(vbc)      from=650n  to=695n
let vbp_mark = vbp_v + 0.632*(vbp_final - vbp_v)
let vbc_mark = vbc_before + 0.632*(vbc_final - vbc_before)
meas tran vbp_cross      when v(vbp)=vbp_mark  td=200n cross=1
meas tran vbc_cross      when v(vbc)=vbc_mark  td=700n cross=1
let tau_vbp_ns = (vbp_cross - 200.5e-9)*1e9
let tau_vbc_ns = (vbc_cross - 700.5e-9)*1e9
let step_vbp_mv = (vbp_final - vbp_v)*1e3
let step_vbc_mv = (vbc_final - vbc_before)*1e3

echo "ibranch_vbp_ua = $&ibranch_vbp_ua"
echo "ibranch_vbc_ua = $&ibranch_vbc_ua"
echo "bias_drive_mw = $&bias_drive_mw"
echo "isink_cmp_on_ua = $&isink_cmp_on_ua"
echo "isink_rep_on_ua = $&isink_rep_on_ua"
echo "isink_cmp_off_na = $&isink_cmp_off_na"
echo "isink_rep_off_na = $&isink_rep_off_na"
echo "tau_vbp_ns = $&tau_vbp_ns"
echo "tau_vbc_ns = $&tau_vbc_ns"
echo "step_vbp_mv = $&step_vbp_mv"
echo "step_vbc_mv = $&step_vbc_mv"
.endc
