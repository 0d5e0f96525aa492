"""The tile: the five blocks on the tile's nets and the tile's own glue (brief release 1)."""
from pathlib import Path

from ... import registry
from . import bench, derive, mc, plots, sheet, signoff
from .block import Tile, from_params

ENTRY = registry.Entry(
    name="tile", order=90, factory=from_params, cls=Tile,
    summary="the five-block tile beside the input pads",
    bench=bench.bench, bench_options=("iin", "cycles"), post_layout=bench.post_layout,
    mc=mc.mc, mc_summary=mc.mc_summary,
    signoff=signoff.signoff_tile, gen=sheet.gen_tile, derived_plots=plots.derived_plots,
    plots=(("tile_bitstreams", "Whole-tile transients: bitstreams"),
           ("vref_vs_temp", "The tile's own Vref versus temperature, one line per corner"),
           ("full_scale_vs_temp", "Full scale of the whole tile versus temperature per corner "
                                  "(pre-layout lines, post-layout points)"),
           ("tile_nonlinearity", "Nonlinearity on the whole tile after the one-point "
                                 "calibration at 1 nA: the behavioural loop on the tile's "
                                 "packet line per point (lines) and the transistor level's own "
                                 "reading at 0.9 FS (crosses)"),
           ("power_by_block", "Supply power by block"),
           ("layout", "Layout"),
           ("lef_footprint", "LEF footprint and pinout")),
    spec=Path(__file__).with_name("spec.toml"),
    derive={"power": derive.power, "area": derive.area, "cal_path_gain": derive.cal_path_gain,
            "full_scale": derive.full_scale, "end_to_end_error": derive.end_to_end_error})
