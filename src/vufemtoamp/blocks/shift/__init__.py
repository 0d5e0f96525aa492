"""Vnsh / Vpsh source-shift generators and the reference top vrefp (brief block 2)."""
from ... import registry
from . import bench
from .block import ShiftGen, from_params

ENTRY = registry.Entry(
    name="shift", order=20, factory=from_params, cls=ShiftGen,
    summary="Vnsh / Vpsh / vrefp shift generators on nvt followers",
    bench=bench.bench, mc=bench.mc, mc_summary=bench.mc_summary, post_layout=bench.post_layout,
    plots=(("shift_vs_load", "Vnsh and Vpsh versus load current"),))
