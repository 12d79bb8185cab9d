import os
import threading
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

import pytest

from retrace_rc.spice.pool import Deck, Pool, SimulationError, ngspice_version

CIRCUIT = """v1 a 0 pulse(0 1 0.1n 0.1n 0.1n 5n 10n)
r1 a b 1k
c1 b 0 {load}
"""


def rc_deck(name: str, load: str = "1p", late: str = "0.5", ending: str = "") -> Deck:
    text = f"""RC step {name}
{CIRCUIT.format(load=load)}.control
tran 1p 3n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
meas tran late trig v(a) val={late} rise=1 targ v(b) val=0.5 rise=1
echo "point id=0 delay=$&delay late=$&late"
{ending}.endc
.end
"""
    return Deck(name, text)


def entries(pool_dir):
    return sorted((pool_dir / "cache").glob("*.json")) if (pool_dir / "cache").exists() else []


class CountingExecutor(ThreadPoolExecutor):
    """Counts submissions and checks that no two running decks share a folder."""

    def __init__(self, workers):
        super().__init__(workers)
        self.submitted = 0
        self.active = set()
        self.shared = []
        self.lock = threading.Lock()

    def submit(self, function, *args, **kwargs):
        folder = args[3]
        with self.lock:
            self.submitted += 1
            if folder in self.active:
                self.shared.append(folder)
            self.active.add(folder)
        return super().submit(self._call, folder, function, *args, **kwargs)

    def _call(self, folder, function, *args, **kwargs):
        try:
            return function(*args, **kwargs)
        finally:
            with self.lock:
                self.active.discard(folder)


def test_version_line():
    assert ngspice_version().startswith("ngspice-")


def test_second_run_comes_from_cache(tmp_path, capsys):
    pool = Pool(tmp_path / "cache", tmp_path / "run", jobs=2)
    first = pool.run([rc_deck("rc_step")])
    second = pool.run([rc_deck("rc_step")])

    assert not first[0].cached and second[0].cached
    assert first[0].points == second[0].points
    assert first[0].points[0]["delay"] == pytest.approx(6.93564e-10, rel=1e-5, abs=0)
    assert len(entries(tmp_path)) == 1
    assert [path for path in (tmp_path / "run").rglob("*") if path.is_file()] == []
    assert "deck rc_step: cached" in capsys.readouterr().err


def test_listed_failure_is_none_and_cached(tmp_path):
    deck = rc_deck("rc_late", late="5")
    listed = Deck(deck.name, deck.text, frozenset({"late"}))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    first = pool.run([listed])
    second = pool.run([listed])

    assert first[0].points[0]["late"] is None
    assert second[0].cached and second[0].points[0]["late"] is None
    assert len(entries(tmp_path)) == 1


def test_unlisted_failure_raises_and_is_not_cached(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "run", jobs=1)
    with pytest.raises(SimulationError, match="late") as caught:
        pool.run([rc_deck("rc_late", late="5")])
    assert caught.value.deck == "rc_late"
    assert "failed!" in caught.value.log_tail
    assert caught.value.run_folder == str((tmp_path / "run" / f"{os.getpid()}-worker-0").resolve())
    assert entries(tmp_path) == []


def test_cached_listed_failure_does_not_serve_the_unlisted_deck(tmp_path):
    deck = rc_deck("rc_late", late="5")
    listed = Deck(deck.name, deck.text, frozenset({"late"}))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    assert pool.run([listed])[0].points[0]["late"] is None

    with pytest.raises(SimulationError, match="late"):
        pool.run([deck])
    assert len(entries(tmp_path)) == 1


def test_unlisted_failure_leaves_the_listed_deck_to_run(tmp_path):
    deck = rc_deck("rc_late", late="5")
    listed = Deck(deck.name, deck.text, frozenset({"late"}))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    with pytest.raises(SimulationError, match="late"):
        pool.run([deck])
    assert entries(tmp_path) == []

    result = pool.run([listed])[0]
    assert not result.cached and result.points[0]["late"] is None
    assert len(entries(tmp_path)) == 1


def test_same_text_with_and_without_listed_failure_in_one_run_raises(tmp_path):
    deck = rc_deck("rc_late", late="5")
    listed = Deck(deck.name, deck.text, frozenset({"late"}))
    pool = Pool(tmp_path / "cache", tmp_path / "run", jobs=1, executor=ThreadPoolExecutor(1))
    with pytest.raises(SimulationError, match="late"):
        pool.run([listed, deck])
    assert len(entries(tmp_path)) == 1


def test_non_zero_exit_raises_and_is_not_cached(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "run", jobs=1)
    with pytest.raises(SimulationError, match="status 3"):
        pool.run([rc_deck("rc_quit", ending="quit 3\n")])
    assert entries(tmp_path) == []


def test_hung_run_is_killed_and_not_cached(tmp_path):
    deck = rc_deck("rc_long")
    long = Deck(deck.name, deck.text.replace("tran 1p 3n", "tran 1f 1m"))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1), timeout_s=0.5)
    with pytest.raises(SimulationError, match="safety time-out"):
        pool.run([long])
    assert entries(tmp_path) == []


def test_executor_passed_in_is_used_and_folders_are_not_shared(tmp_path):
    decks = [rc_deck(f"rc_{number}", load=f"{number + 1}p") for number in range(4)]
    executor = CountingExecutor(4)
    pool = Pool(tmp_path / "cache", tmp_path / "run", jobs=2, executor=executor)
    results = pool.run(decks + [decks[0]])

    assert executor.submitted == 4
    assert executor.shared == []
    assert [result.deck for result in results] == ["rc_0", "rc_1", "rc_2", "rc_3", "rc_0"]
    delays = [result.points[0]["delay"] for result in results]
    assert delays[0] < delays[1] < delays[2] < delays[3] and delays[4] == delays[0]
    assert len(entries(tmp_path)) == 4


