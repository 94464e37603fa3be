* shunt_pair alone: on resistance against base current, off capacitance

.param ibase=0.867m
Vport1  p1    0     dc 0 ac 1 portnum 1 z0 50
Vport2  p2    0     dc 0 ac 0 portnum 2 z0 50
Cblk1   p1    ea    10p
Cblk2   p2    eb    10p
Lret_a  ea    0     10n
Lret_b  eb    0     10n
Lfa     ba    bfa   300p
Lfb     bb    bfb   300p
Iba     0     bfa   dc {ibase}
Ibb     0     bfb   dc 0
Cfa     bfa   0     1p
Cfb     bfb   0     1p
Xdut    ea ba 0 eb bb 0 0 shunt_pair

.control
set num_threads=1
foreach ua 100 200 300 450 600 870 1200 1600 2000 2600
  let ib = $ua*1e-6
  alterparam ibase=$&ib
  reset
  op
  sp lin 3 125e9 155e9 0
  let zon  = 50*(1+s_1_1)/(1-s_1_1)
  let ron  = real(zon)
  meas sp ron_on find ron at=140e9
  echo "ron_$ua = $&ron_on"
end
let zoff = 50*(1+s_2_2)/(1-s_2_2)
let boff = imag(1/zoff)
meas sp boff_s find boff at=140e9
let coff_ff = boff_s/(2*3.14159265*140e9)*1e15
echo "coff_ff = $&coff_ff"
.endc
