import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests"))

from test_flop_history import POINTS, _allowed, _bench, _table_value  # noqa: E402

from retrace_rc import project  # noqa: E402
from retrace_rc.spice.pool import Pool  # noqa: E402

USAGE = """python scripts/hold_lead.py
    sdfxtp_1 SCE hold fall at CLK 0.5862 ns and SCE 0.1225 ns, with SCE crossing each lead before the capture
    edge in the clock history, against the committed table"""

LEADS_S = (5e-9, 2e-9, 1e-9, 0.7e-9, 0.5e-9, 0.4e-9, 0.3e-9)


def main():
    point = POINTS["sdfxtp_1 SCE hold fall"]
    build = project.build_dir()
    pool = Pool(build / "probe" / "hold_lead" / "cache", build / "probe" / "hold_lead" / "runs", jobs=2)
    results = pool.run([_bench(point, lead) for lead in LEADS_S])
    table = _table_value(point)
    print(f"table {table * 1e12:.2f} ps")
    print("| lead (ns) | hold (ps) | table less hold (ps) | allowed (ps) |")
    print("|---|---|---|---|")
    for lead, result in zip(LEADS_S, results):
        value = result.points[0]["value"]
        print(f"| {lead * 1e9:g} | {value * 1e12:.2f} | {(table - value) * 1e12:+.2f} | {_allowed(value) * 1e12:.2f} |")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit(USAGE)
    main()
