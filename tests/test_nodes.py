import pytest

from kabru import nodes
from kabru.measure import MeasurementError

HEADER = ".subckt kabru_ring vring vssa en vbp vbn ring0 ring1 ring2 ring3 ring4 ring5 ring6\n"

# every ring net carries 2 fF except ring0 (1.5 fF), with a 0.5 fF coupling
# between ring0 and ring1, values in several SPICE forms and one continuation
KNOWN = HEADER + """\
X0 ring1 ring0 n1 vssa sky130_fd_pr__nfet_01v8_lvt w=0.96 l=0.375
C0 ring0 vssa 1.0f
Cw1 ring0 ring1 0.5f
C2 ring1 vring 1.5e-15
C3 ring2 vssa 2f
C4 ring3 vbp 2.0fF
C5 ring4 vssa 2000a
C6 RING5 vssa 0.002p
C7 ring6 vssa
+ 2e-15
C8 vbp vbn 7f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "kabru_ring.spice"
    path.write_text(text)
    return path


def deck(values):
    """A netlist giving each ring net its own capacitor to vssa, in fF."""
    lines = [f"C{index} ring{index} vssa {value}f" for index, value in enumerate(values)]
    return HEADER + "\n".join(lines) + "\n.ends\n"


def test_known_answer(tmp_path):
    totals = nodes.node_capacitance(write(tmp_path, KNOWN))
    expected = [1.5, 2.0, 2.0, 2.0, 2.0, 2.0, 2.0]
    for index, value in enumerate(expected):
        assert totals[f"ring{index}"] == pytest.approx(value * 1e-15, rel=1e-9)
    assert nodes.spread_pct(totals) == pytest.approx(100 * 0.5 / (13.5 / 7), rel=1e-9)


@pytest.mark.parametrize("heavy,light", [(0, 6), (6, 0), (3, 4)])
def test_spread_takes_the_worst_pair_in_either_order(tmp_path, heavy, light):
    values = [4.0] * 7
    values[heavy] = 4.2
    values[light] = 3.9
    totals = nodes.node_capacitance(write(tmp_path, deck(values)))
    assert nodes.spread_pct(totals) == pytest.approx(100 * 0.3 / (sum(values) / 7), rel=1e-9)


def test_equal_nodes_have_no_spread(tmp_path):
    totals = nodes.node_capacitance(write(tmp_path, deck([3.0] * 7)))
    assert nodes.spread_pct(totals) == 0


@pytest.mark.parametrize("text,value", [("2.5e-16", 2.5e-16), ("0.25f", 0.25e-15), ("250a", 250e-18),
                                        ("1.2meg", 1.2e6), ("3p", 3e-12), (".5fF", 0.5e-15)])
def test_spice_values(text, value):
    assert nodes.spice_value(text) == pytest.approx(value, rel=1e-12)


def test_main_prints_each_node_and_the_spread(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, KNOWN)))
    assert nodes.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == [f"node_fF_ring{index}" for index in range(7)] + ["spread_pct"]
    assert float(printed["node_fF_ring0"]) == pytest.approx(1.5)
    assert float(printed["node_fF_ring1"]) == pytest.approx(2.0)
    assert float(printed["spread_pct"]) == pytest.approx(25.9259, abs=1e-4)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        nodes.node_capacitance(tmp_path / "absent.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert nodes.main([]) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert nodes.main([]) == 1


@pytest.mark.parametrize("line", [
    "C9 ring2 vssa",
    "C9 ring2 vssa two",
    "C9 ring2 vssa 1f 2f",
    "C9 ring2 vssa -1f",
    "C9 ring2 vssa nan",
])
def test_garbled_capacitor_fails(tmp_path, line):
    path = write(tmp_path, KNOWN.replace(".ends", line + "\n.ends"))
    with pytest.raises(MeasurementError):
        nodes.node_capacitance(path)
    assert nodes.main([str(path)]) == 1


def test_missing_ring_net_fails(tmp_path):
    path = write(tmp_path, KNOWN.replace("C7 ring6 vssa\n+ 2e-15\n", ""))
    with pytest.raises(MeasurementError, match="ring6"):
        nodes.node_capacitance(path)
    assert nodes.main([str(path)]) == 1
