"""Inversion-level specific-current extractor (brief block 1)."""
from pathlib import Path

from ... import registry
from . import bench, derive
from .block import Extractor, from_params

ENTRY = registry.Entry(
    name="extractor", order=10, factory=from_params, cls=Extractor,
    summary="specific-current extractor: IREF at i_f = 16",
    bench=bench.bench, mc=bench.mc, mc_summary=bench.mc_summary, post_layout=bench.post_layout,
    plots=(("extractor_iref_vs_temp",
            "Extractor output current versus temperature, one line per corner"),),
    spec=Path(__file__).with_name("spec.toml"),
    derive={"extractor_spread": derive.extractor_spread})
