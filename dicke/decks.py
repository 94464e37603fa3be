# ---------------------------------------------------------------------------
# dicke/decks.py   whole-IP decks for the command benches
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from . import calibration, ngspice, sparams

ROOT = Path(__file__).resolve().parents[1]
TOP_FILES = ("spice/dicke_switch.spice", "spice/qwave_line.spice", "spice/rf_path.spice")
CLOCK_PERIOD = 100e-9
# cal_done rises at 6.151 us (edge 59 after the release at 320 ns), so the
# command benches stop their calibration 150 ns after it; only the cal bench
# runs on to 6.6 us for its power window.
CAL_STOP = 6.3e-6


class Setting:
    """What signoff hands a command bench: the corner's header, the cells, the run folder and the levels."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.corner = environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise ngspice.SimulationError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ngspice.SimulationError(f"{path} does not exist")


def _logic_file(setting):
    """The d_cosim wrapper with its image linked into the run folder, since ngspice lowers the case of the path."""
    image = ROOT / "build/rtl/sar_cal.vvp"
    if not image.is_file():
        raise ngspice.SimulationError(f"{image} is missing: run make rtl first")
    link = setting.folder / "sar_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "spice/sar_cal.spice").read_text().replace("$ROOT/build/rtl/sar_cal.vvp", "./sar_cal.vvp")
    wrapper = setting.folder / "sar_cal_cosim.spice"
    wrapper.write_text(text)
    return wrapper


def deck(setting, title, body, logic="cosim", params=""):
    """A whole-IP deck: header, cells, top level, logic (cosim or static), harness, then the body."""
    logic_file = _logic_file(setting) if logic == "cosim" else ROOT / "benches/lib/sar_cal_static.spice"
    lines = [f"* {title}", f".include {setting.header}", f".include {setting.netlist}"]
    lines += [f".include {ROOT / name}" for name in TOP_FILES]
    lines += [f".include {logic_file}", f".include {ROOT / 'benches/lib/harness.spice'}"]
    if params:
        lines.append(f".param {params}")
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


CALIBRATION_BODY = """
* Tolerances for the calibration transient. Its currents are microamperes and
* more and its decisions millivolts, so these limits cost nothing in accuracy
* and save about half of its Newton iterations.
.option abstol=1e-10 vntol=1e-5 chgtol=1e-13

Vsel     sel_s     0        0
Rcom     common    0        50
Rta      throw_a   0        50
Rtb      throw_b   0        50

.control
set num_threads=1
save v(vdrive) v(xdut.vbp) v(cal_done) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n {stop} 0 2n
let gate_drive = v(vdrive) - v(xdut.vbp)
meas tran mismatch_check find gate_drive at=0
meas tran done_level find v(cal_done) at={stop}
meas tran fail_level find v(cal_fail) at={stop}
meas tran bit0 find v(code0) at={stop}
meas tran bit1 find v(code1) at={stop}
meas tran bit2 find v(code2) at={stop}
meas tran bit3 find v(code3) at={stop}
meas tran bit4 find v(code4) at={stop}
meas tran bit5 find v(code5) at={stop}
.endc
"""


def calibrate(setting, vref=0.1, temp=None, name="calibration"):
    """Run the start-up calibration with the logic. Returns (code, cal_fail, mismatch check value)."""
    body = CALIBRATION_BODY.replace("{stop}", f"{CAL_STOP:g}")
    if temp is not None:
        body = f".temp {temp:g}\n" + body
    text = ngspice.run(deck(setting, f"calibration at {setting.corner}", body, params=f"vref_v={vref:g}"),
                       setting.folder, name)
    found = ngspice.values(text, ["done_level", "fail_level", "mismatch_check"] + [f"bit{bit}" for bit in range(6)])
    if calibration.logic_level(found["done_level"], setting.vdd) != 1:
        raise ngspice.SimulationError("cal_done never rose")
    code = calibration.code_from_levels([found[f"bit{bit}"] for bit in range(6)], setting.vdd)
    return code, calibration.logic_level(found["fail_level"], setting.vdd), found["mismatch_check"]


def static_params(code, selected, replica_code=0, replica_on=0):
    """.param values of the static logic: the held code on the side that selected turns on."""
    en_a, en_b = (0, 1) if selected == "a" else (1, 0)
    return (f"st_code={code} st_rcode={replica_code} st_rep_en={replica_on} st_cmp_en={replica_on} "
            f"st_en_a={en_a} st_en_b={en_b} st_done=1 st_fail=0 st_top=0")


VECTORS = " ".join(f"s_{i}_{j}" for i in (1, 2, 3) for j in (1, 2, 3))

SWEEP_BODY = f"""
Vsel     sel_s     0        0
Vp1      common    0        dc 0 ac 1 portnum 1 z0 50
Vp2      throw_a   0        dc 0 ac 0 portnum 2 z0 50
Vp3      throw_b   0        dc 0 ac 0 portnum 3 z0 50