def test_zero_jobs_raises(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        Pool(tmp_path / "cache", tmp_path / "run", jobs=0)


def test_two_pools_on_one_run_folder_do_not_share_worker_folders(tmp_path):
    # a wire study and a characterisation may run at once from one project
    seen = []

    class Recording(ThreadPoolExecutor):
        def submit(self, function, *args, **kwargs):
            seen.append(args[3])
            return super().submit(function, *args, **kwargs)

    with Recording(1) as executor:
        Pool(tmp_path / "cache", tmp_path / "run", jobs=1, executor=executor).run([rc_deck("rc_a")])
    assert Path(seen[0]).name == f"{os.getpid()}-worker-0"
    assert Path(seen[0]).parent == (tmp_path / "run").resolve()


class OrderExecutor(ThreadPoolExecutor):
    def __init__(self):
        super().__init__(1)
        self.names = []

    def submit(self, function, *args, **kwargs):
        self.names.append(args[0])
        return super().submit(function, *args, **kwargs)


@pytest.mark.parametrize("costs", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_decks_start_longest_first_and_come_back_in_order(tmp_path, costs):
    decks = [Deck(name, rc_deck(name, load=f"{k + 1}p").text, cost_s=cost)
             for k, (name, cost) in enumerate(zip("abc", costs))]
    executor = OrderExecutor()
    results = Pool(tmp_path / "cache", tmp_path / "run", jobs=1, executor=executor).run(decks)
    assert executor.names == [deck.name for deck in sorted(decks, key=lambda deck: -deck.cost_s)]
    assert [result.deck for result in results] == ["a", "b", "c"]


def test_cost_is_not_part_of_the_key(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    first = pool.run([Deck("a", rc_deck("a").text, cost_s=1.0)])[0]
    second = pool.run([Deck("a", rc_deck("a").text, cost_s=9.0)])[0]
    assert second.cached and second.key == first.key


# A TRANSIENT ABORTED AT ITS LAST TIME POINT
ABORT = 'echo "doAnalyses: TRAN:  Timestep too small; time = 3e-09, timestep = 1.225e-24"\n'


def _with_retry(primary: Deck, retry: Deck) -> Deck:
    return Deck(primary.name, primary.text, primary.may_fail, primary.cost_s, retry.text)


def test_an_aborted_deck_runs_again_from_its_retry_text(tmp_path):
    import json

    deck = _with_retry(rc_deck("rc", ending=ABORT), rc_deck("rc", load="2p"))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    [first] = pool.run([deck])
    [second] = pool.run([deck])
    [alone] = Pool(tmp_path / "other", tmp_path / "run", executor=ThreadPoolExecutor(1)).run(
        [rc_deck("rc", load="2p")])
    assert first.points == alone.points and not first.cached and first.retried
    assert first.seconds > alone.seconds / 2
    assert second.cached and second.points == alone.points and second.retried
    assert not alone.retried
    [entry] = entries(tmp_path)
    assert json.loads(entry.read_text())["run_one_step_longer"] is True


def test_the_retry_text_is_not_part_of_the_key(tmp_path):
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    pool.run([_with_retry(rc_deck("rc"), rc_deck("rc", load="2p"))])
    assert pool.run([rc_deck("rc")])[0].cached


@pytest.mark.parametrize("retry", [None, "aborts"])
def test_an_abort_without_a_retry_or_with_a_retry_that_aborts_fails(tmp_path, retry):
    primary = rc_deck("rc", ending=ABORT)
    deck = primary if retry is None else _with_retry(primary, rc_deck("rc", load="2p", ending=ABORT))
    pool = Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1))
    with pytest.raises(SimulationError, match="simulation aborted"):
        pool.run([deck])
    assert entries(tmp_path) == []


def test_a_failure_other_than_an_abort_is_not_run_again(tmp_path):
    executor = CountingExecutor(1)
    deck = _with_retry(rc_deck("rc", late="5"), rc_deck("rc", load="2p"))
    with pytest.raises(SimulationError, match="late"):
        Pool(tmp_path / "cache", tmp_path / "run", executor=executor).run([deck])
    assert executor.submitted == 1


def test_an_abort_before_the_stop_time_is_not_run_again(tmp_path):
    early = ABORT.replace("time = 3e-09", "time = 1e-09")
    deck = _with_retry(rc_deck("rc", ending=early), rc_deck("rc", load="2p"))
    with pytest.raises(SimulationError, match="simulation aborted"):
        Pool(tmp_path / "cache", tmp_path / "run", executor=ThreadPoolExecutor(1)).run([deck])


@pytest.mark.parametrize("time, retried", [("2.998e-09", False), ("2.9995e-09", True), ("3.0005e-09", True),
                                           ("3.002e-09", False)])
def test_an_abort_is_at_the_stop_within_one_print_step(time, retried):
    from retrace_rc.spice.pool import aborted_at_a_stop

    reason = f"line 9: simulation aborted: 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 1e-24'"
    assert aborted_at_a_stop(reason, "tran 1p 3n\n") == retried
    assert not aborted_at_a_stop(reason.replace("simulation aborted", "measure failed"), "tran 1p 3n\n")
    assert not aborted_at_a_stop(reason, "no transient here\n")
