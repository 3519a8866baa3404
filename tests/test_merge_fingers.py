import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            name, nodes, model, params = merge_fingers.split_device(line)
            found[name] = (nodes, model, params)
    return found


def netlist(body, ports="a b vss"):
    return f"* test\n.subckt cell_flat {ports}\n{body}\n.ends\n"


# three fingers sharing diffusion: d s d s, so the drain has two outer halves and one shared
THREE_FINGERS = f"""X0 d g s vss {NFET} ad=1.0 pd=4.0 as=0.5 ps=2.0 w=2 l=1
X1 s g d vss {NFET} ad=0.5 pd=2.0 as=0.5 ps=2.0 w=2 l=1
X2 d g s vss {NFET} ad=0.5 pd=2.0 as=1.0 ps=4.0 w=2 l=1"""


def test_fingers_merge_with_m_and_mult():
    text = merge_fingers.merge(netlist(THREE_FINGERS, "d g s vss"), "cell", ["d", "g", "s", "vss"])
    found = devices(text)
    assert len(found) == 1
    nodes, model, params = found["X0"]
    assert nodes == ["d", "g", "s", "vss"] and model == NFET
    assert params["m"] == "3" and params["mult"] == "3"
    assert params["w"] == "2" and params["l"] == "1"


def test_junctions_summed_by_net_in_either_orientation():
    text = merge_fingers.merge(netlist(THREE_FINGERS, "d g s vss"), "cell", ["d", "g", "s", "vss"])
    params = devices(text)["X0"][2]
    # drain: 1.0 + 0.5 + 0.5 = 2.0 over three fingers; source: 0.5 + 0.5 + 1.0 = 2.0
    assert float(params["ad"]) * 3 == pytest.approx(2.0)
    assert float(params["as"]) * 3 == pytest.approx(2.0)
    assert float(params["pd"]) * 3 == pytest.approx(8.0)
    assert float(params["ps"]) * 3 == pytest.approx(8.0)


def test_unequal_junctions_keep_their_side():
    body = f"""X0 d g s vss {NFET} ad=3.0 pd=6.0 as=1.0 ps=2.0 w=2 l=1
X1 s g d vss {NFET} ad=1.0 pd=2.0 as=3.0 ps=6.0 w=2 l=1"""
    text = merge_fingers.merge(netlist(body, "d g s vss"), "cell", ["d", "g", "s", "vss"])
    params = devices(text)["X0"][2]
    assert float(params["ad"]) == pytest.approx(3.0)
    assert float(params["as"]) == pytest.approx(1.0)

    swapped = f"""X0 s g d vss {NFET} ad=1.0 pd=2.0 as=3.0 ps=6.0 w=2 l=1
X1 d g s vss {NFET} ad=3.0 pd=6.0 as=1.0 ps=2.0 w=2 l=1"""
    text = merge_fingers.merge(netlist(swapped, "d g s vss"), "cell", ["d", "g", "s", "vss"])
    nodes, _, params = devices(text)["X0"]
    assert nodes[0] == "s"
    assert float(params["ad"]) == pytest.approx(1.0)
    assert float(params["as"]) == pytest.approx(3.0)


def test_other_widths_gates_and_lengths_stay_apart():
    body = f"""X0 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=4 l=1
X2 d g s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=2
X3 d h s vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1"""
    ports = ["d", "g", "h", "s", "vss"]
    text = merge_fingers.merge(netlist(body, " ".join(ports)), "cell", ports)
    assert len(devices(text)) == 4
    assert all(params["m"] == "1" for _, _, params in devices(text).values())


def test_ports_follow_the_schematic_and_dummies_are_dropped():
    body = f"""X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1
X1 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 b vss 2.5f $ **FLOATING
C1 a vss 0
C2 a b 1.5f"""
    text = merge_fingers.merge(netlist(body, "vss b a"), "cell", ["a", "b", "vss"])
    assert text.splitlines()[0] == ".subckt cell a b vss"
    assert len(devices(text)) == 2
    wiring = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert wiring == [["C0", "a", "b", "1.5f"], ["C1", "b", "vss", "2.5f"]]


def test_port_mismatch_fails():
    body = f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1"
    with pytest.raises(merge_fingers.NetlistError, match="missing"):
        merge_fingers.merge(netlist(body, "a b vss"), "cell", ["a", "b", "c", "vss"])


@pytest.mark.parametrize("body", [
    "C0 a b",
    f"X0 a b vss vss {NFET} pd=4 as=1 ps=4 w=2 l=1",
    f"X0 a b vss vss {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=1 m=2",
    "R0 a b 100",
    "C0 a b 1.5q",
])
def test_garbled_lines_fail(body):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(body), "cell", ["a", "b", "vss"])


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt cell_flat a b vss\n", "cell", ["a", "b", "vss"])


def test_schematic_ports_read_across_continuations():
    text = ".subckt other x y\n.ends\n.subckt cell a\n+ b vss\n.ends\n"
    assert merge_fingers.subckt_ports(text, "cell") == ["a", "b", "vss"]
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.subckt_ports(text, "missing")
