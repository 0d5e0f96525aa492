"""The runner against the real kit: options that can mask femtoamps are set and recorded."""
from importlib.resources import files
from pathlib import Path

import pytest

from vufemtoamp import Mos
from vufemtoamp.sim import runner

DECK = files("vufemtoamp.sim") / "decks" / "junction_leak.sp"


def _leak_jobs(gmins, temps):
    dev = "\n".join(Mos("nfet_01v8_lvt", 1.0, 4.0).instance("M1", "d", "g", "s", "0"))
    jobs = []
    for gmin in gmins:
        for t in temps:
            opts = runner.SimOptions(gmin=gmin)
            vals = runner.common_values("tt", t, opts) | dict(
                vd=0.6, vs=0.0, vg=-0.4, vgs=0.4, device=dev)
            jobs.append(runner.Job(f"leak_g{gmin:g}_t{t:g}", runner.render(DECK.read_text(), **vals),
                                   "tt", t))
    return jobs


def test_junction_leak_is_real(tmp_path):
    res = runner.run(_leak_jobs([1e-18, 1e-19], [27.0, 85.0]), tmp_path, progress=False)
    assert all(r.ok for r in res), [r.error for r in res]
    i = {r.job.name: r.measures["idrain"] for r in res}
    cold, colder = i["leak_g1e-18_t27"], i["leak_g1e-19_t27"]
    hot = i["leak_g1e-18_t85"]
    # a real reverse-biased junction: femtoamps at 27 C ...
    assert 0.1e-15 < cold < 50e-15, cold
    # ... that do not move when gmin drops a decade (gmin would add 0.6 V * gmin) ...
    assert cold == pytest.approx(colder, rel=0.01)
    # ... and grow by orders of magnitude with temperature.
    assert hot > 30 * cold, (cold, hot)


def test_default_gmin_would_mask(tmp_path):
    """ngspice's default gmin (1e-12 S) puts a false floor on the same node."""
    res = runner.run(_leak_jobs([1e-12, 1e-18], [27.0]), tmp_path, progress=False)
    masked, real = (r.measures["idrain"] for r in res)
    assert masked > 10 * real


def test_options_line_and_record():
    o = runner.SimOptions(seed=7)
    assert "gmin=1e-18" in o.line() and "seed=7" in o.line() and "abstol=1e-18" in o.line()
    assert o.record()["gmin"] == 1e-18


def test_render_refuses_missing_placeholder():
    with pytest.raises(KeyError):
        runner.render("V1 a 0 ${vdd}\n")


def test_mc_same_seed_same_numbers(tmp_path):
    tpl = """* mc
.lib ${lib} ${section}
${options}
.temp ${temp}
Vd d 0 0.6
Vg g 0 0.3
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
op
let id = -i(Vd)
echo "@@ id $$&id"
.endc
.end
"""
    a = runner.run(runner.mc_jobs("a", tpl, 3, seed=11), tmp_path / "a", progress=False)
    b = runner.run(runner.mc_jobs("a", tpl, 3, seed=11), tmp_path / "b", progress=False)
    c = runner.run(runner.mc_jobs("a", tpl, 3, seed=12), tmp_path / "c", progress=False)
    va = [r.measures["id"] for r in a]
    assert va == [r.measures["id"] for r in b]
    assert len(set(va)) == 3                        # mismatch differs run to run
    assert va[1:] == [r.measures["id"] for r in c][:2]  # run k uses seed + k


def test_singular_matrix_during_the_op_search_is_an_error_only_when_nothing_recovers():
    from vufemtoamp.sim.runner import SimResult, Job
    recovered = ("Note: Starting source stepping\nWarning: singular matrix:  check node x.r31\n"
                 "Warning: source stepping failed\nNote: Transient op started\n"
                 "Note: Transient op finished successfully\n")
    failed = "Warning: singular matrix:  check node x.r31\nNote: Transient op failed\n"

    def res(log):
        return SimResult(Job("j", ""), Path("."), 0, 1.0, {}, log)
    assert res(recovered).ok
    # KLU's form (tile power, ss 27 C): dynamic gmin stepping right after the warning
    klu = ("Warning: singular matrix:  check node xdut.xsh.r19\n"
           "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert res(klu).ok
    assert not res(failed).ok and "singular matrix" in res(failed).error
    assert not res("Warning: singular matrix:  check node a\n").ok


def test_a_power_overflow_on_a_newton_step_is_an_error_only_when_nothing_recovers():
    """mc tile, tt_mm draws (seeds 13, 15, 18..20): the kit's poly-resistor body B-source
    overflows x^2 on a Newton step of the op search; gmin stepping then converges."""
    from vufemtoamp.sim.runner import SimResult, Job
    err = ("Error: 3.51018e+236, 2 out of range for ^\n"
           "    in line b.xdut.xsh.xrd_9.x0.brbody\n")

    def res(log):
        return SimResult(Job("j", ""), Path("."), 0, 1.0, {}, log)
    assert res(err + "Note: Starting dynamic gmin stepping\n"
                      "Note: Dynamic gmin stepping completed\n").ok
    assert not res(err).ok and "out of range" in res(err).error
    assert not res(err + "Note: Transient op failed\n").ok


def test_a_deck_that_does_not_run_at_its_jobs_temperature_fails(tmp_path):
    """Issue 50: the floor deck without its `.temp` line ran at ngspice's default 27 C and
    its "85 C" figure was the 27 C one.  The runner reads ngspice's own report of each
    analysis ("Doing analysis at TEMP = ..."): a job whose deck ran at another temperature
    is an error, on each side (the line missing, or a temperature other than the job's)."""
    real = DECK.read_text()
    assert real.count(".temp ${temp}") == 1
    cases = {"kept": real, "dropped": real.replace(".temp ${temp}", ""),
             "other": real.replace(".temp ${temp}", ".temp 84")}
    dev = "\n".join(Mos("nfet_01v8_lvt", 1.0, 4.0).instance("M1", "d", "g", "s", "0"))
    jobs = []
    for name, text in cases.items():
        vals = runner.common_values("tt", 85.0, runner.SimOptions()) | dict(
            vd=0.6, vs=0.0, vg=-0.4, vgs=0.4, device=dev)
        jobs.append(runner.Job(name, runner.render(text, **vals), "tt", 85.0))
    res = {r.job.name: r for r in runner.run(jobs, tmp_path, progress=False)}
    assert res["kept"].ok and "TEMP = 85.0" in res["kept"].log, res["kept"].error
    for name, ran in (("dropped", "27"), ("other", "84")):
        assert res[name].returncode == 0 and "idrain" in res[name].measures   # it did run
        assert not res[name].ok, name
        assert f"ran at {ran} C, not the job's 85 C" in res[name].error, res[name].error
    with pytest.raises(RuntimeError, match="dropped: ran at 27 C"):
        runner.run_checked([jobs[1]], tmp_path / "checked", progress=False)
