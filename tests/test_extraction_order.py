"""One layout, one post netlist; and the quiet post bench runs in any element order.

Issue 38's submission failed the project's CI where it had passed here: Magic writes a C
extraction's coupling capacitors in a different order (and under other names) on each
run, ngspice's round-off follows the element order, and the modulator's input-open ramp
(post, tt 27 C) stopped with "Timestep too small" on that run's order.  Two mends, one test
each: bench_netlist writes the capacitors in one canonical order (the same layout gives the
same bytes on every run and machine), and the quiet benches release their reset over
QUIET_RELEASE_S, so that the ramp runs in any order (released over 1 ns it failed on
capacitor orders 0 and 22 of the 24 below; over 1 us, on none of 96)."""
import random
import re

import pytest

from vufemtoamp.blocks.modulator import Modulator
from vufemtoamp.blocks.modulator import post
from vufemtoamp.blocks.modulator.common import Bias
from vufemtoamp.sim import runner
from vufemtoamp.signoff import extract

CAP = re.compile(r"^C\S*\s")


def _shuffled(lines: list[str], seed: int) -> list[str]:
    """The same netlist with its capacitor lines in another order (fixed seed)."""
    at = [i for i, ln in enumerate(lines) if CAP.match(ln)]
    caps = [lines[i] for i in at]
    random.Random(seed).shuffle(caps)
    out = list(lines)
    for i, ln in zip(at, caps):
        out[i] = ln
    return out


def test_canonical_caps_undoes_order_names_and_orientation():
    lines = [".subckt x a b c", "X0 a b c c sky130_fd_pr__nfet_01v8 w=1 l=1",
             "C0 b a 0.5f", "C1 c a 1.25f", "C2 a b 0.25f", "C3 b c 0", "C4 vss c 20.1f",
             ".ends"]
    ref = extract.canonical_caps(lines)
    assert ref[:2] == lines[:2] and ref[-1] == ".ends"
    assert ref[2:7] == ["C0 a b 0.25f", "C1 a b 0.5f", "C2 a c 1.25f", "C3 b c 0",
                        "C4 c vss 20.1f"]
    for seed in range(6):
        other = _shuffled(lines, seed)
        rnd = random.Random(100 + seed)
        renamed = []
        for ln in other:                       # other names, nodes swapped at random
            if CAP.match(ln):
                _, a, b, v = ln.split()
                a, b = (b, a) if rnd.random() < 0.5 else (a, b)
                ln = f"C{rnd.randrange(1000)} {a} {b} {v}"
            renamed.append(ln)
        assert extract.canonical_caps(renamed) == ref
    # a capacitor's value or nodes are kept: a changed one changes the netlist
    moved = list(lines)
    moved[3] = "C1 c a 1.5f"
    assert extract.canonical_caps(moved) != ref


@pytest.fixture(scope="module")
def modulator_c(tmp_path_factory):
    """The modulator's layout, C-extracted by Magic three times (three processes)."""
    root = tmp_path_factory.mktemp("order")
    mod = Modulator()
    gds = mod.gds(root / f"{mod.cell}.gds")
    nets = []
    for k in range(3):
        ext = extract.run_magic(gds, mod.cell, root / f"c{k}", "c")
        nets.append(extract.bench_netlist(ext, mod.pins))
    return root, nets


def test_one_layout_gives_one_post_netlist(modulator_c):
    """Three extractions of one GDS: the same bench netlist, byte for byte (Magic's own
    three outputs list the same capacitors in three orders nearly every time: four of
    four differed when this was found; the test does not rely on that)."""
    _, nets = modulator_c
    texts = [n.read_bytes() for n in nets]
    assert texts[0] == texts[1] == texts[2]
    n_c = sum(1 for ln in texts[0].decode().splitlines() if CAP.match(ln))
    assert n_c > 300                       # the coupling capacitors are there (607)


def test_post_ramp_runs_in_any_capacitor_order(modulator_c):
    """The modulator's post ramp (tt 27 C) on its C extraction with the capacitors in 24
    orders: every run ends, and they read one drift (the figure is Cint x dvo / 18 ms:
    0.2 uV there is 2 aA)."""
    root, nets = modulator_c
    base = nets[0].read_text().splitlines()
    mod, bias = Modulator(), Bias()
    jobs = []
    for seed in range(24):
        net = root / f"shuffled_{seed}.spice"
        net.write_text("\n".join(_shuffled(base, seed)) + "\n")
        job = post.ramp_job(mod, bias, extract.View("post", net).include(), "post", "tt", 27.0)
        jobs.append(runner.Job(f"{job.name}_order{seed}", job.deck, job.corner, job.temp_c))
    res = runner.run(jobs, root / "sim", progress=False)
    bad = [f"{r.job.name}: {r.error}" for r in res if not r.ok]
    assert not bad, bad
    dvo = [r.measures["dvo_uv"] for r in res]
    assert max(dvo) - min(dvo) <= 0.2, dvo
    # the reset opens over 1 us (over 1 ns, orders 0 and 22 failed)
    t_hold, t_open = map(float, re.search(r"Vrst rst 0 PWL\(0 1 (\S+) 1 (\S+) 0\)",
                                          jobs[0].deck).groups())
    assert t_open - t_hold == pytest.approx(1e-6, rel=1e-6)
