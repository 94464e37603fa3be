* level_shifter: delays into the MSB steering gates, and the vdd-down default

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* vdd collapses at 400 ns with the input held high, to show the default.
Vdrive  vdrive   0  {vdrive}
Vdd     vdd      0  pwl(0 {vdd} 400n {vdd} 410n 0)
Vnodd   no_vdd   0  0
Vramp   vdrive_ramp  0  pwl(0 0 100n {vdrive})
Vsteer  steer    0  1.2                                  $ steering pair source, code 63

* ---------------------------------------------------------------------------
* Shifter under test, driven by a kit buffer
* ---------------------------------------------------------------------------
Vin     in_src   0  pwl(0 0 50n 0 51n {vdd} 150n {vdd} 151n 0 250n 0 251n {vdd})
XBin    in       in_src  vdd  0  sg13g2_buf_2
Xdut    in out outb vdd vdrive 0  level_shifter

* MSB load, 32 dump and 32 base switches
XMlout  0        out   steer  steer  sg13_hv_pmos  w=128u  l=0.4u  ng=64  as=38.4p  ad=25.6p  ps=204.8u  pd=140.8u
XMloutb 0        outb  steer  steer  sg13_hv_pmos  w=128u  l=0.4u  ng=64  as=38.4p  ad=25.6p  ps=204.8u  pd=140.8u
XCwout  out      0  cparasitic  c=30f
XCwoutb outb     0  cparasitic  c=30f

* ---------------------------------------------------------------------------
* Power-up with vdd absent
* ---------------------------------------------------------------------------
XBdead  in_dead  no_vdd  no_vdd  0  sg13g2_buf_2
Xdead   in_dead  out_dead  outb_dead  no_vdd  vdrive_ramp  0  level_shifter
XCdead  out_dead   0  cparasitic  c=30f
XCdeadb outb_dead  0  cparasitic  c=30f

.option num_threads=1

.control
set num_threads=1
tran 0.02n 700n 0 0.2n

* delays from the buffer output at half vdd to half the drive rail
meas tran vdd_level   find v(vdd)    at=10n
meas tran vdrive_level find v(vdrive) at=10n
let in_half = vdd_level/2
let out_half = vdrive_level/2
meas tran delay_rise      trig v(in) val=in_half rise=1 targ v(out)  val=out_half rise=1
meas tran delay_fall      trig v(in) val=in_half fall=1 targ v(out)  val=out_half fall=1
meas tran delayb_rise     trig v(in) val=in_half rise=1 targ v(outb) val=out_half fall=1
meas tran delayb_fall     trig v(in) val=in_half fall=1 targ v(outb) val=out_half rise=1
let delay_worst_ns = 1e9*max(max(delay_rise, delay_fall), max(delayb_rise, delayb_fall))

* static drive-rail current in both states
meas tran idrive_low   avg i(vdrive)  from=200n to=245n
meas tran idrive_high  avg i(vdrive)  from=320n to=395n
let static_low_ua  = -idrive_low*1e6
let static_high_ua = -idrive_high*1e6

* default after vdd collapses with the input high
meas tran out_vdd_down   find v(out)   at=700n
meas tran outb_vdd_down  find v(outb)  at=700n
meas tran default_settle  trig v(vdd) val=0.05 fall=1 targ v(out) val=out_half td=400n fall=1
let default_settle_ns = default_settle*1e9

* default at power-up with vdd absent
meas tran out_powerup   find v(out_dead)   at=700n
meas tran outb_powerup  find v(outb_dead)  at=700n

echo "delay_worst_ns = $&delay_worst_ns"
echo "static_low_ua = $&static_low_ua"
echo "static_high_ua = $&static_high_ua"
echo "default_settle_ns = $&default_settle_ns"
.endc
