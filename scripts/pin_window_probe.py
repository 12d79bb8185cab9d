from pathlib import Path

from retrace_rc import project
from retrace_rc.cells import characterize as ch
from retrace_rc.spice.pool import Pool

runs = {c: ch.prepare(c, "tt", project.build_dir() / "extracted") for c in ["a222oi_1", "ebufn_4", "inv_1", "fa_1"]}
pool = Pool(project.build_dir() / "probe" / "cache", project.build_dir() / "probe" / "runs", jobs=8)
# pin charge over the settled edge, as written, and over the input ramp alone
decks, meta = [], []
for cell, run in runs.items():
    pin_slew = run.slews[ch.GRID_POINTS // 2]
    points = []
    for a, arc in enumerate(run.arcs):
        for s, state in enumerate(arc.states):
            stim = run._stimulus(pin_slew, ch.PIN_CAP_SETTLE_S)
            src = f"vin_{arc.related_pin.lower()}"
            fs = stim.fall_start_s
            ms = [f"meas tran q1 integ i({src}) from={ch._number(ch.START_S)} to={ch._number(stim.fall_start_s)}",
                  f"meas tran q2 integ i({src}) from={ch._number(fs)} to={ch._number(stim.stop_s)}",
                  f"meas tran r1 integ i({src}) from={ch._number(ch.START_S)} to={ch._number(ch.START_S + stim.rise_s)}",
                  f"meas tran r2 integ i({src}) from={ch._number(fs)} to={ch._number(fs + stim.fall_s)}"]
            tag, render, cost = run._point(("pin", a, s), arc.related_pin, state, stim, ch.LOAD_FIRST_F, arc.pin, "\n".join(ms), "q1=$&q1 q2=$&q2 r1=$&r1 r2=$&r2")
            points.append((tag, render, cost)); meta.append((cell, arc.related_pin, s, stim.rise_s))
    decks += run._decks("pinwin", points)
results = pool.run(decks)
values = [p for r in results for p in r.points]
best = {}
for (cell, pin, s, ramp), v in zip(meta, values):
    run = runs[cell]
    vdd = run.vdd
    key = (cell, pin)
    old = best.get(key, [0, 0, 0, 0])
    best[key] = [max(old[0], -v["q1"]/vdd), max(old[1], v["q2"]/vdd), max(old[2], -v["r1"]/vdd), max(old[3], v["r2"]/vdd)]
for key, (a, b, c, d) in sorted(best.items()):
    print(key, "settled rise %.4f fall %.4f | ramp-only rise %.4f fall %.4f fF" % (a*1e15, b*1e15, c*1e15, d*1e15))
