"""The brief's statements of how the tile is BUILT, held on the generated tile (issue 37).

Each is an expected failure with its entry in the one list (spec/open.toml) while the tile
is not built as the brief states, so `make release` refuses and CI prints it; each check is
also run on a block that IS built that way, so the check can pass (it is not the reason
the expected failure fails) and can fail (the landed tile).

  Blocks 2  "Vnsh and Vpsh source-shift generators, built on nfet_03v3_nvt followers":
            every follower of the shift generator's two outputs (a MOS whose SOURCE is the
            output and whose drain is not) is nfet_03v3_nvt.
  Layout    "unit-transistor arrays with dummies": every unit array of every block (a
            device written as m > 1 equal units, drawn as a row of units) has tied-off
            dummies of its own unit (every terminal on one net) in its block, two or more
            (both ends of a row).
  Layout    "a common-centroid splitter": the tile's splitter draws every ladder unit on
            one common-centroid grid (its layout hints; blockgen draws the grid from them).
  Layout    "The integrator node is enclosed by a guard ring held at the shift voltage":
            the tile's guard ring around iin is on a shift generator's output, vnsh or
            vpsh (the tile draws it on vrefp, the level the OTA holds iin at).

The tile is taken at the issue's options and at others (other taps, another shift), so
a change made for one parameter set alone does not pass.
"""
from __future__ import annotations

from collections import defaultdict

import pytest

from vufemtoamp.blocks.shift import ShiftGen
from vufemtoamp.blocks.splitter import Splitter
from vufemtoamp.blocks.tile.block import WIRING, Tile
from vufemtoamp.devices import Mos
from vufemtoamp.layout.netlist import flat_devices
from vufemtoamp.params import TileParams

# the options (gen tile --vdd 1.2 --shift 0.4 --taps 8 ...) and others
PARAMS = {
    "issue": TileParams(),
    "taps4": TileParams(taps=4),
    "shift350": TileParams(shift_v=0.35),
}
NVT = "nfet_03v3_nvt"
SHIFT_OUTPUTS = ("vnsh", "vpsh")        # the source-shift generators' outputs


def _tile_devices(p: TileParams):
    t = Tile(params=p)
    return flat_devices(t.spice(), t.cell)


def _followers(devs, outputs=SHIFT_OUTPUTS, prefix=""):
    """output -> the MOS devices that follow onto it (source on it, drain elsewhere)."""
    out = {o: [] for o in outputs}
    for d in devs:
        if d.mos is None or not d.name.startswith(prefix):
            continue
        n = d.net
        if n["s"] in out and n["d"] != n["s"]:
            out[n["s"]].append(d)
    return out


def _nvt_follower_faults(devs, prefix="") -> list[str]:
    fol = _followers(devs, prefix=prefix)
    bad = [f"{o}: no follower" for o, ds in fol.items() if not ds]
    bad += [f"{o}: follower {d.name} is {d.model}" for o, ds in fol.items() for d in ds
            if d.model != NVT]
    return bad


def _unit_arrays(devs) -> dict[tuple, list]:
    """(block, group, unit) -> its units, for every group of >= 2 equal units that are not
    dummies (unit: block, model, w, l, nf)."""
    units = defaultdict(list)
    for d in devs:
        if d.mos is not None and not d.dummy:
            units[(_block(d), d.group, _unit(d))].append(d)
    return {k: ds for k, ds in units.items() if len(ds) >= 2}


def _block(d) -> str:
    return d.name.split("/")[0] if "/" in d.name else ""


def _unit(d) -> tuple:
    return (_block(d), d.model, d.mos.w, d.mos.l, d.mos.nf)


def _arrays_without_dummies(devs) -> list[str]:
    """Unit arrays whose block has fewer than two tied-off dummies of the same unit."""
    dummies = defaultdict(int)
    for d in devs:
        if d.mos is not None and d.dummy:
            dummies[_unit(d)] += 1
    return [f"{group}: {len(ds)} units of {key[1]} {key[2]}/{key[3]}, {dummies[key]} dummies"
            for (blk, group, key), ds in sorted(_unit_arrays(devs).items(),
                                                key=lambda kv: kv[0][:2])
            if dummies[key] < 2]


def _centroid_faults(spl: Splitter) -> list[str]:
    cs = spl.layout_hints().centroid
    if not cs:
        return [f"{spl.cell}: no common-centroid grid (plain rows)"]
    drawn = {g for c in cs for g in c.groups}
    missing = [g for g in spl.ladder_groups() if g not in drawn]
    return [f"{spl.cell}: ladder groups off the grid: {missing}"] if missing else []