.control
set num_threads=1
op
let check = v(vdrive) - v(xdut.vbp)
echo "static_check = $&check"
sp {{sweep}}
wrdata state_a.txt {VECTORS}
alterparam st_en_a=1
alterparam st_en_b=0
reset
sp {{sweep}}
wrdata state_b.txt {VECTORS}
.endc
"""


def same_sample(static, check):
    """The static run must reproduce the calibration's mismatch draw, which the gate drive on vbp shows to within 0.1 mV."""
    if abs(static - check) > 1e-4:
        raise ngspice.SimulationError(f"vbp gate drive is {static:.6f} V in the static run and {check:.6f} V in the calibration")


BAND_SWEEP = "lin 31 125e9 155e9 0"


def sparameters(setting, code, check, temp=None, name="sweep", sweep=BAND_SWEEP):
    """S-parameters of both states with the code held by static logic: {selected throw: Network}."""
    body = SWEEP_BODY.replace("{sweep}", sweep)
    body = body if temp is None else f".temp {temp:g}\n" + body
    text = ngspice.run(deck(setting, f"S-parameters at {setting.corner}", body, logic="static",
                            params=static_params(code, "a")), setting.folder, name)
    if temp is None:
        same_sample(ngspice.values(text, ["static_check"])["static_check"], check)
    return {selected: sparams.read_wrdata(setting.folder / f"state_{selected}.txt") for selected in ("a", "b")}


WALK_BODY = """
Vsel     sel_s     0        0
Rta      throw_a   0        50
Rtb      throw_b   0        50
{sources}
.control
set num_threads=1
save v(vdrive) v(xdut.vbp) v(xdut.cmp_p) v(xdut.cmp_m) {save}
op
let check = v(vdrive) - v(xdut.vbp)
echo "static_check = $&check"

* static replica sweep, main DACs off as during the search: a walk from the
* code where the lowest passing one is expected, down while the code passes
* and up while it fails. The margin rises with code, so the walk ends on both
* sides of the lowest passing code. Every step is an operating point of its
* own, about 4 s, so the walk starts three codes under the held code. The
* walk keeps its state in variables, since each op makes a new plot.
set code = {start}
set dir = 0
set go = 1
while $go > 0
  alterparam st_rcode=$code
  reset
  op
  let margin = v(xdut.cmp_p) - v(xdut.cmp_m)
  echo "margin $code $&margin"
  if $dir eq 0
    set dir = 1
    if margin > 0
      set dir = -1
    end
  end
  if $dir < 0
    if margin <= 0
      set go = 0
    end
    if $code <= 1
      set go = 0
    end
  else
    if margin > 0
      set go = 0
    end
    if $code >= {last}
      set go = 0
    end
  end
  let next = $code + $dir
  set code = "$&next"
end
{after}
.endc
"""


def replica_walk(setting, code, check, sources="Rcom     common    0        50", after="", save=""):
    """The replica margins {code: volts} of a static walk from below the held code, with the logic held static
    and the main DACs off as during the search; after runs in the same deck once the walk has ended."""
    params = f"st_code={code} st_rcode=1 st_rep_en=1 st_cmp_en=1 st_en_a=0 st_en_b=0 st_done=0 st_fail=0 st_top=0"
    body = WALK_BODY.format(sources=sources.strip() + "\n", save=save, start=calibration.walk_start(code),
                            last=calibration.LAST_CODE, after=after)
    text = ngspice.run(deck(setting, f"replica walk at {setting.corner}", body, logic="static", params=params),
                       setting.folder, "static")
    same_sample(ngspice.values(text, ["static_check"])["static_check"], check)
    return walk_margins(text)


def walk_margins(text):
    """{code: margin} from the 'margin CODE VOLTS' lines of a walk's log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "margin":
            found[int(float(words[1]))] = float(words[2])
    return found
