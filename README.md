# vufemtoamp

A SKY130 tile for reading femtoamp-to-nanoamp electrode and photodiode currents,
generated from Python: specific-current extractor, Vnsh/Vpsh source-shift
generators, ratio-10 current splitter, sub-pA mirror pair and a current-input
charge-balancing delta-sigma modulator. Every block is a frozen dataclass that
emits its SPICE subcircuit, GDS and LEF from one parameter set.

## The two commands

```sh
make tile     # creates .venv, installs the package, generates, characterizes (short forms)
              # and signs off the tile; the measured datasheet is build/datasheet.md
make test     # creates .venv, installs the package, runs the tests (what CI runs)
```

`make tile` prints one line per stage (`[make tile k/N] bench modulator: ok in 95 s
(elapsed ..., about ... s left)`): every block's bench in its short form (tt and the
extremes), the short Monte Carlo runs, the sign-off of every block with spec rows
(`signoff tile --short`: DRC, LVS, extraction and the post-layout rows), then `gen tile`,
which writes the views and the datasheet from the results.  The stages are independent
until the datasheet, so two run at a time, each in its own process with its output in
`build/logs/<stage>.log`.  `make gen` writes only the views (fast); its datasheet names, for every row
not yet measured, the command that measures it.

Both need Python 3.11, `ngspice`, `magic`, `netgen`, `klayout` on PATH and the kit at
`$PDK_ROOT/$PDK` (sky130A). A missing kit or tool is reported in one line naming
what was looked for.

