# CI timing (issue 7)

Measured on 2026-12-16 at commit 1370b07 plus the work tree of that hour (other
designers' uncommitted changes included), restricted to two cores the way a 2-core CI
machine runs it: every process, ngspice/Magic/netgen/KLayout included, pinned to cores 0,1.

```sh
taskset -c 0,1 .venv/bin/python -m pytest -n 2 -q -rs --durations=0 --junitxml=junit.xml
```

Result: 224 passed, 9 skipped (long forms, `VUFEMTOAMP_SLOW=1`), 1 xfailed; **wall 641 s (10.7 min)**
against the 60-minute budget.  Sum of per-test times 1273 s (two workers).  The machine
had other sessions' jobs running on its other cores, so this is an upper estimate.


## Re-measured at the end of the session (commit 9fae3e9)

`taskset -c 0,1 bash .ci/run` on a fresh clone (venv creation included): 232 passed,
13 skipped (long forms), 1 xfailed; pytest 761 s, **CI wall 789 s (13.2 min)**, against the
60-minute budget.

Per stage (test file), first measurement, seconds summed over its tests (setup included), heaviest first:

| stage (file) | tests | s |
|---|---|---|
| test_modulator.py | 6 | 179 |
| test_tile_gen.py | 8 | 123 |
| test_tile_faults.py | 5 | 107 |
| test_extractor.py | 6 | 97 |
| test_floorplan.py | 5 | 72 |
| test_mirror.py | 5 | 65 |
| test_shift.py | 8 (1 skipped) | 59 |
| test_signoff_flow.py | 6 | 59 |
| test_splitter.py | 5 | 58 |
| test_signoff_mirror.py | 8 | 58 |
| test_tile_signoff.py | 4 (1 skipped) | 55 |
| test_runner.py | 5 | 52 |
| test_tile.py | 5 | 50 |
| test_blockgen.py | 16 (3 skipped) | 46 |
| test_cli.py | 25 | 45 |
| test_layout_mos.py | 14 | 38 |
| test_blockgen_density.py | 13 (5 skipped) | 33 |
| test_signoff_extract.py | 5 | 33 |
| test_layout_mim.py | 5 | 17 |
| test_layout_array.py | 6 | 9 |
| test_layout_guard.py | 6 | 8 |
| test_signoff_units.py | 6 | 5 |
| test_behavioural.py | 11 | 4 |
| test_signoff_lvs.py | 6 | 1 |
| test_devices.py | 14 | 0 |
| test_check.py | 6 | 0 |
| test_units.py | 22 | 0 |
| test_layout_lef.py | 3 | 0 |

The tile's own stages (test_tile*.py, 22 tests) take 336 s of the sum; their tile layout is
drawn once per run and shared by the workers (tests/cases/tile_cache.py).  The full
`vufemtoamp signoff tile` with its post-layout benches (about 4 min on 8 cores: R+C
operating point and three power corners) runs only in the long form.


## Re-measured 2026-12-16, second session (commit 6f30d60)

`taskset -c 0,1 bash .ci/run` on a fresh clone (venv creation included): 233 passed,
13 skipped (long forms), 1 xfailed; pytest 564 s, **CI wall 582 s (9.7 min)** against the
60-minute budget.  The same clone unpinned on 8 cores: pytest 229 s, wall 253 s.


## Re-measured 2026-12-16, third session (commit 4f8b2f4)

`taskset -c 0,1 bash .ci/run` on a fresh clone (venv creation included): **299 passed,
1 xfailed (the one open figure, spec/open.toml), 0 skipped**; pytest 4216 s, **CI wall
4269 s (71 min) -- OVER the brief's 60-minute budget on two cores** (the 120-minute hard
limit holds; the same suite on 8 cores took 37 min).  `.ci/run` printed the open list last.

What grew: nothing is skipped any more (the extractor, shift, common-centroid splitter and
whole-tile sign-offs with their benches run in CI), and issue 11 added whole-tile
transients (full scale by a 16-clock conversion per point, over range and recovery, the
end-to-end accuracy).  The heaviest tests on 8 cores (pytest --durations, same day):

| test | s |
|---|---|
| test_tile_signoff.py::test_full_signoff_with_benches (short form: post full scale at tt only) | ~900 (1582 with three post points) |
| test_tile.py::test_end_to_end_accuracy_at_27C_and_a_path_fault_is_caught | 438 |
| test_signoff_blocks.py::test_shift_signoff_end_to_end | 304 |
| test_views.py::test_tile_transient_counts | 202 |
| test_tile.py::test_tile_counts_calibrates_and_stays_within_power | 196 |
| test_tile.py::test_over_range_saturates_and_reads_right_after_the_recovery_clocks | ~600 |

