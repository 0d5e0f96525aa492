# Branch wt-lpftile: the tile's guard on vrefp (issue 17 leftover) and the LPF in the tile (issue 13, release 2)

> Since issue 39 the product has no fault switch: `lpf_chain --half` and `LogLpf(c_half=)` named below are gone; the half-area C_LPF is a copy of the filter's netlist with one of its two MIM units removed, planted by `tests/test_lpf.py` (`half_c`) and fed to the chain by `tests/test_tile_lpf.py` (ratio 1.913 at tt 27 C, measured 2026-12-20).

The issue-17 report that used to be here is kept as `docs/design/issue17_report.md` (it was an identical copy).

All commands ran in `/work/wt-lpftile`, pinned with `taskset -c 6,7`. `vfa` below means `.venv/bin/vufemtoamp`. The machine was shared throughout, with a load average of 10–11 on 8 cores from other sessions, so every time below is an upper estimate.

## Summary
- **Part A is done, signed off and committed.** The tile's guard is now the modulator's guard: an n+ tap ring in an nwell ring on vrefp. `signoff tile --short` passes every row.
- **Part B stops at a measured proposal.**
  - The filter and its bias copier do not fit under the 0.02 mm² area row. Measured with the tile's own floorplanner: 0.02803 mm².
  - No packing can fix this. The smallest boxes of the parts alone already add up to more than 20,000 µm².
  - The whole chain (the tile's own tap → copier → filter) is built and measured as a bench beside the unchanged tile.
  - The figure that is not met is listed in `spec/open.toml` with a strict-xfail test.

## Part A: the tile's guard on vrefp

### What changed
- **`blocks/tile/block.py`**
  - `layout_hints()` now returns `LayoutHints(guard=("iin","vrefp"), guard_kind="ntap", hierarchical=True)`.
  - The docstring has a new "Guard" paragraph with the measured figures. The old "Measured" paragraph is now marked as measured on an earlier tile.
- **`layout/floorplan.py`: `guard_kind` did not reach the guarded part before this change.** Three fixes:
  - `_prefixed` now carries `guard_kind`.
  - The merge of sub-block hints now keeps `guard_kind`.
  - The guarded part now gets `hints.guard_kind` together with `hints.guard`.
  - Without these fixes the ring was drawn as `ndiff`.
- **`blocks/tile/signoff.py`**
  - New `guard_rows(gds, tile)`, which produces two rows:
    - `guard ring iin/vrefp`;
    - `well potential iin/vrefp`, using `well_potential_check(..., ring=True)`.
  - Both rows take the node and net from the tile's hints.
- **`layout/guard.py` (shared file): a bug fix.**
  - **The bug:** `extract_nets` treated the bodies of poly resistors as conductors. The shift generator's divider string therefore joined vdd, vrefp and vss into one net. I checked the unchanged tile at the branch point too: its nets include `vdd,vrefp,vss`.
  - **Its effect:** the new ring on vrefp read as being on `['vdd','vrefp','vss']`, so both checks failed. The old vnsh check had passed only because vnsh is not on the divider string.
  - **The fix:** conducting poly is now `poly − poly_res` (POLYRES), registered as `poly_cond`.

### `vfa signoff tile --short`: result PASS (8 min 11 s wall)

| Check | Result |
|---|---|
| area | **0.0198 mm²**: 88.885 × 222.86 µm = 19,809 µm² |
| guard ring iin/vrefp | PASS: closed tap ring on vrefp |
| well potential iin/vrefp | PASS: 2 nwells, including a closed nwell ring |
| density | every level PASS; kit deck 0 errors |
| DRC | 0 errors on klayout_mr, klayout_fe, magic and own |
| LVS | unique match, 0 property errors, pins 20/20, 462 devices, ad/as/pd/ps 243/243 |
| extraction | C: 3232 C; R+C: 19,885 C and 54,073 R |
| post full scale, tt 27 °C | **3.168 nA post / 2.846 nA pre** (row 2.7..3.3): PASS |
| post power, tt 27 °C | 1.329 µW post / 1.288 µW pre |
| post floor, tt 27 °C | 9.997e-18 A pre and post (≤ 100 fA): PASS |
| op, C and R+C | within 0.00 mV and 0.01 mV of the schematic |

**Area cost of the ntap ring:** +1.17 µm of width. The tile went from 87.715 to 88.885 µm wide, i.e. from 19,548 µm² (branch point, same floorplanner) to 19,809 µm².

### Tests for Part A

**`tests/test_tile_faults.py`**
- The guard fault is now three cases:
  - clean: both checks pass;
  - tap ring opened: the ring check fails;
  - nwell ring opened (new): the well check fails.
- The vnsh short still fails LVS.
- Result: 13 passed.

**`tests/test_tile_signoff.py`**
- New test: the hints, and `parts()` giving `ntap` to the guarded part that holds Xmod and XSXA.
- New test: `guard_rows` PASS on the drawn tile.
- New test: the extracted nets do not join the rails. This test fails without the `guard.py` fix.
- Result: 4 passed.

**`tests/test_floorplan.py` (shared test)**
- The guard is now iin/vrefp.
- The floorplanner's own target moves from 19,600 to 19,850 µm², with the measured reason (19,548 → 19,809). It is a test target, not a spec row.
- Result: 5 passed.

**String updates only:** `tests/test_tile_sizes.py` (10 passed) and `tests/test_make_tile.py` now expect the rows `guard ring iin/vrefp` and `well potential iin/vrefp`. Both names appear in the sign-off's `report.json`.

**`tests/test_make_tile.py` (the whole `make tile`): 5 failed, 5 passed, both on this branch (922 s) and on the branch point (934 s).** The same 5 tests fail for the same reasons, none of them from this branch. Because `make tile` stops at the failed stages, `signoff tile` never runs inside it, so the new row names are not checked there.
- **`signoff modulator --short`:** `TypeError: signoff() got an unexpected keyword argument 'short'` (`blocks/modulator/signoff.py` passes `short=` to `flow.signoff`). Reproduced on the branch point.
- **`mc tile --short`:** 5 of 10 draws fail with "out of range for ^", the same kit-resistor overflow during the op search. Reproduced on the branch point: 5 FAILED.
- **Row `lpf_area`:** not measured by `make tile`.
- **Calibration path at ff 85 °C:** tap 1.417 nA against the test's 1.4 nA bound (same netlist on both trees).

**Also run, all passing:**
- `test_layout_guard` (6)
- `test_blocks` (26: byte-identical GDS)
- `test_cli`, `test_release`, `test_check`, `test_views` (70 together with `test_blocks`)
- `test_open_figures`

## Part B: the LPF in the tile is not built. Why, measured, and the proposal

### Area: the filter cannot fit
The command is `python -m vufemtoamp.blocks.tile.lpf_chain --area [--k N]`.
- `area_study()` draws `TileWithLpf`: the unchanged tile plus one part, `LpfBias`, which holds the copier and the filter with its ibc guard. The tile's floorplanner draws it.
- `parts_study()` gives the smallest box each part can offer the floorplanner.

**Results:**
- Copier stacks k = 8: **0.02803 mm²** (125.39 × 223.54 µm).
- Single 0.42/20 copier devices (k = 1): **0.02452 mm²**.
- Smallest box per part:

  | Part | Smallest box (µm²) |
  |---|---|
  | extractor | 2,980 |
  | shift | 1,929 |
  | splitter | 5,593 |
  | modulator + mirror + glue | 7,135 |
  | **tile's four parts, total** | **17,637** |
  | copier + filter, k = 8 | 6,782 |
  | copier + filter, k = 1 | 2,407 |

- With the copier + filter part, the sum is **24,418 µm² (k = 8)** or **20,043 µm² (k = 1)**. That is before any routing channel or gap, and the row is 20,000 µm².
- A scratch study (not committed) drew the filter alone, with no copier, with the floorplanner: 21,338 µm². The filter was put into the guarded part's glue (it is under `SMALL_FRAC`), and it lost its own ibc ring there.

So the filter fits only if the blocks themselves shrink by at least 10–20 %, or if the user decides the area budget for release 2. I did not shrink CX, the resistor string, or any block: I found no measured reason to do so.

### The chain, measured through the tile's own bias
Files: `blocks/tile/lpf_chain.py` and `lpf_chain.sp`. The command is `python -m vufemtoamp.blocks.tile.lpf_chain --corners .. --temps=.. --tap N [--ib-guess A] [--half]`.

**Setup:**
- The signed-off tile, unchanged: its tap leaves through the iout pin with cal = 0.
- The copier: a clamp OTA holding the tap node at the tile's V(vpsh); PMOS stacks copying the tap into the filter's ib1 and into an NMOS 1:2 copy that sinks Ib1 + Ib2 from ibc. Sizes come from the wt-lpf designer's study.
- The signed-off filter block.

**Copier change: a 2/3 µm MOS capacitor on the NMOS copy's diode node `u`.** Measured at tt 27 °C:
- Without it, a relaxation oscillation started 10 ms into the step: u swung −0.07..0.73 V.
- With the filter's 0.42/1 capacitor, the sink still wobbled between 2.25 and 2.77 pA.
- With 2/3 µm it holds 2.4017..2.4026 pA.

**Results** (theory = Ib2 / (2π·n_s·Ut·C) on the design C, as in the block):

| Tap | Corner, 27 °C | Tap current | Ib1/Ib2 | V(t) − V(vpsh) | DC gain | fc / theory |
|---|---|---|---|---|---|---|
| 5 | tt | 1.208 pA | 0.986 | +2.8 mV | 0.981 | **1.056** (75.4 / 71.4 Hz) |
| 5 | ss | 1.125 pA | 0.922 | +2.0 mV | 0.917 | 1.148 |
| 5 | ff | 1.286 pA | 1.000 | +6.6 mV | 0.995 | 1.034 |
| 5 | tt, C at half area (`--half`) | | | | | 1.849 |
| 6 | ss | 149.9 fA | 1.000 | +3.8 mV | 0.966 | 1.051 |
| 6 | ff | 185.7 fA | 1.001 | **+73 mV** | 0.973 | 1.043 |
| 6 | tt | 157.7 fA | 1.002 | | 0.969 | 1.045 |
| 7 | tt | 42.1 fA | 1.000 | +12 mV | 0.889 | 1.098 |
| 7 | ss | 41.7 fA | | | 0.889 | 1.093 |
| 7 | ff | 166.5 fA | | **+117 mV** | 0.970 | 1.036 |

- **Tap 6, tt:** the runner counts this run as failed. An overflow hit the kit resistor expression `xsh.xrd_23` during the op search, and gmin stepping recovered it. The tran finished all 1517 points, so I fitted its data by hand.
- **Tap 7:** it reads the splitter's 27 °C floor (~42 fA), not IREF/10⁷. At ff the clamp saturates: this is the PMOS stacks' off-current.
- **−20 °C, tap 5** (with the tile's 1e15 Ω shunt): Ib1/Ib2 is 0.725 (tt), 0.564 (ss, no step response) and 0.921 (ff). ib1 sits too high for the PMOS copy.
- **85 °C:** the 1 pA steps did not finish. At ss the time step became too small. At tt and ff I stopped the runs after 10 and 20 minutes.

**For the integrator:** the copier needs PMOS sources on a rail about 0.15 V below vdd, and the filter's ib1 level lowered; both are block changes (the wt-lpf designer's finding, which these runs confirm). The brief's 22.4 fA cannot be reached from the tile's IREF: tap 6 gives about 158 fA at tt.

A real integration also needs:
- a select pin (the proposal borrows the iout pin, which takes away the tap read-out);
- pins `lpf_in` and `lpf_out` in `DIRECTIONS` and `USES`.

### Tests and the open list
- **`tests/test_tile_lpf.py` (new):**
  - The chain at tap 5, tt 27 °C. It checks: the tap is ~1 pA and held within 10 mV of V(vpsh); the copies agree within 25 %; the gain is in band; the ratio is inside the `lpf_cutoff_ratio` band. It also runs the `c_half` filter, which must leave the band (1.849), so the test can fail.
  - The strict-xfail area test.
  - Result: 6 passed and 1 xfailed, together with `test_open_figures`.
- **`spec/open.toml`:** new entry `tile_lpf_area` (0.02803 mm² against 0.02 mm²). **The open list now holds one entry, so `make release` will refuse.**

## Timings (2 cores)

### `vfa bench tile --short`
- **Before** (the branch-point tree, via `git archive` into /tmp): 6 min 39 s. A first run took 12 min 39 s, but my own sign-off was running on the same cores.
- **After:** 8 min 13 s and 8 min 46 s.
- The tile netlist is identical before and after (same md5), and the same 58 jobs run. In the after runs each job was slower, so I read the difference as machine load, not my change.
- Part B adds nothing to this bench: the chain is its own module.

### Test files: before → after

| File | Before | After |
|---|---|---|
| `test_tile_signoff.py` | 25 s (2 tests) | 29 s (4 tests) |
| `test_floorplan.py` | 42 s | 45 s |
| `test_tile_faults.py` | 161 s (12 tests) | 197 s (13 tests) |
| `test_tile_sizes.py` | 427 s | 198 s (same tests; the gap is load) |
| `test_tile_lpf.py` + `test_open_figures.py` (new) | — | 75–81 s (chain 46 s, area 31 s) |

## What I noticed
- **`floorplan.parts()` drops the guard of a small sub-block.** A sub-block under `SMALL_FRAC` goes into the guarded part's glue, and its own guard hint is dropped there. This matters for the filter's ibc ring in any integration.
- **Solver speed:** ngspice's default solver took more than 11 min on the chain deck before I stopped it; KLU took 45 s. The chain deck now uses KLU.
- **Runner:** it treats a recovered "out of range for ^" error during the op search as a failure.
- **Post floor at tt 27 °C:** it reads exactly 9.997e-18 A both pre and post. That looks like the ramp's resolution. I did not investigate it.

## Shared files touched
- `layout/guard.py`: the POLYRES cut in `extract_nets`.
- `layout/floorplan.py`: `guard_kind` passed down. This file is mine under the brief.
- `spec/open.toml`: one entry.
- `tests/test_floorplan.py`, `tests/test_make_tile.py`, `tests/test_tile_sizes.py`: updates to row names and to the target.