`make characterize` runs the long forms (every bench at the kit's corners x 3 temperatures:
the five FET corners, and the four R/C corners ll hh hl lh where a block holds a MIM or a
poly resistor; 200-run Monte Carlo, the tile's whole sign-off) and regenerates the datasheet; `make open`
prints the list of figures not yet met; `make release` cuts a release only when that list
is empty and every `check` row passes.

## Use

```sh
.venv/bin/vufemtoamp gen tile --vdd 1.2 --shift 0.4 --taps 8 --cint 200f --cref 100f --vref 0.3 --fclk 100k -o build/
.venv/bin/vufemtoamp bench splitter --corners tt,ss,ff --temps -20,27,85
.venv/bin/vufemtoamp bench tile --corners ll,hh --temps 27   # the kit's R/C corners
.venv/bin/vufemtoamp bench tile --iin 10p,100p,1n,4n --cycles 256
.venv/bin/vufemtoamp mc mirror --runs 40 --seed 11
.venv/bin/vufemtoamp signoff tile
.venv/bin/vufemtoamp check            # every spec row: brief, limit, measured, margin, PASS/FAIL
.venv/bin/vufemtoamp spec --derive    # the first-milestone hand analysis of every row
.venv/bin/vufemtoamp gen splitter --help   # a block's parameters (default, unit, range)
.venv/bin/vufemtoamp gen splitter -p ratio=8 -o build/spl   # one block's SPICE/GDS/LEF
```

Corners are the sections of the kit's own `sky130.lib.spice`, read from the file
(`tech.kit_sections()`): the FET corners `tt ss ff sf fs` (nominal resistors and
capacitors) and the R/C corners `ll hh hl lh` (typical FETs; the xhigh-poly sheet -/+15 %
and the MIM -14.5 %/+16 % for the tile's 4.59 um unit).  Every row whose figure moves with a
MIM or a poly resistor is held at `ll` and `hh` too (`hold.corners = "tt+2extremes+rc"` in its
spec.toml, with its `rc` reason); the mismatch sections `*_mm` and `mc` are the Monte Carlo's.

`gen` writes, per block, the SPICE subcircuit, an xschem symbol (`.sym`), a Verilog
blackbox (`.v`), GDS and LEF (their pins and directions agree; a test holds it), and for the
tile an xschem testbench `tb_vfa_tile.sch` with its `xschemrc`:
`xschem -n -s -q -x -r -o build --rcfile build/xschemrc build/tb_vfa_tile.sch` netlists it
and `ngspice -b build/tb_vfa_tile.spice` runs a 16-clock conversion at 1 nA: it simulates
20 clocks from the integrator's start and prints `@@ count N of 16`, the ones of the last
16 (16 x 1 nA / full scale: 5 or 6; ~2 min on one core), and writes `tran.dat` (bit, vo)
beside the netlist.  Neither file names the folder gen wrote it to: the rc file finds the
symbol in its own folder, and xschem writes the `.include` of `vfa_tile.spice` from the
folder the `.sch` lies in when it netlists, so the folder may be moved and netlisted from
anywhere into any `-o`.  CI runs these three commands as written (case c-xschem-tb,
`tests/test_xschem_tb_case.py`).

The tile's reference is ratiometric: Vref = V(vrefp) - V(vrefn) is a fixed fraction of VDD
(two taps of one poly-resistor string; the modulator's packet resets to the tap vrefn
itself, the Vnsh follower serves the other blocks), so the full scale Cref x Vref x fclk
follows the supply 1:1; the one-point calibration removes it as gain.  vrefn is the
tile's last pin (observation, like vnsh, vpsh and vrefp).

```python
from vufemtoamp import Mos, Splitter
s = Splitter(ratio=10, taps=8, unit=Mos("nfet_01v8_lvt", w=1.0, l=4.0))
s.spice(); s.gds(); s.lef()
```

## Layout of the repository

One package per block: `src/vufemtoamp/blocks/<name>/` holds the block's dataclass
(`block.py`), its benches and ngspice decks, its spec rows (`spec.toml`) and their hand
analysis (`derive.py`), its plots, and registers itself once (`__init__.py`: `ENTRY`).
Circuits shared by blocks (gates, OTA, comparator, clock generator, gate-shifted mirror)
are in `src/vufemtoamp/cells/`.  `docs/ARCHITECTURE.md` has the folder map, how data flows
and how to add a block.

- `src/vufemtoamp/tech.py` — every kit fact: paths, corners, devices, layers, rules.
- `src/vufemtoamp/devices.py` — `Mos` and `Mim`; each MOS instance carries ad/as/pd/ps.
- `src/vufemtoamp/registry.py` — block discovery; the CLI, sign-off, datasheet and tests read it.
- `src/vufemtoamp/sim/` — the ngspice runner (parallel corners x temperatures, Monte Carlo
  with a seed).
- `src/vufemtoamp/check.py` — the one checker; `spec/open.toml` — the one list of figures
  not yet met (`make open` prints it; CI prints it last; `make release` refuses while it
  holds a row).
- `build/` — everything generated (GDS, extraction, waveforms, results): never committed.

## Simulator options

Every deck sets its options explicitly and every result file records them: the static and
quiet analyses (floor, ramps, noise, operating points, Monte Carlo) `gmin=1e-18 abstol=1e-18
reltol=1e-4 vntol=1e-7 chgtol=1e-20`; the switching transients (conversions, full scale, power)
keep `gmin=1e-18` but relax `reltol=1e-3 abstol=1e-15 chgtol=1e-17` so a clock edge costs tens
of steps, not hundreds (blocks/modulator/common.py: vo agrees with reltol 1e-4 to 0.4 mV, a
fixed offset that does not build up).  ngspice's default gmin of 1e-12 S alone would put a
false 0.6 pA on a 0.6 V node. `tests/test_runner.py` proves on the kit's models that a
reverse-biased junction's current does not move when gmin drops a further decade and does
move with temperature.

One layout gives one post netlist: Magic writes a C extraction's coupling capacitors in a
different order, under different names, on each run, and ngspice's round-off follows the
element order (issue 38's submission failed the project's CI on it: the modulator's post
input-open ramp at tt 27 C stopped with "Timestep too small" in that run's order, and in 2
of 24 orders of one extraction here).  `signoff.extract.bench_netlist` writes the
capacitors in one sorted order (`canonical_caps`), so a post figure is the same on every
run and machine, and the quiet benches (input-open ramps, noise ramp) release their reset
over 1 us (`QUIET_RELEASE_S`), over which the ramp ran in all 96 orders tried
(`tests/test_extraction_order.py`).  Not held: the R+C extraction's internal node names
follow Magic's traversal and stay as it writes them (only the tile's operating points use
it), and a switching bench's outcome in an order other than the canonical one is not
tested (a scratch survey ran the modulator's 1 nA post conversion and the second-order
modulator's 10 pA one in 5 orders each, the tile's post ramp and the modulator's post
ramps at 85 C in 9 each: all ran, the figures within their last printed digit or two).

Every analysis runs at the temperature its job names: the runner reads ngspice's own
"Doing analysis at TEMP = ..." line of every analysis and refuses a run at any other
(issue 50: the floor deck without its `.temp` line ran at ngspice's default 27 C, and
its "85 C" floor was the 27 C one to every digit; `tests/test_runner.py`).

## Second opinions

Every figure a bench reports (every row of every results file make tile writes, and the
numbers of the datasheet's Monte Carlo lines) is held against an independent simulation or
method (issue 50): `spec/second_opinion.toml` names, for each results file and row, what
the second opinion is, how close the two must agree and why (the ratios measured), and the
test that pairs them point by point (`tests/test_second_opinion*.py`, on make tile's own
run: no simulation of their own).  A band is narrower than 2x, so half or twice a figure
fails; `tests/test_second_opinion.py` fails any figure a bench starts writing without an
entry.  Examples: the tile's power (a transient's average over six supplies) against the
one-supply tile's operating point (1.005 .. 1.019 pre, 1.04 on the extraction, which adds
its wiring's C V f); the incremental modulator's power against its static operating point
in reset (1.08 .. 1.09); the modulator's floor op against its input-open ramp at 85 C
(within 6 % on the schematic, 10 % on the extraction); the full scale against the hand
packet (within 2 %); the nonlinearity and end-to-end rows (the behavioural loop) against
the same measured packet line read in closed form; the areas against the bounding box of
the GDS the sign-off checked, read by KLayout; the LPF's cut-off and DC gain against a
two-sine transient after the step (`blocks/lpf/step.sp`); a Monte Carlo mean against the
block's nominal figure, a sigma of 40 draws against the hand Pelgrom estimate.  The
handed-over case c-second-opinion (a halved power, a floor deck without `.temp`) runs its
patches on copies (`tests/test_second_opinion_case.py`).

What they do not hold:
- Below a method's resolution there is no ratio: the floor at 27 C (under 1 aA; a 20 ms
  ramp resolves about 2 aA, the tile's ramp 10 aA) is held only under a bound (5 aA, 20 aA),
  which catches a wrong decade, not a factor of 2.
- Some bands are wide where the second opinion is a mean of few Monte Carlo draws
  (the splitter's steps +/-12 %, the calibration path's gain at tt 27 C +/-15 %): they catch
  a factor of 2, not a 10 % error.  A figure that is 1 within 0.3 % (the calibration
  path's gain) cannot tell delivered/meter from meter/delivered.
- A swapped corner stays inside where the corners differ by less than the band (the
  splitter's steps, the FET corners' full scale at one temperature); each entry's `why`
  says which.
- Figures with no second opinion yet are entries of kind `none`, listed in the open list
  (`second_opinions`), not hidden: the calibration path's gain away from tt 27 C, the
  end-to-end error at hh 85 C, the incremental modulator's clocks M and nonlinearity (the
  behavioural loop alone runs that procedure), and the Monte Carlo sigmas of 4 or 10 draws
  (uncertain by 41 % or 24 % themselves).

pytest's `approx` adds an absolute tolerance of 1e-12 unless told otherwise, which made
every rel-only comparison of femtoamps, femtofarads or femtocoulombs pass (the floor op
against its ramp passed at 1.08e-19 A against 1.37e-16 A): `tests/conftest.py` turns it
off for the suite.

The packet is measured per conversion by charge balance (issue 32): (Iin N T + Cint
(V(iin) - V(vo)) at the window's two ends) / count, with V read at the end of phi1 (every
counted packet's switch has opened and split its channel charge), after SETTLE_CYCLES (6)
clocks past the integrator's reset (the tile is not at its periodic steady state sooner:
at sf -20 C the first packets read 2.3 .. 0.3 % small), and on an extraction with its own
Cint (the MIMs and the iin-vo wiring).  The nonlinearity row takes the packet at two
currents (1 nA and 0.9 FS) as a line in the input: one packet pooled over every current
cannot see a packet that grows with it.

## Status

See `vufemtoamp check` and the open issues for what is measured and what is not yet built;
`make open` prints the figures not yet met.

- Release 1, the five-block tile: every row of the brief's table measured on the whole tile
  with its own references, pre- and post-layout, at the FET corners and the kit's R/C
  corners.  At the R/C corners the full scale leaves its row (the MIM moves -14.5 % at ll,
  +16 % at hh: 2.45 nA at ll -20 C, 3.32 nA pre / 3.50 nA post at hh 85 C), and with it the
  2.5 nA reading at ll is over range: both in the open list until the full-scale trim
  (issue 27).
- The nonlinearity row is the whole tile's (issue 32): its packet measured per current on
  transistor-level conversions of the tile with its own references, a line in the input,
  in the row's procedure.  On the schematic every point is inside (0.05 .. 0.22 % at tt,
  sf, fs, ll, hh, 27 and 85 C; the handed-over case c-nl-packet, 48 clocks at 1 and 2.5
  nA, reads -0.13 % at 2.5 nA after calibration at 1 nA, where it read -1.14 %).  On the
  C extraction it holds at tt 27 C (0.41 %) but not at fs 85 C (0.60 %), nor in scratch
  runs at sf -20 C and tt 85 C (0.51 / 0.52 %): vo's wiring carries the input's ramp into
  the packet, so the post-layout packet grows 0.22 .. 0.32 %/nA against 0.03 .. 0.12 on the
  schematic.  The modulator block alone on its own layout reads 0.62 % post (0.68 % at
  ll).  Both are in the open list.