Whole-tile transients cost ~4 s of one core per clock (schematic) and 20..40 s per clock on
the C extraction; the 3x bench speed-up of issue 16 is what brings this back under 60 min.


## Re-measured 2026-12-16, fourth session

Two-core runs pinned with `taskset -c 0,1` from fresh clones; other cores of the 8-core
machine were busy with other jobs (pinned elsewhere), so these are upper estimates.

| what | commit | result | wall |
|---|---|---|---|
| `bash .ci/run` | 5dd8fa3 | 334 passed, 2 xfailed (the two open figures of that commit), 0 skipped, open list printed last | **2488 s (41.5 min)** |
| `make tile` (fresh clone, venv included; stages two at a time) | c0c9ac6 | 23 stages, datasheet written | **19 min 54 s** (stages 1166 s) |
| `bash .ci/run`, two cores (`taskset -c 0,1`), after the merges | e20e083 | 353 passed, 6 xfailed, 0 skipped, open list printed last | **3627 s (60.4 min): over the 60-minute budget by 27 s**; pytest 3597 s, make tile inside it 2390 s |
| `bash .ci/run`, four cores (`taskset -c 2,3,6,7`, 4 xdist workers), after the merges of the incremental modulator, the vrefp guard and the offset-sized OTA | e20e083 | 353 passed, 6 xfailed (the six open figures), 0 skipped | 1971 s (33 min); make tile inside it 1603 s |

In the CI run `make tile` is the critical path: `tests/test_make_tile.py`'s shared setup
took 2221 s of the 2488 (one xdist worker; the other ran the rest of the suite meanwhile).
The heaviest other tests: shift sign-off 240 s, low-range tile size 147 s, common-centroid
splitter 93 s, the xschem testbench transient 88 s, the modulator transients 85 s.

Two earlier runs of this session on cores shared with a helper's jobs (not pinned apart)
took 1881 s (make tile stopped early at a broken stage) and 5358 s: a CI run needs its two
cores to itself.

After the merges the two-core run is at the budget's edge: `make tile` (inside the suite,
sharing the two cores with the other xdist worker) is the critical path, its longest stages
`bench tile` (1680 s in that run) and `signoff tile` (867 s).  The next cuts: the tile
benches' short form, and the incremental modulator's 24-clock conversions in make tile and
in its own test file (both run them).


## Re-measured 2026-12-17, issue 21 (the kit's R/C corners in every short form)

`HOME=<empty folder> taskset -c 0,1 bash .ci/run` on a fresh clone of 344c66a (the machine
otherwise quiet): 377 passed, 13 xfailed (the thirteen open figures), 0 skipped, open list
printed last; pytest 3756 s, **CI wall 3776 s (62.9 min): over the brief's 60 minutes by
176 s** (the CI's hard limit is 120).  `make tile` inside it took 3072 s (2390 s before):
bench tile 2045 s (1680), signoff tile 1068 s (867), bench modulator 680 s, bench
incremental2 511 s, signoff incremental2 303 s, signoff modulator 247 s.  What the R/C
corners add to the short forms (core seconds on a quiet machine, from the designers'
measurements): the tile's full scale at ll -20/27 and hh 27/85 C (~4 x 40), its
calibration path at ll 27, hh 27/85 C (9 jobs of ~10), its power at ll 85 / hh 27 C
(2 x 22), the post-layout full scale at ll -20 / hh 85 C and power at ll 85 C on the C
extraction (~3 x 55); the modulator +22..26 s of bench and +19 s of sign-off; the
incremental modulator +52 s of bench and +42 s of sign-off; the filter +9 s of bench and
+3 s of sign-off.  After this run the sign-off's schematic ("pre") half stopped repeating
the R/C points `bench tile` measures on the same netlist (two whole-tile conversions and a
power transient).  The cuts to 40 minutes are issue 24's.

The final run of the session, same way, on a fresh clone of bbf5261 (the sign-off's schematic
half without the R/C repeats): 377 passed, 13 xfailed, 0 skipped, open list printed last;
pytest 3210 s, **CI wall 3228 s (53.8 min)**, inside the 60 minutes; `make tile` inside it
2467 s.  The two runs differ by 548 s for ~150 s of removed work: on this machine a run's
time varies by several minutes (the xdist scheduling of the other worker's long tests
against make tile's stages).


## Issue 32 (2026-12-17): over the 60 minutes on two cores

Two `HOME=<empty> taskset -c 0,1 bash .ci/run` runs on fresh clones of this work (837a3d1,
de58b8d) were stopped unfinished: **neither finished within 60 minutes, and the second's
`make tile` broke at 70 min**.  The runner's 900 s wall limit per ngspice job killed bench
tile's 60-clock recovery transient (`recover_sf_-20C`, exit -9 after 900.3 s; 840 s in the
first run). That limit counted seconds where the rules ask for counts; it is gone
(sim/runner.py: a job is bounded by its own length).  Where the time went, from the
stage logs of the second run (wall seconds, two cores shared by both xdist workers):
`make tile`'s signoff tile 2677 s and bench tile 4238 s (bench modulator 934 s, bench
incremental2 502 s after them).  What issue 32 added, in core seconds on a quiet core:
- the handed-over case c-nl-packet: two 56-clock whole-tile transients at the case's
  strict options, ~900 s each (`tests/test_nl_packet_case.py`; tmax 0.2 us or 1 us makes
  no difference);
