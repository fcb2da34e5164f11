import re
from pathlib import Path

import pytest

from lipzero import stress
from lipzero.layoutstress import StressError, place, read_fingers, read_gates, stressed_netlist
from stressgds import DISTANCES, three_fingers

CASES = Path(__file__).parent / "cases"
CORE = CASES / "stress_core.spice"


@pytest.fixture
def gates(tmp_path):
    return read_gates(three_fingers(tmp_path / "core.gds"))


def written(text):
    """SA and SB in nm of every line that carries them."""
    pairs = re.findall(r" sa=([0-9.]+) sb=([0-9.]+)$", text, re.MULTILINE)
    return sorted((round(float(sa) * 1000), round(float(sb) * 1000)) for sa, sb in pairs)


def test_every_finger_takes_a_gate_of_its_class(gates):
    placed = place(gates, read_fingers(CORE.read_text()))
    assert set(placed) == {"X0", "X1", "X2"}
    assert sorted(placed.values()) == sorted(DISTANCES)


def test_netlist_carries_sa_and_sb_on_the_core_alone(gates):
    text = CORE.read_text()
    lines = stressed_netlist(text, place(gates, read_fingers(text))).splitlines()
    assert written("\n".join(lines)) == sorted(DISTANCES)
    assert "XMB1 vss vss vss vss sky130_fd_pr__nfet_01v8 l=2 w=4 sa=0 sb=0 sd=0" in lines
    assert "C0 g s 1.2f" in lines


def test_netlist_without_stress_is_the_extracted_one(gates):
    text = CORE.read_text()
    unstressed = stressed_netlist(text, place(gates, read_fingers(text)), stress=False)
    assert unstressed == text.replace("\n+ ", " ")


def test_extra_finger_in_the_netlist_fails(gates):
    fingers = read_fingers((CASES / "stress_core_extra_finger.spice").read_text())
    with pytest.raises(StressError, match="3 gates in the layout, 4 fingers"):
        place(gates, fingers)


def test_finger_of_another_width_fails(gates):
    text = CORE.read_text().replace("w=2 l=0.5", "w=3 l=0.5", 1)
    with pytest.raises(StressError, match="gates in the layout"):
        place(gates, read_fingers(text))


def test_class_on_two_bulks_fails(gates):
    text = CORE.read_text().replace("X1 s g d s ", "X1 s g d d ")
    with pytest.raises(StressError, match="bulks d s"):
        place(gates, read_fingers(text))


@pytest.mark.parametrize("case, reason", [
    ("stress_core_garbled.spice", "four nodes and a model"),
    ("stress_core_cut.spice", "no complete subcircuit core"),
])
def test_garbled_netlist_fails(case, reason):
    with pytest.raises(StressError, match=reason):
        read_fingers((CASES / case).read_text())


def test_finger_with_sa_already_fails():
    text = CORE.read_text().replace("w=2 l=0.5", "w=2 l=0.5 sa=1", 1)
    with pytest.raises(StressError, match="already carries sa"):
        read_fingers(text)


class MissingFigure:
    def __init__(self, *args):
        pass

    def run(self, template, name, extra_control=()):
        return {}


@pytest.fixture
def bench(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CORE))
    monkeypatch.delenv(stress.NO_STRESS, raising=False)
    return tmp_path


def test_bench_without_layout_fails(bench, capsys):
    assert stress.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no such layout" in printed.err


def test_bench_with_garbled_netlist_fails(bench, monkeypatch, capsys):
    three_fingers(bench / "core.gds")
    monkeypatch.setattr(stress, "LAYOUT", bench / "core.gds")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stress_core_garbled.spice"))
    assert stress.main() == 1
    assert capsys.readouterr().out == ""


def test_bench_with_missing_figure_fails(bench, monkeypatch, capsys):
    layout = bench / "build" / "layout"
    layout.mkdir(parents=True)
    three_fingers(layout / "core.gds")
    monkeypatch.setattr(stress, "Simulator", MissingFigure)
    assert stress.main() == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "printed no vos_mv" in printed.err
    assert written((bench / "run" / "stressed.spice").read_text()) == sorted(DISTANCES)


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main() == 2
