import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
REPORTS = sorted((ROOT / "reports").glob("*.md"))
MADE_BY = re.compile(r"Made by `[^`]+` at commit ([^\s.,;]+)")


def known_commit(commit):
    done = subprocess.run(["git", "rev-parse", "--verify", "--quiet", f"{commit}^{{commit}}"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode == 0


def run_problems(text, known=known_commit):
    """Every way in which a report fails to name each of its runs at a commit that this repository holds."""
    commits = MADE_BY.findall(text)
    problems = [] if commits else ["names no run"]
    if text.count("Made by `") != len(commits):
        problems.append("names a run without its commit")
    for commit in commits:
        if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
            problems.append(f"{commit!r} is not a commit")
        elif not known(commit):
            problems.append(f"commit {commit} is not in this repository")
    if "uncommitted" in text:
        problems.append("names a run with uncommitted changes")
    return problems


def test_reports_are_found():
    assert {path.name for path in REPORTS} >= {"characterisation_tt.md", "paths_tt.md", "wires.md"}


@pytest.mark.parametrize("path", REPORTS, ids=[path.name for path in REPORTS])
def test_every_committed_report_names_its_runs_at_a_commit(path):
    assert run_problems(path.read_text(encoding="utf-8")) == []


# THE CHECK ITSELF
@pytest.mark.parametrize("text, problems", [
    ("Made by `retrace-rc wires --jobs 8` at commit ff31f97. Simulator", []),
    ("Made by `retrace-rc constraints` at commit 638fb2d, in 205 s", []),
    ("Made by `retrace-rc wires --jobs 8` at commit ff31f97 with uncommitted changes. Simulator",
     ["names a run with uncommitted changes"]),
    ("Made by `retrace-rc wires --jobs 8` at commit unknown. Simulator", ["'unknown' is not a commit"]),
    ("Made by `retrace-rc wires --jobs 8`. Simulator", ["names no run", "names a run without its commit"]),
    ("Made by `retrace-rc paths` at commit 09d4ad6. Made by `retrace-rc sta`.", ["names a run without its commit"]),
    ("Made by `retrace-rc wires` at commit 0000000.", ["commit 0000000 is not in this repository"]),
])
def test_a_run_away_from_a_commit_is_caught(text, problems):
    assert run_problems(text, known=lambda commit: commit != "0000000") == problems


def test_a_commit_is_looked_up_in_the_repository():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    assert known_commit(head) and not known_commit("0000000")
