# Tile interfaces (conventions every block follows)

- Supply: `vdd` (1.2 V), `vss` (0 V). NMOS bodies on `vss`, PMOS bodies on `vdd`, unless a
  block says otherwise and its layout draws the well for it.
- Source-shift nets: `vnsh` (about `--shift` = 0.4 V above vss) and `vpsh` (about 0.4 V below
  vdd), driven by the ShiftGen block. Benches drive them from ideal sources until the block is
  in the netlist; the block netlists never contain a source.
- Reference current: the Extractor sources IREF into the splitter's `iin` pin.
- Bench decks live beside their block (`src/vufemtoamp/blocks/<block>/*.sp`), use the runner's
  placeholders `${lib} ${section} ${temp} ${options}` and report scalars as `@@ name value`.
- Every bench writes `build/results/<bench>.json` through `vufemtoamp.results.BenchResult`,
  with `Figure(row=<spec row id>, ...)` for the rows it measures and the runner's
  `SimOptions.record()` in `sim_options`.
- Pins are listed, in order, by the block's `pins` property; each block's docstring says what
  every pin is (direction, expected voltage or current).

## Sign-off (`vufemtoamp signoff BLOCK`, `src/vufemtoamp/signoff/flow.py`)

- A block is signed off when it has `.gds(path)` (writes one flat cell named `block.cell`
  with a port, text on a pin purpose, for every name in `block.pins`). If it also has
  `.layout()` returning the `layout.geom.Layout`, its device list feeds the own implant check.
- The schematic for LVS is `block.spice()` as it is: dummies drawn in the layout must be in it
  (all terminals on the body net), and every kit device keeps ad/as/pd/ps from
  `devices.Mos` (LVS compares their totals per net with the drawn ones).  Its top
  `.subckt` line lists `block.pins` in their order (the order of the `.sym`, `.v` and
  instance lines; LVS fails another order).  Every drawn device is one schematic device,
  or one finger of a device with `nf` fingers (w the total, each finger w/nf): LVS also
  compares the two unmerged, each device at the kit's tolerance.
- **Post-layout hook.** The block's registry entry (`ENTRY.post_layout` in
  `blocks/<block>/__init__.py`) names

  ```python
  def post_layout(netlist: Path, view: str, out: Path) -> results.BenchResult: ...
  ```

  `netlist` is a file with `.subckt <block.cell> <block.pins in order>` (for `view="pre"` the
  schematic with its children, for `view="post"` the Magic R+C extraction, or C when R+C
  could not run). The hook `.include`s it in place of `block.spice()` in its short bench
  deck(s) (tt at least, runner `SimOptions`), writes work files under `out`, and returns a
  `BenchResult` named `<bench>_<view>` whose every `Figure` has `view=view` and a spec `row`.
  It does not write the result; the flow writes the "post" one to `build/results/`.
  `signoff.extract.View(view, netlist)` gives `.include()` and `.label(figures)`, and
  refuses (`ViewError`) a view its netlist is not: "post" on a netlist Magic's ext2spice
  did not write (its `* NGSPICE file created from` line), "pre" on one it did. The result's
  `conditions` carry `View.conditions()` (the netlist's path, sha256, kind, devices and
  parasitic C and R): the flow's row `view netlists` (`flow.netlist_rows`) FAILs unless the
  post result ran the sign-off's own extraction, byte for byte, and the pre result the
  schematic (issue 38: a sign-off that gave its post benches the schematic printed
  post = pre to every digit and passed).
- The flow prints one table (check, figure, limit, PASS/FAIL): DRC per checker, LVS
  (unique match, properties, unit sizes unmerged, pins and their order, devices, ad/as/pd/ps), extraction C and R+C, and every
  post figure held against its spec row with the pre figure beside it; it exits 1 on any
  FAIL. Reports, GDS, PNG and netlists go to `build/signoff/<block>/`.
- **Blocks without a spec row** (shift, mirror): the hook's figures carry their own row ids
  and the result's `data["block_limits"] = {id: {figure, unit, min, max, reason}}` states the
  limits the block's module documents (e.g. `blocks/mirror/bench.py` FLOOR_LIMIT_A); `flow.post_rows`
  holds those figures against them (limit shown with "(block)"). A spec row of the same id
  always wins, so a hook cannot loosen the table; a figure with neither FAILs.
- **Which extraction.** The hook gets the R+C netlist unless the entry sets
  `extraction="c"`: the splitter does, because fA DC currents through R+C's
  milliohm network are below double precision (floors of +/-45 pA; see blocks/splitter/bench.py).
  The report records the netlist used as `files["post_netlist"]`.
- Every discovered block can be signed off (`vufemtoamp signoff BLOCK`); a block with a flow
  of its own (the tile) names it in `ENTRY.signoff`; `python -m vufemtoamp.signoff.flow BLOCK`
  is the generic entry.
