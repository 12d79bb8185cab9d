import re
from dataclasses import replace
from pathlib import Path

import pytest

from retrace_rc.cells import kit
from retrace_rc.cells.characterize import corner
from retrace_rc.cells.header import load_header
from retrace_rc.design.netlist import read_netlist
from retrace_rc.design.spef import read_spef
from retrace_rc.paths import states as side_states
from retrace_rc.paths.cells import read_cells
from retrace_rc.paths.correlate import Waveform
from retrace_rc.paths.decks import SAMPLES, START_NS, DeckBuilder, DeckError, Design, instance_of
from retrace_rc.paths.reports import PathPin, TimingPath, load_report, read_checks
from retrace_rc.paths.sdc import read_sdc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8


@pytest.fixture(scope="module")
def design(working_library):
    header = load_header(kit.shipped_lib(corner("tt").shipped_lib))
    return Design(netlist=read_netlist(ROOT / "designs" / "datapath" / "datapath_mapped.v"),
                  spef=read_spef(CASES / "sta" / "datapath_tt.spef"), cells=read_cells(working_library),
                  sdc=read_sdc(ROOT / "designs" / "datapath" / "datapath.sdc"),
                  extracted=CASES / "paths" / "extracted", models="models.spice", temp=25.0, vdd=VDD, header=header)


@pytest.fixture(scope="module")
def paths():
    return read_checks(load_report(CASES / "sta" / "datapath_tt_dmp_ceff_elmore.log"))


def first_states(design, path, pick=0):
    """The tied state of every cell stage of a path: the state at index pick of those its arc allows."""
    chosen = {}
    for stage in side_states.cell_stages(path, design.netlist.instances):
        allowed = side_states.allowed_states(stage)
        chosen[stage.key] = allowed[min(pick, len(allowed) - 1)]
    return chosen


def build(design, path, number=1, pick=0, **options):
    return DeckBuilder(design, path, number, first_states(design, path, pick), 0.001, **options).build()


def instance_lines(deck) -> dict[str, list[str]]:
    """Instance name from the comment above each x line, to the nodes of its line."""
    lines = deck.text.splitlines()
    found = {}
    for comment, line in zip(lines, lines[1:]):
        if comment.startswith("* ") and line.startswith("x"):
            found[comment[2:]] = line.split()[1:-1]
    return found


def connection(design, deck, instance, pin) -> str:
    cell = design.netlist.instances[instance].cell
    text = (design.extracted / f"{cell}.spice").read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()
    return instance_lines(deck)[instance][ports.index(pin)]


# EVERY PATH
def test_each_of_the_ten_paths_builds_a_deck_with_a_probe_at_every_pin(design, paths):
    assert len(paths) == 10
    for number, path in enumerate(paths, 1):
        deck = build(design, path, number)
        assert [probe.pin for probe in deck.probes if probe.index >= 0] == [pin.pin for pin in path.pins]
        for probe in deck.probes:
            assert f"v({probe.node})" in deck.text
        assert deck.instances == len(instance_lines(deck))
        assert deck.transistors > 0 and deck.resistors > 0 and deck.capacitors > 0
        assert deck.stop_ns == pytest.approx(START_NS + 1.5 * path.arrival_ns + 0.5, abs=1e-12)


def test_tied_pins_go_to_a_rail_and_only_the_sources_drive_nodes(design, paths):
    for number, path in enumerate(paths, 1):
        deck = build(design, path, number)
        for (instance, pin), level in deck.ties.items():
            assert connection(design, deck, instance, pin) == ("vpwr" if level else "0")
        sources = [line.split()[0] for line in deck.text.splitlines() if line[:1] == "v"]
        assert set(sources) <= {"vvpwr", "vclock", "vstart"}


# MEASURES
MEASURE = re.compile(r"meas tran s(\d+) trig v\((\S+)\) val=(\S+) (rise|fall)=(\S+) targ v\((\S+)\) val=(\S+) "
                     r"(rise|fall)=(\S+)$")


