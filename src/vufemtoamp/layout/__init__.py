"""vufemtoamp's own layout primitives (sky130A), drawn from tech.LAYERS / tech.RULES only.

No kit PCell, GDS or Magic device generator is used.  All coordinates are integer
nm on the 5 nm grid; every block ends as one flat cell (LVS sees plain devices).

API (import from the submodules):

geom
    Box(x0, y0, x1, y1)                  nm rectangle (grow, moved, union, um())
    Layout(name)                         flat cell builder
        .rect(layer, box)                 shape on a tech.LAYERS name
        .pin(name, layer, box)            port: drawing + pin purpose + text on the pin
                                          purpose (Magic makes a port of it)
        .term(name, layer, box)           named shape for routing (not a port)
        .place(other, dx, dy, mirror=False, prefix=None, pins=False)  flatten a part in
        .devices                          DeviceRecord list: model, w, l, nf, gate boxes,
                                          drawn junctions, dummy flag
        .gds(path)                        one-cell GDS, byte-identical for equal input
    nm(um), r(rule_id)                   um / tech rule -> nm
mos
    unit(Mos, tap=True, name=None)       one unit of nfet_01v8_lvt, pfet_01v8_lvt,
                                          nfet_03v3_nvt, nfet_01v8, pfet_01v8 with nf fingers:
                                          terms "s", "d" (met1 column per strip; strip 0 is a
                                          source, they alternate), "g" (met1 bar below, poly
                                          contacts in NPC), "b" (met1 bar on the body tap above).
                                          Multi-finger S/D columns are not strapped by unit():
    strap(unit_layout)                   joins them on met2 bars (terms "S", "D"; w >= 0.9 um)
    mos_junctions_drawn(...)             ad/as/pd/ps measured from the drawing
                                          (== Mos.junctions(), tested)
array
    common_centroid(counts, cols=None)   grid of device names / "dummy"; even counts exact
    centroid_error(grid)
    mos_row(Mos, pattern, dummies=1)     units side by side, tied-off dummies at the ends,
                                          one body bar (term "b"), terms "<slot>.s/d/g/b"
mim
    mim_pair(Mim_a, Mim_b, names=("cint","cref"), cols=None, grid=None)
                                          common-centroid cap_mim_m3_1 array of equal units,
                                          crossing-free routing; pins <a>_top/<a>_bot
                                          (met4/met2) on the left, <b>_* on the right
res
    unit(Res)                            one p+ poly resistor (res_xhigh_po_0p35): body
                                          POLYRES = netlist l, 0.19 x 2.0 um licon heads,
                                          terms "a" (bottom) / "b" (top) on met1
    row(Res, n)                          n units side by side (poly.9), implants merged
    string_item(devs, external, name)    a row as a blockgen item: serpentine joins on
                                          met1, stubs for the nets that leave the row
guard
    guard_ring(inner_box, net, kind="ndiff"|"ptap")   closed contacted ring, met1 pin `net`
    guard_ring_check(gds, cell, node_net, ring_net)    klayout.db proof of enclosure
route
    via(lay, lower, upper, box), wire(lay, layer, x0, y0, x1, y1), cut_array(...)
lef
    lef(layout, directions={}, uses={})  MACRO/SIZE/PIN shapes/OBS text
checks
    implant_check(gds, cell, devices)    own rules: implants, NPC, lvtn/hvi/LVID/nwell per
                                          device record (signoff.drc runs it as "own")

blockgen (netlist.py, channels.py)
    generate(block, hints=LayoutHints(centroid=(Centroid(groups, dummy, cols),),
             guard=(node, ring_net), mim_pairs=..., res_rows=...))
                                          a whole block from block.spice(): rows of units,
                                          MIM pairs, resistor rows, guard zone, met2/met3/met4 channel
                                          router, pins on the top edge; Block.gds()/lef()
floorplan (hints.hierarchical=True)
    generate(block, hints)               each sub-block (with the top devices on the
                                          guarded node, and the glue) drawn by blockgen as
                                          a part, parts in one or two facing rows chosen
                                          for least area, inter-part nets in the channel,
                                          flattened into one cell; parts(block, hints)

DRC of any GDS: vufemtoamp.signoff.drc.run_drc(gds, cell, devices=layout.devices)
(klayout mr deck, kit lydrc with FEOL on, Magic drc(full), own check).
"""
