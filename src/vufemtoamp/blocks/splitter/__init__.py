"""Ratio-10 current splitter with a 3-bit tap select (brief block 3)."""
from pathlib import Path

from ... import registry
from . import bench, derive
from .block import Splitter, from_params

ENTRY = registry.Entry(
    name="splitter", order=30, factory=from_params, cls=Splitter,
    summary="ratio-10 current splitter, 3-bit one-hot tap select",
    bench=bench.bench, mc=bench.mc, mc_summary=bench.mc_summary, post_layout=bench.post_layout,
    # femtoamp DC: the R+C network (milliohm resistors) is below double precision
    extraction="c",
    plots=(("splitter_taps", "Splitter: Iout versus tap, one line per corner/temperature, "
                             "floor drawn"),
           ("splitter_mc", "Splitter step ratios, Monte Carlo")),
    spec=Path(__file__).with_name("spec.toml"),
    derive={"splitter_ratio": derive.splitter_ratio})
