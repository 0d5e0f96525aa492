"""The tile's xschem testbench (`tb_vfa_tile.sch`, written by `gen tile` beside the tile's
symbol and SPICE, with an `xschemrc`): the tile once, a source on every pin, a 16-clock
conversion at 1 nA.  A designer opens it in xschem, or netlists it (`xschem -n -s -q -x -r
-o DIR --rcfile OUT/xschemrc OUT/tb_vfa_tile.sch`) and runs `ngspice -b
DIR/tb_vfa_tile.spice`, from any folder; the run prints `@@ count N of 16`.

Neither file names the folder gen wrote them to (gen builds in a temporary folder and then
moves the files): the rc finds the symbol beside itself, and xschem writes the .include of
vfa_tile.spice from the folder the .sch lies in when it netlists.  tran.dat (bit, vo) is
written beside the netlist ($inputdir).  tests/test_xschem_tb_case.py runs the README's
commands on gen's own output and holds the count; tests/test_views.py the netlist."""
from __future__ import annotations

from pathlib import Path

from ... import views

CYCLES, LAST = 20, 16          # clocks simulated; the last LAST are counted (the first
                               # four let the integrator leave its start, below)
# Integrator start: at the DC point the input current has nowhere to go (vo railed); the
# bench starts iin and vo at ~V(vrefp), as the benches' reset switch does (bench only).
EXTRA = ".option method=gear\n.ic v(iin)=0.7 v(vo)=0.7"


def sources(fclk_hz: float, iin: str = "1n", sel=(0, 0, 0), vdd: float = 1.2) -> dict:
    """The bench: supplies, the clock, `iin` INTO iin, held outputs, tap and cal levels."""
    T = 1 / fclk_hz
    s = {"vdd": ("V", f"{vdd:g}"), "vss": ("V", "0"),
         "clk": ("V", f"PULSE(0 {vdd:g} {T / 2:g} 5n 5n {T / 2 - 5e-9:g} {T:g})"),
         "iin": ("I", iin), "en": ("V", f"{vdd:g}"), "cal": ("V", "0"), "swap": ("V", "0"),
         "iout": ("V", "0.65"), "mn_out": ("V", "0.6"), "mp_out": ("V", "0.6"),
         "mn_in": ("I", "1p"),            # 1 pA into the NMOS mirror input
         "mp_in": ("I", "-1p")}           # 1 pA out of the PMOS mirror input
    return s | {f"sel{i}": ("V", f"{b * vdd:g}") for i, b in enumerate(sel)}


def control(fclk_hz: float, cycles: int = CYCLES, last: int = LAST) -> str:
    """`cycles` clocks; bits read at 3/4 of each clock (clk high); count of the last
    `last` ones.  tran.dat goes beside the netlist (ngspice's $inputdir)."""
    T = 1 / fclk_hz
    return f"""tran 0.5u {(cycles + 2) * T:g}
wrdata $inputdir/tran.dat v(bit) v(vo)
let count = 0
let k = {cycles - last}
while k < {cycles}
  let tk = (k + 0.75) * {T:g}
  meas tran vb find v(bit) at=$&tk
  if vb > 0.6
    let count = count + 1
  end
  let k = k + 1
end
echo "@@ count $&count of {last}"
"""


def write(tile, out: Path) -> list[str]:
    """tb_<cell>.sch and an xschemrc in `out` (the symbol and SPICE are written there too).
    `out` may be a temporary folder: nothing written names it."""
    pins, dirs = list(tile.pins), tile.pin_directions()
    f = tile.params.fclk_hz
    sch = views.testbench_sch(tile.cell, pins, dirs, f"{tile.cell}.spice",
                              sources(f, vdd=tile.params.vdd_v), control(f),
                              options=views.TRAN_OPTIONS, extra=EXTRA)
    (out / f"tb_{tile.cell}.sch").write_text(sch)
    (out / "xschemrc").write_text(views.xschemrc())
    return [f"tb_{tile.cell}.sch", "xschemrc"]
