* vbic_saturated_transient: base voltage of a saturated npn13G2 against step
* ---------------------------------------------------------------------------
* vbic_saturated_transient.sp   ngspice VBIC transient of a saturated npn13G2
* ---------------------------------------------------------------------------
* One Nx 10 shunt device, collector and emitter at ground, fed with a constant
* base current and no signal. With nothing moving, the transient must hold the
* operating point whatever the maximum step. Run from the project root with
* `ngspice -b tests/cases/vbic_saturated_transient.sp`.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.temp 27
.option method=gear

Ib   0   b   dc 0.183m
XQ   0   b   0   0   npn13G2  Nx=10

.control
set num_threads=1
op
let vb_op_mv = v(b)*1000
echo "vb_op_mv = $&vb_op_mv"

foreach step 1.44e-12 0.72e-12 0.36e-12 0.18e-12
  tran $step 100e-12 0 $step
  meas tran vb_end find v(b) at=100e-12
  let vb_mv = vb_end*1000
  echo "step $step vb_tran_mv $&vb_mv"
end
.endc
.end