def test_every_slew_of_path_1_runs_from_the_threshold_its_edge_leaves(design, paths):
    deck = build(design, paths[0])
    found = {int(match.group(1)): match for match in map(MEASURE.match, deck.text.splitlines()) if match}
    assert sorted(found) == [probe.index for probe in deck.probes + deck.sinks]
    edges = set()
    for probe in deck.probes + deck.sinks:
        match = found[probe.index]
        trigger, target = float(match.group(3)), float(match.group(7))
        assert match.group(2) == match.group(6) == probe.node
        assert match.group(4) == match.group(8) == probe.edge
        # 20% and 80% of 1.8 V
        assert sorted([trigger, target]) == pytest.approx([0.36, 1.44], abs=1e-9)
        assert trigger < target if probe.edge == "rise" else trigger > target
        edges.add(probe.edge)
    assert edges == {"rise", "fall"}


def test_path_1_probes_every_sink_of_its_nets_and_no_other_driver(design, paths):
    deck = build(design, paths[0])
    by_net = {}
    for probe in deck.sinks:
        by_net.setdefault(probe.net, []).append(probe)
    assert list(by_net) == ["select[0]", "first_n[0]", "carry_n[1]", "carry_n[2]", "carry_n[3]", "sum_n[3]", "bus[3]"]
    assert [probe.pin for probe in by_net["select[0]"]] == [f"slice[{bit}].first_select/A2" for bit in range(4)]
    assert {probe.driver for probe in by_net["select[0]"]} == {"select[0]"}

    # the other ebufn_4 on the bus is a driver, not a sink
    assert [(probe.pin, probe.driver, probe.edge) for probe in by_net["bus[3]"]] == [
        ("slice[3].later_bit.register/D", "slice[3].sum_driver/Z", "fall")]
    [echo] = [line for line in deck.text.splitlines() if line.startswith("echo")]
    for probe in deck.sinks:
        assert probe.index >= len(deck.probes) and f"a{probe.index}=$&a{probe.index}" in echo


def test_no_control_line_of_path_1_redirects(design, paths):
    # ngspice reads > and < on a control line as redirection, so a comparison written with them reads a file
    text = build(design, paths[0]).text
    control = text[text.index(".control"):text.index(".endc")].splitlines()
    assert any(" gt " in line for line in control) and any(" lt " in line for line in control)
    assert [line for line in control if re.search(r"[<>]", line.split('"')[0])] == []


def test_path_1_samples_the_input_of_every_cell_stage_and_nothing_else(design, paths):
    path = paths[0]
    deck = build(design, path)
    inputs = [start.pin for start, end in zip(path.pins, path.pins[1:])
              if start.cell is not None and instance_of(start.pin)[0] == instance_of(end.pin)[0]]
    assert len(inputs) == 6
    assert [probe.pin for probe in deck.probes if probe.sampled] == inputs
    lines = deck.text.splitlines()
    [echo] = [line for line in lines if line.startswith("echo")]
    for probe in deck.probes:
        k = probe.index
        samples = [line for line in lines if line.startswith(f"meas tran wv{k}_")]
        if not probe.sampled:
            assert samples == [] and f"wt{k}_0" not in echo
            continue
        assert samples == [f"meas tran wv{k}_{j} find v({probe.node}) at=$&wt{k}_{j}" for j in range(SAMPLES)]
        assert all(f"wt{k}_{j}=$&wt{k}_{j} wv{k}_{j}=$&wv{k}_{j}" in echo for j in range(SAMPLES))
        # the window follows the deck's own crossing and slew of the pin, and of the stage's output after it
        assert f"let p{k}_0 = a{k} - 2*s{k}" in lines
        assert f"let p{k}_0 = p{k}_0 gt 0 ? p{k}_0 : 0" in lines
        assert f"let p{k}_3 = a{k} + 3*s{k}" in lines
        window = lines.index(f"let p{k}_4 = a{k + 1} + 3*s{k + 1}")
        [output_slew] = [n for n, line in enumerate(lines) if line.startswith(f"meas tran s{k + 1} trig")]
        assert output_slew < window
        # the last time a step before the stop, since ngspice prints it to six digits
        [clip] = [line for line in lines if line.startswith(f"let p{k}_4 = p{k}_4 lt ")]
        assert float(clip.split()[-1]) == pytest.approx((deck.stop_ns - deck.step_ns) * 1e-9, rel=1e-6, abs=0)


