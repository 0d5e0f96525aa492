"""Gate-shifted sub-pA NMOS and PMOS mirror pair (brief block 4)."""
from ... import registry
from . import bench
from .block import MirrorPair, from_params

ENTRY = registry.Entry(
    name="mirror", order=40, factory=from_params, cls=MirrorPair,
    summary="gate-shifted sub-pA NMOS/PMOS mirror pair (paper Fig. 14)",
    bench=bench.bench, mc=bench.mc, mc_summary=bench.mc_summary, post_layout=bench.post_layout,
    plots=(("mirror", "Gate-shifted versus conventional mirror"),
           ("mirror_mc", "Mirror gain, Monte Carlo")))
