* shunt bench: on-resistance at full-scale base current, off capacitance
* ---------------------------------------------------------------------------
* shunt.sp   shunt pair alone, both sides on, then both off
* ---------------------------------------------------------------------------

.param ibase=2.52m

* ports on the emitters, collectors on ground
Vport1  p1   0    dc 0 ac 1 portnum 1 z0 50
Vport2  p2   0    dc 0 ac 0 portnum 2 z0 50
Cblk1   p1   ea   10p
Cblk2   p2   eb   10p
Lret1   ea   0    100n
Lret2   eb   0    100n

* base feeds, the DAC's full scale into each side
Lfa     ba   bfa  300p
Lfb     bb   bfb  300p
Iba     0    bfa  dc {ibase}
Ibb     0    bfb  dc {ibase}
Cfa     bfa  0    1p
Cfb     bfb  0    1p
Rfa     bfa  0    100k
Rfb     bfb  0    100k

Xdut    ea ba 0 eb bb 0 0 shunt_pair

.control
set num_threads=1
let w = 2*3.14159265*140e9

* on
op
sp lin 3 125e9 155e9 0
let zre_a = real(50*(1+s_1_1)/(1-s_1_1))
let zre_b = real(50*(1+s_2_2)/(1-s_2_2))
meas sp ron_a find zre_a at=140e9
meas sp ron_b find zre_b at=140e9
let ron = ron_a
if ron_b > ron_a
  let ron = ron_b
end
echo "ron_full_scale_ohm = $&ron"

* off
alterparam ibase=0
reset
op
sp lin 3 125e9 155e9 0
let yim_a = imag((1-s_1_1)/(1+s_1_1)/50)
let yim_b = imag((1-s_2_2)/(1+s_2_2)/50)
meas sp yoff_a find yim_a at=140e9
meas sp yoff_b find yim_b at=140e9
let coff_a = yoff_a/w*1e15
let coff_b = yoff_b/w*1e15
echo "coff_a_ff = $&coff_a"
echo "coff_b_ff = $&coff_b"
.endc
