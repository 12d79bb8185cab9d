import sys

from retrace_rc import project
from retrace_rc.paths import correlate, decks, flow
from retrace_rc.spice.pool import Deck, Pool

# Run after retrace-rc paths --corner tt, whose decks it finds in the cache.
USAGE = """python scripts/path_probes.py steps 1 0.1 0.5 1     path 1 at step ceilings in ps, against the first
python scripts/path_probes.py stage 1 3             stage row 3 of path 1 simulated alone, driven by its
                                                    sampled input as PWL and by a ramp"""

build = project.build_dir()
pool = Pool(build / "cache", build / "runs", jobs=4)
correlation = flow.run_correlation("tt", pool, build / "extracted", "probe", progress=lambda text: None)
design = flow.load_design("tt", correlation.liberty, correlation.spef, build / "extracted")
chosen = {key: choice.chosen for key, choice in correlation.choices.items()}
kind, number = sys.argv[1], int(sys.argv[2])
path = correlation.paths[number - 1]


def simulate(deck):
    [run] = pool.run([Deck(f"probe.{deck.name}", deck.text, frozenset(), 1.0)])
    return correlate.read_pins(deck, run.points[0], design.header, design.vdd), run.seconds


if kind == "steps":
    ceilings = [float(text) for text in sys.argv[3:]]
    runs = [simulate(decks.DeckBuilder(design, path, number, chosen, ceiling * 1e-3,
                                       name=f"path{number}.ceiling{ceiling:g}").build()) for ceiling in ceilings]
    first, _ = runs[0]
    for ceiling, (pins, seconds) in zip(ceilings, runs):
        largest = max(abs(pin.arrival_ns - base.arrival_ns) * 1e3 for pin, base in zip(pins, first))
        print(f"ceiling {ceiling:g} ps: {seconds:.0f} s, largest move from {ceilings[0]:g} ps {largest:.3f} ps")
elif kind == "stage":
    result = correlation.results[number - 1]
    row, wire = result.stages[int(sys.argv[3])], result.stages[int(sys.argv[3]) + 1]
    by_pin = {pin.pin: pin for pin in result.pins}
    builder = decks.DeckBuilder(design, path, number, chosen, correlation.step_ns)
    for driving, wave in (("PWL", result.waveforms[row.start]), ("ramp", None)):
        alone = builder.build_stage(row.start, row.end, wire.end, by_pin[row.start].slew_ns,
                                    correlation.decks[number - 1].ties, wave=wave)
        pins, _ = simulate(alone)
        pins = {pin.pin: pin for pin in pins}
        delay = pins[row.end].arrival_ns - pins[row.start].arrival_ns
        print(f"{row.kind}: path deck {row.spice_delay_ns:.6f} ns, alone by {driving} {delay:.6f} ns, "
              f"{1e3 * (delay - row.spice_delay_ns):+.3f} ps")
else:
    raise SystemExit(USAGE)