- The behavioural model `tile_model.json` (issue 33): Cint and Cref are the schematic's CINT
  and CREF units found in the sign-off's C extraction by their neighbourhood
  (`signoff/mimcaps.py`, the one reader of an extraction's capacitors, the benches' too; a
  capacitor it cannot tell from another, or one that is not the drawn one, stops `make
  tile` instead of writing a number): 179.7 and 89.9 fF.  Its packet line (`q_extra_c`,
  `q_slope_s`) is the schematic tile's (bench tile, tt 27 C), so the loop's full scale is the
  schematic tile's 2.82 nA; the packet node's wiring gives the extracted tile 3.17 nA (the
  full-scale row's post figure), which the model does not carry: on the layout's tile it
  counts ~12 % more than the tile before the one-point calibration.  The handed-over case
  c-model-cref expects 348 and 697 of 1000 at 1 and 2 nA (a 2.87 nA full scale); the model
  counts 355 and 709 (+2.0 %, +1.7 %); CI holds them to 1000 x I / the full scale this run
  measured, within 2 % (`tests/test_model_cref_case.py`).
- Release 2, the log-domain low-pass filter: the block is signed off (`vufemtoamp bench lpf`,
  `mc lpf`, `signoff lpf`); its chain through the tile's own splitter tap is measured
  (`python -m vufemtoamp.blocks.tile.lpf_chain`, `--area`), but the tile with the filter
  and its bias copier does not yet fit the 0.02 mm² area row (open list).  Its cut-off
  is a one-exponential fit of the step over time (an even grid), not over ngspice's own
  points: those follow the netlist's element order, and on them one extraction read
  0.843 .. 0.876 in three runs (issue 38's CI).  So fit, the schematic's lowest tracking
  Ib at tt ss ff is 22.4 fA (14.1 fA reads 1.266, band 1.25), above its 15 fA row: open
  list, beside ll's.
- Release 3, the incremental second-order modulator (`blocks/incremental2/`: `bench`, `mc`,
  `signoff incremental2`; the decimator as Verilog in `blocks/incremental2/hdl/`, checked
  bit-exact against its Python model on transistor-level bitstreams under Icarus): built,
  with its area, post-layout nonlinearity and whole-conversion figures still open; the
  variant tile is not built.
- LVS (`signoff/lvs.py`, issue 35) is Magic's extraction against `block.spice()` in netgen
  twice: once with the kit's setup (parallel devices merged, w added; resistor chains
  merged, l added), and once with that merging turned off and the schematic's nf-finger
  devices written as the fingers Magic extracts, so each drawn device is held to one
  schematic device at the kit's 1 % (merged, one unit of the splitter's nine, 1.5 % wide,
  is 0.17 % of the sum and passed).  netgen matches a top cell's pins by name and a GDS
  has no pin order, so LVS also holds the top `.subckt` line to the block's pin order,
  the order of its `.sym`, `.v` and instance lines (a swap there passed).  The handed-over
  case c-lvs-damage and the same damages on other devices and blocks run in CI
  (`tests/test_lvs_damage_case.py`).  What LVS does not see: a schematic that lists a
  device as one where the layout draws several in series or parallel (or the reverse)
  fails the unmerged comparison by design; the order of pins below the top cell is held
  by connectivity (each instance line is positional), not by this check.
