import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from retrace_rc.paths import correlate, flow
from retrace_rc.paths import states as side_states
from retrace_rc.paths.decks import SAMPLES, DeckBuilder, job
from retrace_rc.paths.reports import load_report, read_checks, read_dcalc
from retrace_rc.paths.sta import stage_rows
from retrace_rc.project import bounds as project_bounds
from retrace_rc.spice import pool as spice_pool
from retrace_rc.spice.pool import Pool

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NUMBER = 9                         # slice 2's register to q[2], one flip-flop and the clock network


@pytest.fixture(scope="module")
def design(datapath_design):
    return datapath_design


@pytest.fixture(scope="module")
def timed():
    log = load_report(CASES / "sta" / "datapath_tt_dmp_ceff_elmore.log")
    paths = read_checks(log)
    return paths, stage_rows(paths, read_dcalc(log))


def _correlation(design, timed, pool):
    """Path 9 alone, its one cell stage tied to the only state its arc allows."""
    paths, rows = timed
    path = paths[NUMBER - 1]
    [stage] = side_states.cell_stages(path, design.netlist.instances)
    [state] = side_states.allowed_states(stage)
    choices = {stage.key: side_states.Choice(stage, (state,), state, ())}
    deck = DeckBuilder(design, path, NUMBER, {stage.key: state}, flow.step_ns()).build()
    [run] = pool.run([job(deck, "tt")])
    result = flow.path_result(design, NUMBER, path, deck, run, rows)
    return flow.Correlation("tt", flow.CALCULATOR, Path("lib"), Path("spef"), "", [path], rows, choices, [deck],
                            [result], step_ns=flow.step_ns()), run


def test_the_stage_alone_replays_from_a_warm_cache_with_no_path_deck_simulated(design, timed, tmp_path,
                                                                              monkeypatch):
    # PRIME
    cache = tmp_path / "cache"
    _, first = _correlation(design, timed, Pool(cache, tmp_path / "runs", jobs=1))
    assert not first.cached
    [entry] = [json.loads(path.read_text()) for path in cache.glob("*.json")]
    [point] = entry["points"]
    assert sum(name.startswith("wv0_") for name in point) == SAMPLES

    # REPLAY
    simulated = []
    real = spice_pool.simulate

    def stage_decks_only(name, *args):
        simulated.append(name)
        if not name.startswith(f"paths.tt.path{NUMBER}.stage"):
            raise AssertionError(f"{name} was simulated again")
        return real(name, *args)

    monkeypatch.setattr(spice_pool, "simulate", stage_decks_only)
    pool = Pool(cache, tmp_path / "runs", executor=ThreadPoolExecutor(2))
    correlation, again = _correlation(design, timed, pool)
    assert again.cached and simulated == []
    alone = flow.run_standalone(design, correlation, pool, "tt")
    assert sorted(simulated) == [f"paths.tt.path{NUMBER}.stage", f"paths.tt.path{NUMBER}.stage_pwl"]

    # CLK to Q of the register and the wire on to q[2], as in the path deck
    assert (alone.start, alone.end, alone.sink) == ("slice[2].later_bit.register/CLK",
                                                     "slice[2].later_bit.register/Q", "q[2]")
    [wave] = correlation.results[0].waveforms.values()
    assert correlate.replay_problems(wave, design.header, design.vdd, 0.1) == []
    assert 40 < alone.samples <= SAMPLES
    assert flow.standalone_misses(alone, project_bounds())["pwl"] == []
    # the ramp misses the PWL replay's own bound, which is what the ramp costs this stage
    assert abs(alone.ramp_delay_ns - alone.path_delay_ns) > abs(alone.pwl_delay_ns - alone.path_delay_ns) + 1e-3