# SIDE STATES
def _fa_sum_path(design, sum_edge):
    """select[0] falling through slice[0]'s a222oi_1 and fa_1 A to SUM, with SUM's edge given."""
    pins = [
        PathPin("select[0]", None, "fall", 0.0, 0.5, 0.1, 0.014, "select[0]"),
        PathPin("slice[0].first_select/A2", "sky130_fd_sc_hd__a222oi_1", "fall", 0.0002, 0.5002, 0.1, None, None),
        PathPin("slice[0].first_select/Y", "sky130_fd_sc_hd__a222oi_1", "rise", 1.1, 1.6, 1.26, 0.035, "first_n[0]"),
        PathPin("slice[0].first_bit_adder.adder/A", "sky130_fd_sc_hd__fa_1", "rise", 0.0066, 1.6066, 1.26, None, None),
        PathPin("slice[0].first_bit_adder.adder/SUM", "sky130_fd_sc_hd__fa_1", sum_edge, 0.7, 2.3, 0.2, 0.004,
                "sum_n[0]"),
    ]
    return TimingPath("select[0]", "slice[0].first_bit_adder.adder/SUM", "clk", pins, 0.0, 2.3, 4.5, 2.2)


@pytest.mark.parametrize("sum_edge, same", [("rise", True), ("fall", False)])
def test_fa_1_a_to_sum_ties_b_and_cin_to_the_when_of_its_sense(design, sum_edge, same):
    path = _fa_sum_path(design, sum_edge)
    adder = "slice[0].first_bit_adder.adder"
    for pick in (0, 1):
        deck = build(design, path, pick=pick)
        b = connection(design, deck, adder, "B")
        cin = connection(design, deck, adder, "CIN")
        assert {b, cin} <= {"vpwr", "0"}
        assert (b == cin) is same


def test_the_two_senses_of_fa_1_a_to_sum_allow_disjoint_states(design):
    both = []
    for sum_edge in ("rise", "fall"):
        path = _fa_sum_path(design, sum_edge)
        [stage] = [stage for stage in side_states.cell_stages(path, design.netlist.instances)
                   if stage.to_pin == "SUM"]
        both.append(set(side_states.allowed_states(stage)))
    assert both[0] == {(("B", 0), ("CIN", 0)), (("B", 1), ("CIN", 1))}
    assert both[1] == {(("B", 0), ("CIN", 1)), (("B", 1), ("CIN", 0))}


def test_a_side_input_on_a_simulated_net_cannot_be_tied(design, paths):
    path = paths[0]
    chosen = first_states(design, path)
    key = next(key for key in chosen if key[0] == "slice[0].first_select")
    chosen[key] = chosen[key] + (("A2", 1),)
    with pytest.raises(DeckError, match="on the simulated net select"):
        DeckBuilder(design, path, 1, chosen, 0.001).build()


def test_a_stage_with_no_side_state_fails(design, paths):
    with pytest.raises(DeckError, match="no side state"):
        DeckBuilder(design, paths[0], 1, {}, 0.001).build()


# BUS, LOADS AND CLOCK
def test_the_active_bus_driver_is_enabled_and_the_other_is_off(design, paths):
    deck = build(design, paths[0])
    assert connection(design, deck, "slice[3].sum_driver", "TE_B") == "0"
    assert connection(design, deck, "slice[3].operand_driver", "TE_B") == "vpwr"
    bus = _net_nodes(deck, "bus[3]")
    for instance, pin in (("slice[3].operand_driver", "Z"), ("slice[3].sum_driver", "Z"),
                          ("slice[3].later_bit.register", "D")):
        assert connection(design, deck, instance, pin) in bus


