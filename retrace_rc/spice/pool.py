import concurrent.futures
import functools
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from retrace_rc.spice.cache import Cache, deck_key
from retrace_rc.spice.measure import PARSER_VERSION, MeasureError, parse_points

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ABORT_REASON = "simulation aborted"
ABORT_TIME = re.compile(r"time = ([-+0-9.eE]+)")
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)", re.MULTILINE)


def aborted_at_a_stop(reason: str, text: str) -> bool:
    """Whether ngspice aborted a transient within one print step of the stop time of a transient of the deck."""
    found = ABORT_TIME.search(reason)
    if ABORT_REASON not in reason or found is None:
        return False
    from retrace_rc.cells.extract import spice_number

    try:
        time_s = float(found.group(1))
        runs = [(spice_number(step), spice_number(stop)) for step, stop in TRAN.findall(text)]
    except ValueError:
        return False
    return any(abs(time_s - stop) <= step for step, stop in runs)
TAIL_LINES = 40


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    may_fail: frozenset[str] = frozenset()
    cost_s: float = 0.0            # estimated ngspice time; orders the queue and is not part of the key
    # the deck with every transient run one print step past its stop, for a transient that ngspice aborts at its
    # last time point; not part of the key
    retry_text: str | None = None


@dataclass
class Result:
    deck: str
    key: str
    points: list[dict]
    log_tail: str
    cached: bool
    seconds: float
    retried: bool = False          # run again one print step longer after an abort at a transient's stop


class SimulationError(Exception):
    def __init__(self, deck: str, run_folder: str, log_tail: str, reason: str, seconds: float = 0.0):
        super().__init__(deck, run_folder, log_tail, reason)
        self.deck = deck
        self.run_folder = run_folder
        self.log_tail = log_tail
        self.reason = reason
        self.seconds = seconds

    def __str__(self):
        return f"deck {self.deck} in {self.run_folder}: {self.reason}\n--- log tail ---\n{self.log_tail}"


@functools.cache
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError("ngspice -v", os.getcwd(), "", f"ngspice cannot be run: {error}") from error
    for line in done.stdout.splitlines():
        line = line.strip("* \t")
        if line.startswith("ngspice-"):
            return line
    raise SimulationError("ngspice -v", os.getcwd(), done.stdout[-2000:], "no ngspice version line")


def _tail(text: str) -> str:
    return "\n".join(text.splitlines()[-TAIL_LINES:])


def _clear(folder: Path) -> None:
    for path in folder.iterdir():
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()


