# Issue 17 on branch wt-guard: a guarded input, and a 20 fA floor row at 85 °C

> Since issue 39 the product has no fault switch: `Modulator(well_net=)` named below is gone (S2's nwell is vrefp in the netlist); the "well on vss" fault is a copy of the emitted netlist with S2A/S2B/SP's body on vss (`tests/test_modulator.py`, 85 C floor 0.82 uA at tt ss ff, measured 2026-12-20), and in the layout a copy of the GDS with vrefp bridged to vss fails the well check.

Sign convention everywhere: **+ = current leaving iin**.

Unless a line says otherwise, every number below comes from a command run on this branch. The commands use
`vfa` = `cd /work/wt-guard && taskset -c 0,1 env PYTHONPATH=src /work/main/.venv/bin/python -c "…cli.main…"`
(the wrapper is `/work/scratch/guard2/vfa`). Results are in `build/results/`.

## What was built

I followed the design study's direction (`docs/design/issue17_guarded_input.md`), with one correction that I measured.

### Modulator (`src/vufemtoamp/blocks/modulator/`)

**Block (`block.py`)**
- S2 is now a PMOS T-switch inside one nwell on `well_net` (default vrefp):
  - S2A 0.42/2 on iin;
  - S2B 0.42/0.35 on p;
  - SP 0.42/0.35 parks the middle node m2 at vrefp;
  - SP's gate is `spg = NAND(ph2b, g2b)`. This NAND is new, and the `FBI` inverter that made g2 is gone.
- SJ (the floor-sign junction) is removed.
- OTA: the input pair is 8/4 and the mirror loads are 1/8.
- **Correction to the study:** the second-stage PMOS is a new parameter `ota_second`, kept at 1/2. With 1/8 there as well, the input-open ramp rang at about 1 kHz, ±75 mV on vo (tt 27 °C, scratch deck `rdbg`). The shared cell `cells/ota.miller` gets an optional `second=` argument for this.
- The new parameter `well_net` exists to plant the fault.
- The docstring now holds the topology, the guard argument, and the hand analysis per junction (area, bias, fA/mV at 27/85 °C, the Vos contribution, the old junctions beside them). It also holds the measured per-device table and explains how the sign and the zero-input count are handled.

**Layout hints**
- `guard=("iin","vrefp")`, `guard_kind="ntap"`, `zone_nets=("p","m2")`.

**Well diodes (`wells.py`)**
- Each drawn nwell on vrefp (S2's row well: 9.54 µm² / 15.78 µm; the ring's nwell: 114.4 µm² / 272.4 µm) is read from the block's GDS with klayout.db.
- It is instanced in the benches as the kit's `sky130_fd_pr__model__parasitic__diode_pd2nw`.
- **This is a different direction from the brief's "in the netlist", and here is why.** Magic extracts no device for a plain nwell, so a diode in the schematic would need an LVS `ignore class`, which would be a waiver. These diodes join vss and vrefp only, so they load the vrefp source and never iin.

**Floor bench (`floor.sp`, `floor.py`)**
- The op now runs where the OTA itself holds iin. A dc sweep finds Vx (where vo = V(vrefp)); the op is then taken at Vx. The old bench held iin exactly at V(vrefp), which would hide Vos and so the whole floor.
- Per device on iin: S2A channel, S2A drain junction, GIDL, OTA gate, Cint.
- Per load on vrefp: each well diode and SP's park current.
- `ramp.sp` now prints the vo difference in µV, so the ramp resolves aA.

**New commands and files**
- `mc modulator` (`mc.py`): the floor op per seed in the `_mm` section (default tt_mm 85 °C). Its worst |floor| is a figure of the 85 °C row, with corner `tt_mm`.
- `signoff modulator` (`signoff.py`): the generic flow plus two rows, `guard ring iin/vrefp` and `well potential iin/vrefp`.
- Post hook (`post.py`, `post_floor.sp`, new `post_ramp.sp`): the floor by the input-open ramp at tt/ss/ff × 27/85 °C, with the op at V(vrefp)+Vos beside it. It now runs on the C extraction (`Entry.extraction="c"`, as the splitter does).

**Spec and plots**
- `spec.toml` has the new row `leakage_floor_85c`: "Leakage floor at the integrator node, 85 °C — added beyond the brief", ≤ 20 fA, held at 85 °C at tt + extremes, status `added`, reason the ADA4530-1. Its hand analysis is `derive.leakage_floor_85c` (18.5 fA). The brief's row `leakage_floor` (≤ 100 fA, held at 27 °C) is unchanged.
  - **The brief's row says ≤ 100 fA, not 1 fA.** The issue's 1 fA is met by measurement (≤ 0.04 fA).
- `plots.py`: floor versus temperature shows the new curve beside the old one. The old values are copied by command from main's `build/results/modulator.json` into `floor_before_issue17.json`.

### Layout (shared files)

- `layout/guard.py`:
  - New ring kind `ntap`: an n+ tap widened so that its nwell meets nwell.1, inside a closed nwell ring.
  - `extract_nets` now connects nwell through n+ taps.
  - New `well_potential_check(gds, cell, node, well_net, ring=)`. It proves that every nwell holding a p+ junction of the node, lying under the node, or ringing it, is tied to `well_net` and to no other label.
- `layout/blockgen.py`:
  - New `LayoutHints.guard_kind`.
  - `ring_geometry()` keeps nwell.2a between the ring's nwell and every well inside the zone and outside the p+ ring.

### Tile glue (`src/vufemtoamp/blocks/tile/block.py`), devices on iin only

These are exactly the changes:
- `XSX iin calb co vdd` (pfet 1/1, nwell on vdd) is replaced by:
  - `XSXA iin calb mx vrefp` (pfet 0.42/2);
  - `XSXB mx calb co vrefp` (pfet 0.42/0.35);
  - `XSXP mx cal vrefp vrefp` (pfet 0.42/0.35).
- New constants `SX_IIN`, `SX_CO`, `SX_PARK`. `SWITCH_PL`'s comment no longer names SX.
- The docstring's calibration-path paragraph and drawing are updated for SX.

Nothing else in the tile changed: no floorplan file, and no tile `layout_hints`. **As a result, the tile's ring is still the n+ ring on vnsh**, and its guard check is still iin/vnsh.

In `blocks/tile/bench.py` I added `floor_op.sp` and `run_floor_devices` / `floor_device_table`. They give a per-device floor table (S2A, SXA, OTA gate) that `bench tile` prints after the calibration-path table.

## Measured figures

### Floor, schematic (`vfa bench modulator --short`: tt/ss/ff × 27/85 °C)

The op is at V(vrefp) + Vos. The ramp is 20 ms, with the input open.

| corner | T (°C) | Vos (mV) | S2A channel | S2A junction | net (op) | ramp | vrefp supplies |
|---|---|---|---|---|---|---|---|
| tt | 27 | +0.696 | 0.00003 aA | 2.02 aA | 2.17 aA | 1.11 aA | 2.6 fA |
| tt | 85 | +0.806 | 11.2 aA | 955 aA | **0.966 fA** | 0.963 fA | 4.27 pA |
| ss | 27 | +0.673 | – | 1.96 aA | 2.17 aA | 2.22 aA | 1.4 fA |
| ss | 85 | +0.723 | 0.6 aA | 856 aA | **0.857 fA** | 0.832 fA | 4.03 pA |
| ff | 27 | +0.751 | 0.7 aA | 2.18 aA | 2.82 aA | −35.6 aA | 54.5 fA |
| ff | 85 | +1.183 | 246 aA | 1.41 fA | **1.65 fA** | 1.65 fA | 10.1 pA |
| fs | 85 | +2.943 | 2.26 fA | 3.58 fA | **5.84 fA** | 5.81 fA | 45.3 pA |

- The fs row comes from `/work/scratch/guard2/fl1.py`; the other rows from the bench.
- The vrefp loads at tt 85 °C are: ring nwell diode 3.74 pA, row well 0.23 pA, SP park 0.25 pA.
- The OTA gate and Cint carry 0 A in the kit models.
- Before this change, the same bench read −268 fA at 85 °C (main's `modulator.json`).

### Floor with the OTA offset (`vfa mc modulator --runs 40 --seed 11`, tt_mm 85 °C)

- Vos: mean +0.19 mV, σ 2.75 mV, range −4.88 … +6.41 mV.
- Floor: −5.47 … +8.25 fA; **worst |floor| 8.25 fA**; slope 1.20 fA/mV.
- 0 of 40 runs are over 20 fA.

### Floor with the OTA offset at the worst corner (fs_mm 85 °C)

Command: `mc(40, 11, corner="fs")`, run by `/work/scratch/guard2/mcfs.py`.
- Vos: mean +2.42 mV (the fs systematic offset), σ 2.55 mV, range −2.32 … +8.53 mV.
- Floor: −4.22 … **+19.7 fA**; slope 2.14 fA/mV.
- 0 of 40 runs are over 20 fA, but the margin is thin.
- **For the tile, this is not enough:** S2A and SXA carry equal currents (tile table below), so the tile's fs_mm worst case would be about twice this. That is an estimate from the per-device table, not a simulation.

### Post-layout (`vfa signoff modulator`, C extraction)

**DRC and LVS**
- DRC: 0 errors on klayout_mr, klayout_fe (the old lydrc with FEOL on), Magic, and the project's own checks.
- LVS: unique match; 0 property errors; 9/9 pins; 89/89 devices; ad/as/pd/ps 73 of 73 nets equal.

**Guard checks**
- `guard ring iin/vrefp` PASS: a closed tap ring on vrefp.
- `well potential iin/vrefp` PASS: 2 nwells at iin, all on vrefp, including a closed nwell ring.

**Floor by the input-open ramp, pre / post**

| corner | 27 °C, pre / post | 85 °C, pre / post |
|---|---|---|
| tt | 0.002 / 0.039 fA | 0.969 / 0.941 fA |
| ss | 0.018 / 0.002 fA | 0.855 / 0.834 fA |
| ff | 0.002 / 0.003 fA | 1.646 / 1.611 fA |

Both floor rows PASS, pre and post.

**Post nonlinearity** (tt 27 °C): 0.373 %, PASS.

**Post full scale: FAIL, 3.393 nA against the block's 2.7..3.3 nA** (pre 3.160 nA). This has two causes:
- The packet node p's wiring, 7.8 fF, which is fixed on main by 5d2de9a (Cref drawn 10 fF under cref_f). That commit is not on this branch.
- The added channel charge of S2A (see the packet below).

I checked the merged state in a scratch copy of this tree with main's 5d2de9a applied (`/work/scratch/guard2/merged/run.py`):
- post full scale **3.124 nA PASS** (pre 2.853 nA);
- DRC 0 on all checkers, LVS clean;
- post floor at tt 85 °C 0.940 fA;
- guard and well checks PASS.

### Planted fault: S2's well (the guard's well) on vss instead of vrefp

Command: `Modulator(well_net="vss")`, in `tests/test_modulator.py::test_floor_rows_guarded_input_and_well_fault_fails`, and `fl2.py vss` in scratch.
- S2A's p+ drain is forward-biased. The floor is 832 … 841 nA at 85 °C and 43 nA at 27 °C.
- **The 85 °C row FAILS** ("out of limit"). The 27 °C row fails too.
- In the layout, `well_potential_check` FAILS: "junction well … on ['vss']".

### Other rows at block level (`vfa bench modulator --short`, compared with main's stored `modulator.json`)

| figure | main (before) | this branch |
|---|---|---|
| nonlinearity, worst tt/ss/ff × 27/85 °C | 0.049 … 0.114 % | 0.050 … 0.132 % (PASS, ≤ 0.5 %) |
| modulator full scale, 0.9 FS packet, 27 °C | 3.05 nA | 3.12 … 3.21 nA (model at 85 °C: up to 3.23 nA, ff) |
| modulator power | 186 … 250 nW | 187 … 252 nW |

The full scale stays inside the 2.7..3.3 nA block band.

- **The packet grows by 3.7 … 7.6 %** (the fitted q_extra is 1.1 … 2.3 fC over Cref·Vref). This is S2A's L = 2 µm channel charge, about half of which is lost to m2 and vrefp at turn-off. It is a fixed gain term, removed by the one-point calibration.
- Area:
  - modulator 47.3 × 108.4 µm = 5127 µm² (main: 4213);
  - whole tile as generated with the current floorplan: 87.7 × 223.5 µm = **0.01961 mm²** (main: 0.01951), under 0.02 (`/work/scratch/guard2/tarea.py`).
- Noise, at 1 pA: the ramp PSD slope is −19.0 dB/dec, and its level is +0.33 dB against σ_I/(2πfCint).

### Tile floor per device

Command: `run_floor_devices`, schematic, `/work/scratch/guard2/tfd.py`; the loop is closed at DC by 10 kΩ.

| corner | T (°C) | Vos (mV) | S2A | SXA | sum |
|---|---|---|---|---|---|
| tt | 85 | 0.805 | 0.965 fA | 0.965 fA | 1.93 fA |
| ss | 85 | 0.715 | 0.846 fA | 0.846 fA | 1.69 fA |
| ff | 85 | 1.179 | 1.65 fA | 1.65 fA | 3.29 fA |
| sf | 85 | 0.732 | 0.867 fA | 0.867 fA | 1.73 fA |
| fs | 85 | 2.913 | 5.77 fA | 5.77 fA | **11.5 fA** |
| tt | 27 | 0.686 | 2.0 aA | 2.0 aA | 4.0 aA |

The old tile read −345 fA at 85 °C (the issue).

### Tile calibration path with the new SX

Command: `run_cal_path` at tt 27, fs 85 and sf 27 °C, via `/work/scratch/guard2/cal.py`.

| corner | T (°C) | path gain | floor ramp (cal = 0) | path leak (cal = 1, tap 7) |
|---|---|---|---|---|
| tt | 27 | **0.9983** | 0 (below the 2 ms ramp's resolution) | 70.6 fA |
| fs | 85 | **0.9990** | **+11.5 fA** | 81.4 pA |
| sf | 27 | **0.9989** | 0 | 47.1 fA |

Main's stored results at the same points: path gain 0.9983 / 0.9995 / 0.9989; floor at fs 85 °C −340 fA; path leak 65 fA / 83.1 pA / 41 fA. So `cal_path_gain` is unchanged by SX's body moving to vrefp.

### An OTA lead I did not take (measured, `/work/scratch/guard2/m5.py 0.5 4`)

Idea: drawing M5 as 2 × 0.5/4 gives it the loads' current density, which should cancel the OTA's systematic offset.
- Result for the offset: the systematic Vos falls to −0.06 … +0.18 mV at tt/ss/fs × 27/85 °C (it was +0.7 … +2.9 mV). That would take the fs-corner floor from 5.84 fA to 0.34 fA.
- But the input-open ramps then disagree with the op (fs 85 °C: −337 fA ramp against +0.34 fA op; fs 27 °C: 1.08 pA), which shows the loop ringing again.
- It needs the OTA re-compensated (Cc, or the M5/M6 pole) before it can be used. This is the way to get tile margin at fs_mm.

### CI tests

Command: `pytest tests/test_modulator.py`, on 2 cores, on a loaded machine.
- 7 passed in 445 s wall.
- Of that: floor test 120 s, transients 183 s, signoff 55 s, noise 51 s, new vnsh-packet test 32 s.

Baseline for the CI budget: the same file at fb0881a (the branch point, `/work/scratch/guard2/base`) took 410 s wall on the same 2 cores (floor test 92 s, transients 209 s, signoff 60 s, noise 43 s).

My additions are:
- the floor test, +28 s wall (10 ngspice jobs, against 9 before);
- the vnsh-packet test, +32 s wall (one 16-clock transient).

That is about 60 s wall on 2 cores, ≤ 120 s of one core, within the 150 s budget. The machine was loaded (load average 7–9), so both runs are upper estimates.

Other test runs:
- `pytest tests/test_blocks.py tests/test_check.py tests/test_layout_guard.py`: all passed once `test_check.py`'s row list gained the new row. That includes the byte-identical GDS check of every block and of the tile.
- `pytest tests/test_tile_faults.py -k "vnsh or guard"`: 4 passed in 122 s. The clean tile's LVS with the new SX devices passes, its extracted floor is in the row, and the vnsh short fails LVS.

## Not done, open, and for the integrator

- **The brief's fault "Vnsh shorted to ground: the floor rises" no longer shows in the floor.** This is by design: no leakage path on iin ends on vnsh any more.
  - The fault is still caught: LVS fails on the short, and the packet becomes Cref·V(vrefp) (2.3×). The new `test_vnsh_short_fails_the_packet` checks the packet.
  - In `tests/test_tile_faults.py`, the vnsh_short case now asserts that LVS fails and that the guarded floor **stays in** its row (it used to assert that the floor rises). The test is renamed `…_fails_lvs_floor_guarded`. It passes (`pytest tests/test_tile_faults.py -k vnsh`).
  - **Decision needed:** the brief's wording of this fault needs your decision. The spec symptom is now the full-scale row.
- **Tile guard ring.** The tile's `layout_hints` still draw the n+ ring on vnsh, and the tile sign-off checks iin/vnsh. I did not touch them, as asked.
  - To guard the tile the same way, set `LayoutHints(guard=("iin","vrefp"), guard_kind="ntap", hierarchical=True)` in `tile/block.py`. The tile sign-off and `test_tile_faults` would then check iin/vrefp plus `well_potential_check(..., ring=True)`.
  - The SXA nwell on vrefp is drawn by blockgen's row-per-body-net. I have not run the tile's DRC or the whole tile's signoff.
- **Full scale after the merge.** My branch does not contain main's 5d2de9a (Cref drawn 10 fF under cref_f). With it applied in scratch, the block's post full scale is 3.124 nA (PASS). Without it, it is 3.393 nA (FAIL, block band).
  - The tile's full-scale row (pre and post) was not re-run with S2A's extra packet (+3.7..7.6 %), and SX's calibration path with cal = 1 was not re-simulated.
  - Neither was `cal_path_gain`: SXA/SXB now have their body at vrefp, not vdd.
- **Not run:** the full `bench tile`, `signoff tile`, and `vufemtoamp check` with every block's results. I ran `vfa check --results /work/scratch/guard2/checkres` on a folder made of main's stored results for the other blocks and the tile, plus this branch's `modulator*.json`:
  - `leakage_floor` PASS (post/pre);
  - `leakage_floor_85c` PASS (typ 0.966 fA, extreme 1.65 fA, post/pre);
  - nonlinearity PASS;
  - full_scale FAIL, which is main's tile result (3.37 nA, the open item), not this branch's;
  - every other row PASS.
  
  The 27 °C row's tt value there (1.94 fA) is main's **old** tile post ramp.
- **The brief row's hand analysis** (`derive.leakage_floor`, 8 nfet junctions) is left as it was, because the row is unchanged. The new row's analysis is in `derive.leakage_floor_85c`.
  - The hand G of the junction (1.66 fA/mV at 85 °C) is above the measured slope (1.20 fA/mV, MC). BSIM4's junction at a few mV is not the ideal diode.
  - The Vos budget in the analysis (σ 2.57 mV) is the design study's measured value. This branch's Monte Carlo gives σ = 2.75 mV.
- **Modelling caveat, from the study.** The kit's standalone diode model is about 20× leakier per µm than the BSIM4 pfet junction of the same geometry. The floor uses the MOS junction (ad/pd), as the rules require.

## Shared files touched

- `src/vufemtoamp/layout/guard.py`: ntap kind, nwell connectivity, `well_potential_check`.
- `src/vufemtoamp/layout/blockgen.py`: `LayoutHints.guard_kind`, `ring_geometry`.
- `src/vufemtoamp/cells/ota.py`: optional `second=` for M5.
- `tests/test_check.py`: ROWS gains `leakage_floor_85c`.
- `tests/test_tile_faults.py`: vnsh_short floor assertion, see above.
- `docs/design/issue17_guarded_input.md`: a header comment saying the study is integrated; the duplicated first line is removed.
