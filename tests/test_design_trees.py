import pytest

from retrace_rc import project
from retrace_rc.design.trees import design_trees
from retrace_rc.wires.moments import moments


def test_a_two_driver_net_gives_a_tree_for_each_driver(working_library):
    named = dict(design_trees(("tests/cases/design/bus.v",), library_path=working_library))
    bus = {name: tree for name, tree in named.items() if name.split("/")[1] == "shared"}
    assert len(bus) == 2
    first, second = bus.values()
    assert first.names[0] != second.names[0]
    assert sorted(first.names) == sorted(second.names)

    # the same wires seen from the other driver give other delays at the shared sinks
    sink = next(name for name in first.names[1:] if name in second.names[1:] and ":" in name)
    first_elmore = -moments(first, 1)[1][first.index(sink)]
    second_elmore = -moments(second, 1)[1][second.index(sink)]
    assert first_elmore != second_elmore


def test_every_tree_is_named_by_design_net_and_driver(working_library):
    named = design_trees(library_path=working_library)
    assert len(named) == len({name for name, _ in named})
    assert {name.split("/")[0] for name, _ in named} == {"datapath", "mapcheck", "bus"}
    assert all(tree.size >= 2 for _, tree in named)


def test_missing_working_library_fails_with_its_name(tmp_path):
    with pytest.raises(project.ProjectError, match="design nets for the wire gates: .*absent.lib"):
        design_trees(library_path=tmp_path / "absent.lib")