def _net_nodes(deck, net) -> set[str]:
    """The nodes of a net's resistors in the deck."""
    nodes = set()
    for line in deck.text.split(f"* {net}\n", 1)[1].splitlines():
        if not line.startswith(("r", "c")):
            break
        if line.startswith("r"):
            nodes.update(line.split()[1:3])
    return nodes


def _capacitors(deck):
    values = {}
    for line in deck.text.splitlines():
        words = line.split()
        if words and words[0].startswith("c") and words[2] == "0":
            values[words[1]] = values.get(words[1], 0.0) + float(words[3])
    return values


def test_path_7_carries_the_whole_q_net_with_its_port_load_and_extracted_sinks(design, paths):
    path = paths[6]
    assert path.endpoint == "q[0]"
    deck = build(design, path, 7)
    net = design.spef.nets["q[0]"]
    nodes = _net_nodes(deck, "q[0]")
    assert len(nodes) == len({name for edge in net.edges for name in edge[:2]})
    on_q = sum(value for node, value in _capacitors(deck).items() if node in nodes)
    assert on_q == pytest.approx(net.total + 5e-15, rel=1e-9, abs=0)
    for instance, pin in (("slice[0].first_bit.register", "Q"), ("slice[0].second_select", "A1"),
                          ("slice[1].later_bit.register", "SCD")):
        assert connection(design, deck, instance, pin) in nodes

    # OpenSTA's capacitance at Q is the wire, the port load and the two extracted sinks' rise capacitance
    cells = design.cells
    sinks = cells["sky130_fd_sc_hd__mux2i_2"].pins["A1"].rise_pf + \
        cells["sky130_fd_sc_hd__sdfxtp_1"].pins["SCD"].rise_pf
    assert (on_q * 1e12 + sinks) == pytest.approx(path.pins[1].cap_pf, rel=0.01, abs=0)
    for instance in ("slice[0].second_select", "slice[1].later_bit.register"):
        assert instance in instance_lines(deck)


def test_a_clock_pin_off_the_deck_is_its_rise_capacitance(design, paths):
    deck = build(design, paths[6], 7)
    rise = design.cells["sky130_fd_sc_hd__sdfxtp_1"].pins["CLK"].rise_pf * 1e-12
    lines = [line for line in deck.text.splitlines() if line.endswith("slice[3].later_bit.register/CLK")]
    assert len(lines) == 1
    assert float(lines[0].split()[3]) == pytest.approx(rise, rel=1e-9, abs=0)


def _pwl(deck, source):
    [line] = [line for line in deck.text.splitlines() if line.startswith(source + " ")]
    values = line.split("pwl(")[1].rstrip(")").split()
    times = [float(value.rstrip("n")) for value in values[::2]]
    return times, [float(value) for value in values[1::2]]


def _crossing(times, levels, level):
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("no crossing")


def test_the_clock_crosses_half_swing_at_the_start_with_the_sdc_transition(design, paths):
    deck = build(design, paths[5], 6)
    times, levels = _pwl(deck, "vclock")
    # 0.05 ns from 20% to 80% is 0.05 / 0.6 ns from rail to rail, centred on the edge at 0.2 ns
    assert times[1:3] == pytest.approx([0.2 - 0.05 / 0.6 / 2, 0.2 + 0.05 / 0.6 / 2], abs=1e-6)
    assert _crossing(times, levels, 0.9) == pytest.approx(0.2, abs=1e-6)
    # and falls half a period later
    assert _crossing(times[2:], levels[2:], 0.9) == pytest.approx(2.7, abs=1e-6)


def test_an_input_port_ramp_crosses_at_openstas_arrival(design, paths):
    deck = build(design, paths[0])
    times, levels = _pwl(deck, "vstart")
    assert levels[0] == VDD and levels[-1] == 0.0     # select[0] falls
    assert _crossing(times, levels, 0.9) == pytest.approx(0.2 + 0.5, abs=1e-6)
    assert times[-1] - times[-2] == pytest.approx(0.1 / 0.6, abs=1e-6)


