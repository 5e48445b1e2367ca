import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "merge_parallel", Path(__file__).resolve().parents[1] / "layout" / "merge_parallel.py")
merge_parallel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_parallel)

HEADER = ".subckt pair a b g vss\n"
FOOTER = ".ends pair\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_instance_with_their_areas_shared():
    text = (HEADER
            + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=4 l=0.15\n"
            + "C0 a vss 1e-15\n"
            # the same finger drawn the other way round
            + "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.7 ps=7 w=4 l=0.15\n"
            + FOOTER)
    merged = merge_parallel.merge(text)
    found = devices(merged)
    assert len(found) == 1
    values = parameters(found[0])
    assert found[0][1:4] == ["a", "g", "b"]
    # a's areas are 0.1 and 0.7 over two devices, b's 0.3 and 0.5
    assert float(values["ad"]) == pytest.approx(0.4)
    assert float(values["as"]) == pytest.approx(0.4)
    assert float(values["pd"]) == pytest.approx(4.0)
    assert values["mult"] == "2" and values["m"] == "2"
    assert "C0 a vss 1e-15" in merged
    assert merged.index("X0") < merged.index("C0")


def test_unequal_areas_land_on_their_own_terminal():
    text = (HEADER
            + "X0 b g a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=9 as=0.1 ps=1 w=1 l=0.15\n"
            + "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=9 as=0.1 ps=1 w=1 l=0.15\n"
            + FOOTER)
    values = parameters(devices(merge_parallel.merge(text))[0])
    # the nets are put in order a, b, so b's drain area becomes the source area
    assert float(values["ad"]) == pytest.approx(0.1)
    assert float(values["as"]) == pytest.approx(0.9)


def test_devices_of_other_size_gate_or_model_stay_apart():
    text = (HEADER
            + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.15\n"
            + "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
            + "X2 a a b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.15\n"
            + "X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.15\n"
            + "X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 l=0.15\n"
            + FOOTER)
    found = devices(merge_parallel.merge(text))
    assert [words[0] for words in found] == ["X0", "X1", "X2", "X3"]
    assert parameters(found[0])["mult"] == "2"
    assert all(parameters(words)["mult"] == "1" for words in found[1:])


@pytest.mark.parametrize("line", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 l=x\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 nf=2\n",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=4 l 0.15\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(HEADER + line + FOOTER)


def test_netlist_without_subcircuit_fails():
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge("")
