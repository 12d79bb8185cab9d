import itertools
from dataclasses import dataclass

import numpy as np

from retrace_rc.cells import grid
from retrace_rc.cells.arcs import Arc, Function, enumerate_arcs
from retrace_rc.cells.characterize import (
    EDGE_MEASURES,
    GRID_POINTS,
    LADDER_STEPS_PER_SETTLE,
    LOAD_FIRST_F,
    MAX_STEP_S,
    MIN_STEP_S,
    PIN_CAP_SETTLE_S,
    START_S,
    STEPS_PER_RAMP,
    CellRun,
    CharacterisationError,
    _number,
    ramp_charge_measures,
)

# DISABLE
# Z is held at half the swing through the closed hold switch, which takes whatever the driver gives, so the
# disable delay follows the TE_B slew alone and is written over input_net_transition only.
DISABLE_SHARE = 0.1                # the disable ends when the Z current falls to this share of its enabled value
DISABLE_LEVEL = 0.5                # Z during a disable point, as a share of the swing

# ENABLE START
HOLD_OPEN_LEAD_S = 50e-12          # the hold switch opens this long before the enable edge starts

ENABLE = "three_state_enable"
DISABLE = "three_state_disable"
MEASURES = {
    "combinational": (EDGE_MEASURES, ("s1", "s2")),
    ENABLE: (("d1", "s1"), ("s1",)),
    DISABLE: (("d1",), ()),
}


@dataclass(frozen=True)
class ThreeStateArc(Arc):
    timing_type: str = "combinational"

    @property
    def label(self):
        if self.timing_type == "combinational":
            return super().label
        return f"{self.related_pin}->{self.pin} {self.timing_type}"


def enable_pin(three_state_text: str) -> tuple[str, int]:
    """The pin of a three_state function and the level at which it turns the driver off."""
    function = Function(three_state_text)
    if len(function.inputs) != 1:
        raise CharacterisationError(f"three_state {three_state_text!r} must name exactly one pin")
    [pin] = function.inputs
    off = [level for level in (0, 1) if function({pin: level})]
    if len(off) != 1:
        raise CharacterisationError(f"three_state {three_state_text!r} does not switch the driver with {pin}")
    return pin, off[0]


def three_state_arcs(output: str, function_text: str, three_state_text: str) -> list[ThreeStateArc]:
    """The function's arcs with the driver on, then the enable and disable arcs of the three_state pin, whose
    side states are every level of the function's inputs."""
    pin, off_level = enable_pin(three_state_text)
    function = Function(function_text)
    if pin in function.inputs:
        raise CharacterisationError(f"{output}: the three_state pin {pin} is also in the function {function_text!r}")
    enabled = ((pin, 1 - off_level),)
    arcs = [ThreeStateArc(arc.pin, arc.related_pin, arc.timing_sense, tuple(state + enabled for state in arc.states),
                          arc.when, arc.sdf_cond)
            for arc in enumerate_arcs(output, function_text)]

    states = tuple(tuple(zip(function.inputs, levels))
                   for levels in itertools.product((0, 1), repeat=len(function.inputs)))
    if {function(dict(state)) for state in states} != {0, 1}:
        raise CharacterisationError(f"{output}: the function {function_text!r} does not drive both levels")

    # the driver turns on as the pin leaves its off level
    sense = "negative_unate" if off_level else "positive_unate"
    other = "positive_unate" if off_level else "negative_unate"
    arcs.append(ThreeStateArc(output, pin, sense, states, timing_type=ENABLE))
    arcs.append(ThreeStateArc(output, pin, other, states, timing_type=DISABLE))
    return arcs


def _level_pulse(level: float) -> list:
    return [level, level, 0, 1e-12, 1e-12, 0.5, 1.0]


def _pulse(values) -> str:
    return f"[ {' '.join(_number(value) for value in values)} ]"


