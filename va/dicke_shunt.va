// ---------------------------------------------------------------------------
// dicke_shunt.va   one side of the shunt, Ron and Coff model
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module dicke_shunt(e, c, b);
  inout e, c, b;
  electrical e, c, b, x;

  // on path
  parameter real ron_floor = 2.7    from (0:inf);   // ohm, full drive
  parameter real ron_knee  = 0.3    from [0:inf);   // ohm at ib_ref
  parameter real knee_exp  = 0.7    from (0:3];
  parameter real tc_floor  = 0.0;                   // 1/K
  parameter real tc_knee   = 0.0;                   // 1/K
  parameter real ib_ref    = 1e-3   from (0:inf);   // A

  // off path
  parameter real coff      = 31e-15 from (0:inf);   // F
  parameter real tc_coff   = 0.0;                   // 1/K
  parameter real roff      = 2.5    from (0:inf);   // ohm
  parameter real tc_roff   = 0.0;                   // 1/K

  // base junction
  parameter real is_base   = 1e-18  from (0:inf);   // A
  parameter real n_base    = 1.0    from (0:inf);
  parameter real eg        = 1.12;                  // eV
  parameter real xti       = 3.0;
  parameter real tnom      = 27.0;                  // C

  real delta_t, ratio, vt, is_t, ib, drive, lift;
  real floor_t, knee_t, g_on, coff_t, roff_t;

  analog begin
    delta_t = $temperature - (tnom + `P_CELSIUS0);
    ratio   = $temperature / (tnom + `P_CELSIUS0);
    vt      = $vt;

    // base junction, the DC base current that sets the state
    is_t = is_base * pow(ratio, xti) * limexp(eg * (ratio - 1.0) / (n_base * vt));
    ib   = is_t * (limexp(V(b, c) / (n_base * vt)) - 1.0);
    I(b, c) <+ ib;

    // Ron = floor + knee (ib_ref / ib)^knee_exp, as a conductance that is
    // zero with the base empty. The smooth clip keeps its derivative finite
    // at zero base current.
    drive   = ib / ib_ref;
    drive   = 0.5 * (drive + sqrt(drive * drive + 1e-12));
    lift    = pow(drive, knee_exp);
    floor_t = ron_floor * (1.0 + tc_floor * delta_t);
    knee_t  = ron_knee * (1.0 + tc_knee * delta_t);
    g_on    = lift / (floor_t * lift + knee_t);
    I(e, c) <+ g_on * V(e, c);

    // off capacitance behind its series loss, present in both states
    coff_t = coff * (1.0 + tc_coff * delta_t);
    roff_t = roff * (1.0 + tc_roff * delta_t);
    I(e, x) <+ V(e, x) / roff_t;
    I(x, c) <+ ddt(coff_t * V(x, c));
  end
endmodule