def simulate(name: str, text: str, may_fail: frozenset[str], folder: str, timeout_s: float) -> dict:
    """Run one deck with ngspice in its own folder and return its points, log tail and seconds."""
    run_folder = Path(folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    _clear(run_folder)
    (run_folder / "deck.sp").write_text(text)
    (run_folder / ".spiceinit").write_text(SPICEINIT)
    log = run_folder / "ngspice.out"

    # RUN
    start = time.perf_counter()
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(name, folder, _tail(log.read_text(errors="replace")),
                              f"killed after the safety time-out of {timeout_s} s") from None
    except OSError as error:
        raise SimulationError(name, folder, "", f"ngspice cannot be run: {error}") from error
    seconds = time.perf_counter() - start

    # PARSE
    log_text = log.read_text(errors="replace")
    tail = _tail(log_text)
    if done.returncode != 0:
        raise SimulationError(name, folder, tail, f"ngspice exited with status {done.returncode}")
    try:
        points = parse_points(log_text, may_fail)
    except MeasureError as error:
        raise SimulationError(name, folder, tail, str(error), seconds) from None

    # Files of a failed run stay for inspection, so only a good run clears its folder.
    _clear(run_folder)
    return {"points": points, "log_tail": tail, "seconds": seconds}


class Pool:
    def __init__(self, cache_dir: Path, run_dir: Path, jobs: int | None = None,
                 executor: concurrent.futures.Executor | None = None, timeout_s: float = 3600):
        if jobs is not None and jobs < 1:
            raise ValueError(f"jobs must be at least 1, not {jobs}")
        self.cache = Cache(Path(cache_dir))
        self.run_dir = Path(run_dir).resolve()
        self.jobs = jobs or os.cpu_count() or 1
        self.executor = executor
        self.timeout_s = timeout_s

    def run(self, decks: list[Deck]) -> list[Result]:
        version = ngspice_version()

        # Every worker folder sits in run_dir, so a relative path reaches the same file from each.
        key_dir = self.run_dir / "worker-0"
        keys = [deck_key(deck.text, key_dir, SPICEINIT, version, deck.may_fail) for deck in decks]

        # CACHE HITS
        results: list[Result | None] = [None] * len(decks)
        waiting: dict[str, list[int]] = {}
        for index, (deck, key) in enumerate(zip(decks, keys)):
            entry = self.cache.get(key)
            if entry is not None:
                results[index] = Result(deck.name, key, entry["points"], entry["log_tail"], True, 0.0,
                                        bool(entry.get("run_one_step_longer", False)))
                _progress(deck.name, "cached")
            else:
                waiting.setdefault(key, []).append(index)

        if waiting:
            if self.executor is not None:
                self._run_misses(decks, waiting, results, version, self.executor)
            else:
                with concurrent.futures.ProcessPoolExecutor(self.jobs) as executor:
                    self._run_misses(decks, waiting, results, version, executor)
        return results

    def _run_misses(self, decks, waiting, results, version, executor) -> None:
        # longest first, so the last decks to finish are short ones
        queue = sorted(waiting, key=lambda key: -decks[waiting[key][0]].cost_s)
        # Two pools at once (a characterisation beside a wire study) must never share a folder.
        folders = [str(self.run_dir / f"{os.getpid()}-worker-{number}") for number in range(self.jobs)]
        running = {}
        failure = None
        retried = {}                   # key to the seconds of the aborted run

        # A folder is handed to one deck at a time and comes back when that deck ends.
        while queue or running:
            while queue and folders and failure is None:
                key = queue.pop(0)
                deck = decks[waiting[key][0]]
                folder = folders.pop(0)
                future = executor.submit(simulate, deck.name, deck.text, deck.may_fail, folder, self.timeout_s)
                running[future] = (key, folder)
            if not running:
                break

            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                key, folder = running.pop(future)
                deck = decks[waiting[key][0]]
                try:
                    outcome = future.result()
                except SimulationError as error:
                    if deck.retry_text is not None and key not in retried and aborted_at_a_stop(error.reason,
                                                                                                deck.text):
                        # the same folder runs the deck again at once, so its failed files are replaced
                        retried[key] = error.seconds
                        _progress(deck.name, "aborted; run again one print step longer")
                        future = executor.submit(simulate, deck.name, deck.retry_text, deck.may_fail, folder,
                                                 self.timeout_s)
                        running[future] = (key, folder)
                        continue
                    folders.append(folder)
                    _progress(deck.name, "failed")
                    failure = failure or error
                    continue
                except Exception as error:
                    folders.append(folder)
                    _progress(deck.name, "failed")
                    failure = failure or SimulationError(deck.name, folder, "", f"worker crashed: {error!r}")
                    continue
                folders.append(folder)

                self.cache.put(key, {"key": key, "deck": deck.name, "points": outcome["points"],
                                     "log_tail": outcome["log_tail"], "ngspice": version,
                                     "parser": PARSER_VERSION, "run_one_step_longer": key in retried})
                _progress(deck.name, f"{outcome['seconds']:.2f} s")
                for index in waiting[key]:
                    points = [dict(point) for point in outcome["points"]]
                    results[index] = Result(decks[index].name, key, points, outcome["log_tail"],
                                            False, outcome["seconds"] + retried.get(key, 0.0), key in retried)

        if failure is not None:
            raise failure


def _progress(name: str, status: str) -> None:
    print(f"deck {name}: {status}", file=sys.stderr, flush=True)
