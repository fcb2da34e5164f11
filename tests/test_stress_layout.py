import klayout.db as db
import pytest

from lipzero.layoutstress import StressError, read_gates
from stressgds import DISTANCES, three_fingers


def ordered(gates):
    return sorted(gates, key=lambda gate: (gate.x, gate.y))


@pytest.mark.parametrize("turned", [False, True])
def test_distances_to_diffusion_ends(tmp_path, turned):
    gates = ordered(read_gates(three_fingers(tmp_path / "core.gds", turned=turned)))
    assert [(gate.sa, gate.sb) for gate in gates] == DISTANCES
    for gate in gates:
        assert (gate.width, gate.length) == (2000, 500)
        assert gate.gate == "g"
        assert gate.ends == {"s", "d"}
        assert gate.model == "sky130_fd_pr__nfet_01v8"


@pytest.mark.parametrize("pfet, lvt, model", [
    (True, False, "sky130_fd_pr__pfet_01v8"),
    (True, True, "sky130_fd_pr__pfet_01v8_lvt"),
    (False, True, "sky130_fd_pr__nfet_01v8_lvt"),
])
def test_device_type_from_layers(tmp_path, pfet, lvt, model):
    gates = read_gates(three_fingers(tmp_path / "core.gds", pfet=pfet, lvt=lvt))
    assert {gate.model for gate in gates} == {model}


def test_gate_over_the_diffusion_end_fails(tmp_path):
    fingers = [(1000, 1500), (2500, 3000), (5700, 6200)]
    with pytest.raises(StressError, match="no diffusion on both sides"):
        read_gates(three_fingers(tmp_path / "core.gds", fingers=fingers))


def test_poly_ending_inside_the_diffusion_fails(tmp_path):
    path = three_fingers(tmp_path / "core.gds", fingers=[(1000, 1500), (2500, 3000)])
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(66, 20)).insert(db.Box(4000, -500, 4500, 1500))
    layout.write(str(path))
    with pytest.raises(StressError, match="ends inside the diffusion"):
        read_gates(path)


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(StressError, match="carries no label"):
        read_gates(three_fingers(tmp_path / "core.gds", labels=("s", None, "g")))


def test_net_with_two_names_fails(tmp_path):
    path = three_fingers(tmp_path / "core.gds", extra_labels=[("vss", 2000, -1000)])
    with pytest.raises(StressError, match="s and vss"):
        read_gates(path)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(StressError, match="no such layout"):
        read_gates(tmp_path / "core.gds")


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_text("not a stream\n")
    with pytest.raises(StressError, match="unknown format"):
        read_gates(path)


def test_layout_without_the_top_cell_fails(tmp_path):
    path = three_fingers(tmp_path / "core.gds")
    with pytest.raises(StressError, match="no cell driver"):
        read_gates(path, top_name="driver")