class ThreeStateRun(CellRun):
    TEMPLATE = "three_state.sp"

    def __post_init__(self):
        super().__post_init__()
        if len(self.outputs) != 1:
            raise CharacterisationError(f"{self.cell}: a three-state cell must have one output, not {self.outputs}")
        [self.output] = self.outputs
        self.enable_pin, self.off_level = enable_pin(self.spec.three_state[self.output])
        self.function = Function(self.spec.functions[self.output])

    # ARC HOOKS
    def _output_arcs(self, output, function):
        if output not in self.spec.three_state:
            raise CharacterisationError(f"{self.cell}: output {output} has no three_state function")
        return three_state_arcs(output, function, self.spec.three_state[output])

    def _timing_type(self, a):
        return self.arcs[a].timing_type

    def _timing_measures(self, a):
        return MEASURES[self.arcs[a].timing_type][0]

    def _transition_measures(self, a):
        return MEASURES[self.arcs[a].timing_type][1]

    def _template_fields(self):
        return {"output": self.output.lower()}

    # DECK TEXT
    def _dut_ports(self):
        nodes = super()._dut_ports().split()
        return " ".join(f"{node}_pin" if port == self.output else node for port, node in zip(self.ports, nodes))

    def _output_alters(self, hold=None, closed=None):
        """Every point sets the hold switch and its source, since alter lasts past the point."""
        return "\n".join([
            f"alter @vhold[pulse] = {_pulse(hold or _level_pulse(0.0))}",
            f"alter @vhold_closed[pulse] = {_pulse(closed or _level_pulse(0.0))}",
        ])

    def _alters(self, related, state, stimulus, load, pin):
        return super()._alters(related, state, stimulus, load, pin) + "\n" + self._output_alters()

    def _input_alters(self, levels, load, edge=None):
        lines = []
        for name in self.inputs:
            if edge and name == self.enable_pin:
                pulse = edge
            else:
                pulse = _level_pulse(self.vdd if levels[name] else 0.0)
            lines.append(f"alter @vin_{name.lower()}[pulse] = {_pulse(pulse)}")
        lines.append(f"alter cload_{self.output.lower()} = {_number(load)}")
        return "\n".join(lines)

    def _driven_high(self, arc, s):
        return bool(self.function(dict(arc.states[s])))

    # LOAD AXIS
    # OpenSTA adds the capacitance written on Z to every net that Z drives, while the extracted netlist already holds
    # it. So the load axis and max_capacitance count it, as the total net capacitance does, and each point is
    # simulated with the axis value less Z's own capacitance outside the pin.
    def _own_capacitance(self):
        rise, fall = self.pin_caps[self.output]
        return (rise + fall) / 2

    def _start_grids(self):
        self.max_capacitance[self.output] += self._own_capacitance()
        super()._start_grids()
        for a in self.index_2:
            self.index_2[a] = grid.geometric(LOAD_FIRST_F + self._own_capacitance(), self.max_capacitance[self.output],
                                             GRID_POINTS)
            if self.arcs[a].timing_type == DISABLE:
                self.index_2[a] = self.index_2[a][:1]

    # DISABLE ALONG THE SLEW AXIS
    def _wanted(self, a):
        if self.arcs[a].timing_type != DISABLE:
            return super()._wanted(a)
        [load] = self.index_2[a]
        wanted = [(x, load) for x in self.index_1[a] + grid.midpoints(self.index_1[a])]
        return [(x, y) for x, y in wanted if (a, 0, x, y) not in self.points]

    def _refine(self, a, share):
        if self.arcs[a].timing_type != DISABLE:
            return super()._refine(a, share)
        arc_bound = self.bounds["arcs"]
        index_1, index_2 = self.index_1[a], self.index_2[a]
        tables = {name: table[:, 0] for name, table in self._tables(a, index_1, index_2).items()}
        centres = {name: table[:, 0] for name, table in self._tables(a, grid.midpoints(index_1), index_2).items()}
        new_1, failing = grid.refine_axis(index_1, tables, centres, arc_bound["error_pct"], arc_bound["error_ps"],
                                          share)
        return new_1, index_2, failing

    def _outside(self, load):
        return load - self._own_capacitance()

    # ENABLE AND DISABLE POINTS
    def _arc_point(self, tag, a, s, stimulus, load):
        if tag[0] in ("grid", "fall_first"):
            load = self._outside(load)
        arc = self.arcs[a]
        if arc.timing_type == "combinational":
            return super()._arc_point(tag, a, s, stimulus, load)

        # one edge of the enable pin, with the settling time of the two-edge stimulus
        edge = "fall" if arc.timing_sense == "negative_unate" else "rise"
        ramp = stimulus.fall_s if edge == "fall" else stimulus.rise_s
        start, end = (self.vdd, 0.0) if edge == "fall" else (0.0, self.vdd)
        step = min(MAX_STEP_S, max(MIN_STEP_S, ramp / STEPS_PER_RAMP))
        if stimulus.coarse:
            step = max(step, stimulus.settle_s / LADDER_STEPS_PER_SETTLE)
        stop = START_S + ramp + stimulus.settle_s
        high = self._driven_high(arc, s)
        inputs = self._input_alters(dict(arc.states[s]), load, [start, end, START_S, ramp, 1e-12, 1.0, 2.0])

        pin, related = self.output, self.enable_pin
        if arc.timing_type == ENABLE:
            # Z starts at the rail opposite its final level, held there until just before the edge
            out_edge = "rise" if high else "fall"
            hold = _level_pulse(0.0 if high else self.vdd)
            closed = [1.0, 0.0, START_S - HOLD_OPEN_LEAD_S, 1e-12, 1e-12, 1.0, 2.0]
            alters = inputs + "\n" + self._output_alters(hold=hold, closed=closed)
            measures = "\n".join([
                f"meas tran z0 find v({pin.lower()}) at={_number(START_S)}",
                self._delay_measure("d1", related, edge, pin, out_edge),
                self._slew_measure("s1", pin, out_edge),
            ])
            return self._deck_point(tag, alters, step, stop, measures, "z0=$&z0 d1=$&d1 s1=$&s1")

        # The driver sources current into the half-swing source while it drives Z high and sinks it while it drives
        # Z low, so the current through the ammeter falls towards zero from above or rises from below.
        alters = inputs + "\n" + self._output_alters(hold=_level_pulse(DISABLE_LEVEL * self.vdd),
                                                     closed=_level_pulse(1.0))
        trig = self._level(getattr(self.header, f"input_threshold_pct_{edge}"))
        current = "i(vmeter)"
        measures = "\n".join([
            f"meas tran i0 find {current} at={_number(START_S)}",
            f"let i_off = i0 * {DISABLE_SHARE}",
            f"meas tran d1 trig v({related.lower()}) val={_number(trig)} {edge}=1 "
            f"targ {current} val=$&i_off {'fall' if high else 'rise'}=1",
        ])
        return self._deck_point(tag, alters, step, stop, measures, "i0=$&i0 d1=$&d1")

    # OUTPUT PIN WITH THE DRIVER OFF
    def _pin_points(self):
        """The input pins as for any cell, then the output driven through the closed hold switch by the same ramp,
        with the driver off and each level of the function's inputs."""
        points = super()._pin_points()
        stimulus = self._stimulus(self.slews[GRID_POINTS // 2], PIN_CAP_SETTLE_S)
        ramp = [0, self.vdd, START_S, stimulus.rise_s, stimulus.fall_s, stimulus.high_s, 1.0]
        measures = ramp_charge_measures("i(vmeter)", stimulus)
        for s, state in enumerate(self._off_states()):
            alters = self._input_alters(state, LOAD_FIRST_F) + "\n" + self._output_alters(
                hold=ramp, closed=_level_pulse(1.0))
            points.append(self._deck_point(("output_pin", s), alters, stimulus.step_s, stimulus.stop_s, measures,
                                           "q1=$&q1 q2=$&q2"))
        return points

    def _off_states(self):
        return [{**dict(zip(self.function.inputs, levels)), self.enable_pin: self.off_level}
                for levels in itertools.product((0, 1), repeat=len(self.function.inputs))]

    def _pin_capacitances(self, points):
        caps = super()._pin_capacitances([(tag, values) for tag, values in points if tag[0] == "pin"])
        rise_fall = []
        for tag, values in points:
            if tag[0] != "output_pin":
                continue
            s = tag[1]
            q_rise, q_fall = values.get("q1"), values.get("q2")
            if q_rise is None or q_fall is None:
                raise CharacterisationError(f"{self.cell}: no charge measured on {self.output} with the driver off "
                                            f"(state {s})")

            # the ammeter current is negative while the ramp charges the pin
            rise, fall = -q_rise / self.vdd, q_fall / self.vdd
            if not (rise > 0 and fall > 0):
                raise CharacterisationError(f"{self.cell}: pin {self.output} with the driver off draws {rise:.3e} F "
                                            f"rising, {fall:.3e} F falling")
            rise_fall.append((rise, fall))
        if not rise_fall:
            raise CharacterisationError(f"{self.cell}: no capacitance measured on {self.output} with the driver off")
        caps[self.output] = (max(rise for rise, _ in rise_fall), max(fall for _, fall in rise_fall))
        return caps

    def _pins(self):
        pins = super()._pins()
        for pin in pins:
            if pin["name"] == self.output:
                rise, fall = self.pin_caps[self.output]
                pin.update(rise_capacitance_f=rise, fall_capacitance_f=fall)
        return pins

    # POINT CHECKS
    def _take_points(self, results):
        taken = super()._take_points(results)
        for tag, values in taken:
            if tag[0] in ("ladder", "grid"):
                self._check_point(tag[1], tag[2], values)
            elif tag[0] == "limit":
                self._check_point(tag[2], tag[3], values)
        return taken

    def _check_point(self, a, s, values):
        arc = self.arcs[a]
        where = f"{self.cell}: {arc.label} state {s}"
        if arc.timing_type == ENABLE:
            start = values.get("z0")
            if start is None:
                raise CharacterisationError(f"{where} gave no start level z0")
            rail = 0.0 if self._driven_high(arc, s) else self.vdd
            share = self.bounds["three_state"]["start_rail_pct"]
            if abs(start - rail) > share / 100 * self.vdd:
                raise CharacterisationError(f"{where} starts Z at {start:.4g} V, further than {share:g}% of the swing "
                                            f"from {rail:g} V")
        elif arc.timing_type == DISABLE:
            enabled = values.get("i0")
            high = self._driven_high(arc, s)
            if enabled is None:
                raise CharacterisationError(f"{where} gave no enabled current i0")
            if (enabled > 0) != high or enabled == 0:
                raise CharacterisationError(f"{where} has an enabled Z current of {enabled:.4g} A, which does not "
                                            f"{'source' if high else 'sink'} current at half the swing")

    # TABLES
    def _tables(self, a, index_1, index_2):
        """The enable arc takes its rise tables from the states that drive Z high and its fall tables from the
        others, each the slower state where there are several. Disabling from Z low is cell_rise and from Z high
        is cell_fall, and the disable arc has no transition."""
        arc = self.arcs[a]
        if arc.timing_type == "combinational":
            return super()._tables(a, index_1, index_2)
        if arc.timing_type == ENABLE:
            names = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
        else:
            names = {True: ("cell_fall", None), False: ("cell_rise", None)}
        kept = [name for name in grid.TABLES if any(name in pair for pair in names.values())]
        tables = {name: np.zeros((len(index_1), len(index_2))) for name in kept}
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                for high, (delay_name, transition_name) in names.items():
                    states = [self.points[(a, s, slew, load)] for s in range(len(arc.states))
                              if self._driven_high(arc, s) == high]
                    slowest = max(states, key=lambda values: values["d1"])
                    tables[delay_name][i, j] = slowest["d1"]
                    if transition_name:
                        tables[transition_name][i, j] = self._transition(slowest["s1"])
        return tables

    def model(self) -> dict:
        model = super().model()
        for arc in model["arcs"]:
            if arc["timing_type"] == DISABLE:
                # one column, since the source at half the swing takes the place of any load
                del arc["index_2_f"]
                for name in ("cell_rise", "cell_fall"):
                    arc[name] = [row[0] for row in arc[name]]
        model["notes"].append(
            f"{DISABLE}: from the {self.enable_pin} threshold to the {self.output} current into a source at "
            f"{100 * DISABLE_LEVEL:g}% of the swing falling to {100 * DISABLE_SHARE:g}% of its enabled value")
        return model
