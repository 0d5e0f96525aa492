# Architecture

## Folder map

```
src/vufemtoamp/
  tech.py, devices.py, units.py     kit facts (paths, corners, layers, rules); Mos/Mim/Res
                                    (Mos with ad/as/pd/ps); engineering units
  params.py                         TileParams (the `gen tile` options) and `param()`: every
                                    dataclass field carries its description, unit and range
  block.py                          the Block base: .spice() .gds() .lef() .pins
  registry.py                       Entry (what a block hands the tool) and discovery
  cells/                            circuits shared by blocks: logic gates, Miller OTA,
                                    StrongARM comparator + SR latch, non-overlap clock
                                    generator, gate-shifted mirror (line generators)
  blocks/<name>/                    ONE PACKAGE PER BLOCK:
      __init__.py                     ENTRY = registry.Entry(...)   (registers the block once)
      block.py                        the frozen dataclass: parameters, netlist, layout hints
      bench*.py / floor.py / ...      benches, split by what they measure
      *.sp                            ngspice decks (templates) the benches render
      spec.toml, derive.py            the block's spec rows and their hand analysis
      plots.py, sheet.py, ...         plots and datasheet sections of its own
  sim/runner.py                     ngspice runner: decks -> parallel jobs -> measures
  layout/                           own layout primitives and the netlist-driven generator
  signoff/                          DRC (KLayout mr + lydrc + Magic), LVS (Magic + netgen),
                                    extraction, the generic sign-off flow; mimcaps.py: the
                                    one reader of an extraction's MIMs and wiring C (the
                                    schematic's groups found by their neighbourhood)
  spec/                             spec loader (every block's spec.toml) and shared helpers
                                    of the hand analysis
  check.py                          the one checker: results JSON against the spec rows
  datasheet.py, gen.py, cli.py      datasheet renderer, `gen`, the command line
  stages.py                         `make tile` / `make characterize`: the CLI commands in
                                    order, a progress line per stage
```

## How data flows

```
parameters (frozen dataclass, TileParams)
   -> block.spice()  (netlist)            -> block.gds()/lef() (layout/blockgen)
   -> decks (*.sp rendered by sim/runner)  -> ngspice, Magic, netgen, KLayout
   -> build/results/<bench>.json (results.BenchResult: Figure(row=<spec id>, corner, temp, view))
   -> check.py (every row of every block's spec.toml; tt + two extreme corners; pre/post)
   -> datasheet.py (spec table, per-corner tables, Monte Carlo lines, each block's plots)
```

Nothing outside `blocks/` names a block: the CLI, `gen`, the sign-off flow, the spec loader,
the checker and the datasheet iterate `registry.entries()`.

## How to add a block (five steps)

1. `src/vufemtoamp/blocks/<name>/block.py`: a frozen dataclass deriving `Block`, every field a
   `param(default, "description", "unit", lo, hi)`, with `pins`, `body()` (device lines from
   `Mos`/`Mim` and the shared `cells/`), optional `layout_hints()`, and
   `from_params(p: TileParams)`.  Its docstring draws the topology and argues each size with
   a measured number.
2. Decks `*.sp` beside it and a `bench.py` with `bench(corners, temps, short, ...) -> int`
   (and `mc(runs, seed, short)`, `post_layout(netlist, view, out)` where they apply) writing
   `results.BenchResult`s whose figures name spec rows.
3. `spec.toml` with the block's rows (brief/paper figure beside each limit, the reason) and
   `derive.py` with one hand-analysis function per row.
4. `__init__.py`: `ENTRY = registry.Entry(name=..., order=..., factory=from_params, cls=...,
   bench=..., mc=..., post_layout=..., plots=..., spec=..., derive=...)`.
5. One test file `tests/test_<name>.py` for its own figures.  `tests/test_blocks.py` already
   checks every discovered block (builds with defaults; SPICE with ad/as/pd/ps and no ideal
   element; byte-identical GDS twice; LEF pins = SPICE pins; every parameter described).
   If it joins the tile, add it to `blocks/tile/block.py` WIRING.