def test_the_launch_flop_starts_with_q_old_and_the_master_new(design, paths):
    path = paths[5]                           # slice[3] register Q rises
    assert path.pins[1].edge == "rise"
    deck = build(design, path, 6)
    name = instance_lines(deck)
    launch = list(name).index("slice[3].later_bit.register")
    [line] = [line for line in deck.text.splitlines() if line.startswith(".ic") and f"v(x{launch + 1}." in line]
    values = dict(re.findall(r"v\(x\d+\.(\S+?)\)=\{(\S+?)\}", line))
    assert sorted(values.values()) == sorted(["1.8-1.8", "1.8", "0.0", "1.8-0.0"])


def test_a_flop_whose_inputs_start_at_no_known_level_fails(design, paths):
    builder = DeckBuilder(design, paths[5], 6, first_states(design, paths[5]), 0.001)
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    with pytest.raises(DeckError, match="starts at no known level"):
        builder._flop_start("slice[0].first_bit.register", "x1", design.extracted / f"{cell}.spice", cell,
                            None, {})


def test_a_missing_extracted_netlist_fails(design, paths):
    elsewhere = replace(design, extracted=CASES / "paths")
    with pytest.raises(DeckError, match="no extracted netlist"):
        build(elsewhere, paths[0])


# STAGE ALONE
def test_a_stage_deck_drives_the_cell_input_with_a_ramp_even_at_a_clock(design, paths):
    path = paths[8]
    deck = build(design, path, 9)
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    start, end, sink = path.pins[0].pin, path.pins[1].pin, path.pins[2].pin
    alone = builder.build_stage(start, end, sink, 0.035, deck.ties)
    times, levels = _pwl(alone, "vstart")
    assert _crossing(times, levels, 0.9) == pytest.approx(0.2 + 0.5, abs=1e-6)
    assert times[-1] - times[-2] == pytest.approx(0.035 / 0.6, abs=1e-6)
    instance = instance_of(start)[0]
    assert connection(design, alone, instance, "CLK") == alone.probes[0].node
    assert [probe.pin for probe in alone.probes] == [start, end, sink]


def test_a_slow_ramp_moves_the_stage_crossing_later_so_it_starts_after_time_zero(design, paths):
    path = paths[8]
    deck = build(design, path, 9)
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    start, end, sink = path.pins[0].pin, path.pins[1].pin, path.pins[2].pin
    # a 1.5 ns slew between 20% and 80% is a 2.5 ns ramp, 1.25 ns of it before the half-swing crossing
    alone = builder.build_stage(start, end, sink, 1.5, deck.ties)
    times, levels = _pwl(alone, "vstart")
    assert times[1] == pytest.approx(START_NS, abs=1e-9)
    assert _crossing(times, levels, 0.9) == pytest.approx(START_NS + 1.25, abs=1e-9)
    # a 0.6 ns slew leads by 0.5 ns, which is START_NS_STAGE, so its crossing stays there
    times, levels = _pwl(builder.build_stage(start, end, sink, 0.6, deck.ties), "vstart")
    assert _crossing(times, levels, 0.9) == pytest.approx(START_NS + 0.5, abs=1e-9)


def _clock_wave(pin, start_ns):
    """A sampled rise at a clock pin, crossing half supply at 0.1137 ns, with its last two samples clipped to one
    time as at the end of a run."""
    times = (start_ns, 0.09, 0.1, 0.1137, 0.13, 0.2, 0.3, 0.3)
    volts = (-0.03, -0.06, 0.4, 0.9, 1.6, 1.79, 1.8, 1.8)
    return Waveform(pin, "rise", 0.1137, times, volts, first=True)


