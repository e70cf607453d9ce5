import pytest

from binnacle import fingers

PAIR = """.subckt amp a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.2 ps=2 w=1 l=0.5
C0 a b 1e-15
.ends amp"""


def _devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("XM")]


def test_fingers_with_swapped_ends_join_with_their_areas():
    [device] = _devices(fingers.merged(PAIR))
    parameters = dict(word.split("=") for word in device[6:])
    assert device[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert (parameters["m"], parameters["mult"]) == ("2", "2")
    assert float(parameters["ad"]) == pytest.approx((0.2 + 0.2) / 2)
    assert float(parameters["as"]) == pytest.approx((0.4 + 0.6) / 2)
    assert float(parameters["ps"]) == pytest.approx(5.0)


def test_other_gate_or_length_stays_apart():
    text = PAIR.replace("X1 b g a", "X1 b h a")
    assert len(_devices(fingers.merged(text))) == 2
    text = PAIR.replace("w=1 l=0.5\nC0", "w=1 l=1\nC0")
    assert len(_devices(fingers.merged(text))) == 2


def test_capacitors_and_ports_pass_unchanged():
    lines = fingers.merged(PAIR).split("\n")
    assert "C0 a b 1e-15" in lines
    assert lines[0] == ".subckt amp a b g vss" and lines[-1] == ".ends amp"


def test_count_of_devices_before_and_after():
    assert fingers.device_count(PAIR) == 2
    assert fingers.device_count(fingers.merged(PAIR)) == 1


@pytest.mark.parametrize("line", ["X2 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=x",
                                  "X2 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=2",
                                  "X2 a g b vss sky130_fd_pr__nfet_01v8 w=1"])
def test_garbled_finger_fails(line):
    with pytest.raises(ValueError):
        fingers.merged(PAIR.replace("C0", line + "\nC0"))