- The gates' just-past cases (issue 36), each one item wrong while the rest are right,
  walked from the package's own data so a row, corner or layer added later is held too:
  every spec row at every kit corner and held temperature, one point 1e-4 past each limit
  (FAIL) and 1e-4 inside (PASS), through the checker, the sign-off's post rows, the tile's
  power and operating-point rows, the datasheet's pass column and the release gate
  (`tests/test_check_gates.py`; the handed-over case c-gate-single-corner in
  `tests/test_gate_single_corner_case.py`); DRC width and spacing 5 nm under the rule on
  diff, tap, poly, li1 and met1..met5, caught by each of the three external checkers at
  that item (`tests/test_drc_gate.py`; capm's spacing cut is in `tests/test_layout_mim.py`
  and `tests/test_tile_faults.py`); every density level 0.05 % past either limit, and the
  kit deck's maxima (`tests/test_density_gate.py`); a 5 nm slot across each side of a
  guard ring and of its nwell ring (a 5 nm neck passes), a node 5 nm over the ring
  (`tests/test_guard_gate.py`); each port of a cell dropped, renamed, left out of the
  `.subckt` line or of the pins, and an extra port (`tests/test_lvs_ports_gate.py`).
- Planted faults (issue 39): the product has no fault switch -- no block parameter, bench
  option or generator argument draws or emits a fault.  Each fault is an edit a test makes
  to a copy of what the product wrote, found by connectivity and labels, not by the
  generator's names (`tests/cases/plant.py`): a metal bridge where two labelled nets come
  closest (touching no third net), the channels of k of a group of parallel units cut out
  of diff, MIM plates and their via3 removed, a box cut through a layer, or instance lines
  dropped, rewired or added in the emitted netlist.  The real checks then run on the copy.
  The brief's four: Ma as 5 units -- every leg in the netlist (splitter bench: ratio 6.2,
  FAIL) and in the splitter's GDS (its C extraction's ratio 6.2, FAIL), one leg in the
  splitter's and the tile's GDS (LVS FAIL; one leg alone moves one step to 11.2, inside
  the row); Vnsh bridged to vss in the tile's GDS (LVS FAIL; the floor does not rise: open
  list vnsh_short_floor); the mirror's shifter opened in its netlist (floor FAIL); a
  capm spacing cut (DRC FAIL).  Beside them the project's own: Cref at one of two plates
  (LVS and the full-scale row FAIL), the guard ring and its nwell ring cut, the wells
  bridged to vss, a via layer of vrefp removed, a resistor's body cut short, C_LPF at half
  its units, Ib2 opened in the LPF's deck, S2's well on vss in the modulator's netlist.
  Cint2 at two of its four plates in a copy of the incremental modulator's GDS fails LVS,
  but not the swing row: on its extraction vo2 swings 294 mV against 217 mV on the good
  block's (1 nA and 2.5 nA, 24 clocks), under the row's 350 mV (the generator-drawn
  version of this fault read 396 mV because it redrew the whole layout).