- the nonlinearity row's packet lines: six 22-clock 1 nA conversions in bench tile; the
  full-scale conversions from 17 to 22 clocks (6 settling clocks, at 9 points pre and 4
  post); one more 22-clock conversion on the C extraction (fs 85 C).
The same suite unpinned on the 8-core machine (`HOME=<empty> bash .ci/run`, fresh clone of 512acd1, the wall limit gone): **395 passed, 15 xfailed (the open list's fifteen), 0 skipped, open list printed last; pytest 1903 s, CI wall 1929 s (32 min)**; make tile inside it 1664 s, the case's transients 1447 s (on the other workers meanwhile).  A two-core run of this tree was not completed in the session: at the rates above it would take ~100 minutes, inside the CI's 120 but over the brief's 60.  The next cuts: the tile benches' 1 nA conversions
at tt 27 C (bench tile runs three, the sign-off's schematic half a fourth), the tile
sign-off run by test_incremental2 beside make tile's, and shorter settling where no
packet line is taken.


## The CI run after issue 32 failed; measured again on two cores (2026-12-17, evening)

The project's CI (two cores) failed on f932705 after 2326 s: `make tile` stopped at
`bench tile` and `signoff tile` ("stages with a FAIL or an error"), and every test reading
make tile's results failed on a missing file.  Cause: the tile bench kept a wall-clock
limit of its own, 900 s per ngspice run (`blocks/tile/bench.py` `_run`), after the runner's
was removed; on two loaded cores the whole-tile transients take longer than that.  Every
wall-clock limit is gone (the tile bench, Magic extraction, the three DRC checkers, netgen,
KLayout's density deck, vvp, and the tests' ngspice/xschem calls):
`tests/test_no_wall_clock.py` reads the sources for one, and
`tests/test_make_tile.py::test_every_stage_ran` prints the stopped stage's log tail, so that
CI says why next time.

`HOME=<empty> taskset -c 0,1 bash .ci/run` on a fresh clone of c03a957 (the limits gone;
the machine otherwise quiet for its first hour): **nproc 2; 400 passed, 15 xfailed (the
open list's fifteen), 0 skipped; pytest 5501 s, CI wall 5533 s (92 min)** -- inside CI's
120 minutes, over the brief's 60.  `make tile` inside it 4254 s (bench tile 3279 s, signoff
tile 1659 s, bench modulator 749 s, bench incremental2 452 s, the rest under 330 s each);
the case c-nl-packet's two transients 1559 s, on the other worker meanwhile.  Slowest
after those: test_blocks' tile determinism 440 s (waiting on the shared draw), test_cli's
`gen` 227 s and 143 s, test_floorplan's hierarchical tile 172 s.

A whole-tile layout draw took 92 s (profiled; 10 M `Box` checks in `Layout.bbox` and
the moves of `Layout.place`, and the row order's pair shares recomputed): c27447c draws
the same GDS, byte for byte, in 42 s.  CI draws the tile about fifteen times (make tile's
sign-off and datasheet, the option and size variants, the faults, the floorplan).

The same on a fresh clone of c27447c (the faster draw; the machine quiet after its first
half hour, when the c03a957 run above ended): **nproc 2; 400 passed, 15 xfailed, 0
skipped, open list printed last; pytest 4344 s, CI wall 4365 s (73 min)**, inside CI's 120
minutes, over the brief's 60.  `make tile` inside it 3377 s, the case's transients 1510 s;
test_blocks' tile determinism 156 s (was 440 s).  The two runs overlapped for 30 minutes
on the same 8-core machine (cores 0,1 and 2,3), so neither is a clean floor; the brief's
60 minutes needs about a quarter of the work cut, first where CI simulates the same thing
twice (the block tests beside make tile's stages of the same blocks).