@pytest.mark.parametrize("start_ns, crossing_ns", [(0.04, 0.5), (-0.5, 0.6137)])
def test_a_stage_deck_replays_the_sampled_input_as_pwl(design, paths, start_ns, crossing_ns):
    # the crossing sits 0.5 ns after the deck's start unless the samples begin earlier than that before it
    path = paths[8]
    deck = build(design, path, 9)
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    start, end, sink = path.pins[0].pin, path.pins[1].pin, path.pins[2].pin
    wave = _clock_wave(start, start_ns)
    alone = builder.build_stage(start, end, sink, 0.035, deck.ties, wave=wave)
    assert alone.name == "path9.stage_pwl"
    times, levels = _pwl(alone, "vstart")
    shift = START_NS + crossing_ns - 0.1137
    assert times == pytest.approx([0.0, *[time + shift for time in wave.times_ns[:-1]]], abs=1e-9)
    assert levels == pytest.approx([-0.03, *wave.volts[:-1]], abs=1e-9)
    assert _crossing(times, levels, 0.9) == pytest.approx(START_NS + crossing_ns, abs=1e-9)
    assert connection(design, alone, instance_of(start)[0], "CLK") == alone.probes[0].node
    assert not any(probe.sampled for probe in alone.probes)
    assert "wv0_0" not in alone.text


def test_a_waveform_drives_only_its_own_pin(design, paths):
    path = paths[8]
    deck = build(design, path, 9)
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    with pytest.raises(DeckError, match="cannot drive"):
        builder.build_stage(path.pins[0].pin, path.pins[1].pin, path.pins[2].pin, 0.035, deck.ties,
                            wave=_clock_wave("slice[0].first_bit.register/CLK", 0.04))


def test_a_stage_deck_can_lump_its_net_or_short_its_resistors(design, paths):
    # path 9: slice 2's register CLK to Q onto q[2], whose net also reaches second_select and the next scan input
    path = paths[8]
    deck = build(design, path, 9)
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    start, end, sink = path.pins[0].pin, path.pins[1].pin, path.pins[2].pin
    wave = _clock_wave(start, 0.04)

    lumped = builder.build_stage(start, end, None, 0.035, deck.ties, wave=wave, name="lumped", lumped_pf=0.014)
    assert [probe.pin for probe in lumped.probes] == [start, end] and lumped.sinks == []
    [load] = [line for line in lumped.text.splitlines() if line.endswith("$ lumped load")]
    assert load.split()[1] == lumped.probes[1].node and float(load.split()[3]) == pytest.approx(14e-15, abs=1e-21)
    assert "slice[2].second_select" not in "\n".join(instance_lines(lumped))

    shorted = builder.build_stage(start, end, sink, 0.035, deck.ties, wave=wave, name="shorted", shorted=True)
    text = shorted.text[shorted.text.index("* q[2], resistors shorted"):]
    net = text[:text.index("\n*", 1)].splitlines()
    assert net and not any(line.startswith("r") for line in net)
    assert sum(line.startswith("vshort") for line in net) == len(design.spef.nets["q[2]"].edges)
    assert sum(line.startswith("c") for line in net) >= 1
    # the net's other pins are their extracted netlists, as in the path deck
    assert {"slice[2].second_select", "slice[3].later_bit.register"} <= set(instance_lines(shorted))
    assert {probe.pin for probe in shorted.sinks} == {"q[2]", "slice[2].second_select/A1",
                                                      "slice[3].later_bit.register/SCD"}


def test_a_stage_deck_has_a_sink_exactly_when_its_net_is_not_lumped(design, paths):
    path = paths[8]
    builder = DeckBuilder(design, path, 9, first_states(design, path), 0.001)
    start, end, sink = path.pins[0].pin, path.pins[1].pin, path.pins[2].pin
    with pytest.raises(DeckError, match="has a sink unless"):
        builder.build_stage(start, end, None, 0.035, {})
    with pytest.raises(DeckError, match="has a sink unless"):
        builder.build_stage(start, end, sink, 0.035, {}, lumped_pf=0.014)