- The brief's statements (issue 37): `spec/brief_trace.toml` maps every sentence, command,
  call and table row of the brief to the tests that assert it, or to the open list where the
  tile is not built as the brief states it (`tests/test_brief_trace.py` holds that none is
  left out and every named test and entry exists; whether a test asserts the whole
  statement is the entry's note, read at review).  Not built as stated, each in the open list
  with its measured figure and a strict expected failure on the generated tile at the
  issue's options and at two others (`tests/test_brief_build.py`):
  - Vnsh is not on nfet_03v3_nvt followers (Vpsh is): an LVT flipped voltage follower.  With
    an nvt pair every limit of the shift block still passes, but the nvt replica sits at Vgs
    ~0, Vnsh stands 5..139 mV above the tap it should follow and the follower goes triode
    at 85 C;
  - no unit array carries dummies (the tile netlist has no dummy device), and the splitter
    is drawn in plain rows, not common-centroid (the Cint/Cref pair is): the centroid
    splitter makes the tile 0.02052 mm² at its best grid, 0.02262 mm² with its dummies,
    against the 0.02 mm² area row (0.01993 mm² as landed);
  - the guard ring around the integrator node is held at vrefp, the node's own level, not
    at a shift voltage (Vnsh or Vpsh): the spec owner's call;
  - the nonlinearity row is swept to 2.9 nA or 97 % of the corner's full scale, not to the
    brief's 3 nA: the tile's full scale is 2.82 nA at tt (2.35..2.90 nA tops over the
    held points);
  - the Vnsh short in the layout fails LVS, but the floor does not rise (the guarded input
    does not see vnsh since issue 17);
  - CI's 60 minutes on two cores (below).
- Post-layout figures are the extraction's (issue 38).  A bench's view is not a label it
  is given: `signoff.extract.View` refuses "post" on a netlist Magic did not write and "pre"
  on one it did, and records in the result the netlist the bench ran (sha256, devices,
  parasitic C and R).  Every sign-off (the generic flow, the tile's, the second-order
  modulator's fault path) then holds the post result to its own extraction, byte for byte,
  and the pre result to the schematic: the row `view netlists`.  On make tile's run the
  tile's post full scale is also held against the pre one plus what the extraction puts on
  the packet node (11.0 fF of wiring: +0.330 nA predicted, +0.347 .. +0.353 nA measured at
  tt 27, ll -20, hh 85 and fs 85 C, within 25 %), so figures from the schematic (+0) or
  from a bench that ignores its netlist fail.  An open entry names the points where its
  row may fail (`fails_at` in `spec/open.toml`); a FAIL anywhere else is not excused
  because the row is open (the break moved post ll -20 C from 2.742 to the schematic's
  2.395 nA and was accepted).  The handed-over case c-post-view patches a copy of the
  package as it says and runs its sign-off benches on make tile's extraction
  (`tests/test_post_view_case.py`).  What is not held: a hook that records one netlist
  and simulates another is caught only where a physical check ties its figure to the
  extraction (the tile's full scale), not on every figure.  The tile's operating-point
  rows take their three netlists through Views too (the schematic, a C extraction with
  no parasitic R, an R+C one with some).
- Design notes and the designers' reports: `docs/design/`.

The current tile datasheet (generated) is `docs/datasheet/datasheet.md`, its LEF
`docs/vfa_tile.lef`; the CI time per stage on two cores is in `docs/ci_timing.md`.  Since
issue 32 `make test` is over the brief's 60 minutes on two cores: measured 73 minutes
(`taskset -c 0,1 bash .ci/run`, a fresh clone, 2026-12-17), then 120 and 123 minutes on
the same machine (2026-12-17 and 18, issues 34 and 35), at and past CI's 120; the CI
machine's own runs of issues 33 and 34 took 26 and 40 minutes.  The brief's "CI ends
within 60 minutes" does not hold on two cores here: it is the open list's `ci_time`, held by
`.ci/run` itself, which judges its own wall time (`spec/open.py` `ci_time_verdict`): over
3600 s fails CI unless the list holds `ci_time`, and within it on two cores with the entry
still listed fails too (the entry is met); on more cores a time within it is not judged.  The handed-over case c-nl-packet alone is ~30
core-minutes, `make tile` inside the run 56 minutes.