# --- the tile as generated: expected to fail while it is not built as the brief states ---

@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list vnsh_nvt_followers: Vnsh is an LVT flipped follower")
@pytest.mark.parametrize("case", list(PARAMS))
def test_vnsh_and_vpsh_are_built_on_nvt_followers(case):
    bad = _nvt_follower_faults(_tile_devices(PARAMS[case]), prefix=WIRING["shift"][0] + "/")
    assert not bad, bad


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list unit_arrays_dummies: no dummy device in the tile")
@pytest.mark.parametrize("case", list(PARAMS))
def test_every_unit_array_has_dummies(case):
    devs = _tile_devices(PARAMS[case])
    assert len(_unit_arrays(devs)) >= 10     # the check has arrays to hold
    bad = _arrays_without_dummies(devs)
    assert not bad, bad


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list splitter_common_centroid: the tile's splitter is plain")
@pytest.mark.parametrize("case", list(PARAMS))
def test_the_tiles_splitter_is_common_centroid(case):
    spl = Tile(params=PARAMS[case]).blocks()["splitter"]
    bad = _centroid_faults(spl)
    assert not bad, bad


@pytest.mark.xfail(raises=AssertionError, strict=True,
                   reason="open list guard_ring_shift_voltage: the ring is on vrefp")
@pytest.mark.parametrize("case", list(PARAMS))
def test_the_integrator_guard_ring_is_held_at_the_shift_voltage(case):
    node, ring = Tile(params=PARAMS[case]).layout_hints().guard
    assert node == "iin"
    assert ring in SHIFT_OUTPUTS, f"the ring around iin is on {ring}"


# --- the checks themselves: each passes on a block built as the brief states, and names
# what the landed tile lacks ---

def test_the_nvt_follower_check_passes_an_nvt_pair_and_names_the_lvt_one():
    built = ShiftGen(pair=Mos(NVT, 4.0, 0.9))
    assert _nvt_follower_faults(flat_devices(built.spice(), built.cell)) == []
    landed = ShiftGen()
    bad = _nvt_follower_faults(flat_devices(landed.spice(), landed.cell))
    assert bad == ["vnsh: follower XMFN is nfet_01v8_lvt"]
    # a tile whose Vpsh follower were LVT is caught on vpsh too
    lvt_p = ShiftGen(pair=Mos(NVT, 4.0, 0.9), nvt=Mos("nfet_01v8_lvt", 1.0, 0.9))
    bad = _nvt_follower_faults(flat_devices(lvt_p.spice(), lvt_p.cell))
    assert bad and all(b.startswith("vpsh:") for b in bad)


def test_the_dummy_check_passes_the_centroid_splitter_ladder_and_names_the_plain_one():
    spl = Splitter(centroid=True, dummies=True)
    devs = flat_devices(spl.spice(), spl.cell)
    assert sum(d.dummy for d in devs) == spl.n_dummies() >= 2
    ladder = set(spl.ladder_groups())
    assert [b for b in _arrays_without_dummies(devs) if b.split(":")[0] in ladder] == []
    plain = Splitter()
    bad = _arrays_without_dummies(flat_devices(plain.spice(), plain.cell))
    assert {b.split(":")[0] for b in bad} >= {"Min", *(f"Ma{k}" for k in range(plain.taps))}


def test_the_centroid_check_passes_the_centroid_splitter_and_names_the_plain_one():
    assert _centroid_faults(Splitter(centroid=True, dummies=True)) == []
    assert _centroid_faults(Splitter(centroid=True)) == []
    assert _centroid_faults(Splitter()) == ["vfa_splitter_r10t8: no common-centroid grid "
                                            "(plain rows)"]


def test_the_guard_ring_net_is_a_tile_net_the_shift_generator_drives():
    """The ring's net is vrefp, an output of the shift generator block (its divider tap),
    not one of its two shift outputs: what the expected failure above names."""
    for p in PARAMS.values():
        t = Tile(params=p)
        node, ring = t.layout_hints().guard
        assert (node, ring) == ("iin", "vrefp")
        sh = t.blocks()["shift"]
        assert ring in sh.pins and ring not in SHIFT_OUTPUTS
        assert sh.directions[ring] == "OUTPUT"
