"""Switch table script tests."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import switch_table as st  # noqa: E402

TINY = """* tiny
.subckt pair A B G params: wide=2u
xn A G B 0 sg13_lv_nmos w={wide} l=0.13u ng=2  $ comment
xc B 0 cparasitic c=10f
.ends pair
.subckt top IN OUT G
xa IN OUT G pair wide=6u
xb OUT mid G pair
.ends top
"""


def sweep_results(levels, ohms, key):
    return st.Results(levels, {key: ohms}, {}, {}, {})


def test_numbers_with_suffixes():
    print("reading SPICE numbers")
    assert st.number("10u") == pytest.approx(10e-6)
    assert st.number("1.5meg") == pytest.approx(1.5e6)
    assert st.number("60f") == pytest.approx(60e-15)
    with pytest.raises(st.TableError):
        st.number("ten")


def test_flatten_maps_ports_and_parameters():
    print("flattening a two-level netlist with a parameter override")
    netlist = st.Netlist(st.read_netlists([TINY]), top="top")
    first = netlist.leaf("xa.xn")
    assert first.nodes == ["in", "g", "out", "0"]
    assert first.values["w"] == pytest.approx(6e-6)
    second = netlist.leaf("xb.xn")
    assert second.nodes == ["out", "g", "mid", "0"]
    assert second.values["w"] == pytest.approx(2e-6)
    assert netlist.by_node["out"] == {"xa.xn", "xa.xc", "xb.xn"}


def test_unknown_model_fails():
    print("rejecting a device of an unknown model")
    text = ".subckt top A\nxq A 0 nokit_nmos w=1u\n.ends top\n"
    with pytest.raises(st.TableError):
        st.Netlist(st.read_netlists([text]), top="top")


def test_single_pole_time_constant():
    print("checking 1 kohm on 1 pF")
    network = st.Network().r("a", "0", 1e3).c("a", "0", 1e-12)
    assert network.tau() == pytest.approx(1e-9, rel=1e-6)
    assert network.load() == pytest.approx(1e-12)


def test_ladder_takes_the_slow_pole():
    print("checking a two-section ladder against its slow pole")
    network = st.Network().r("0", "a", 1e3).r("a", "b", 1e3).c("a", "0", 1e-12).c("b", "0", 1e-12)
    expected = 1e-9 * 2 / (3 - 5 ** 0.5)
    assert network.tau() == pytest.approx(expected, rel=1e-6)


def test_floating_node_is_left_out():
    print("leaving out the mode of a node that no resistor reaches")
    network = (st.Network().r("a", "0", 1e3).c("a", "0", 1e-12).c("a", "b", 1e-12)
               .c("b", "0", 1e-12))
    assert network.tau() == pytest.approx(1.5e-9, rel=1e-6)


def test_network_that_cannot_settle_fails():
    print("rejecting a network without resistors and one with a negative value")
    with pytest.raises(st.TableError):
        st.Network().c("a", "0", 1e-12).tau()
    with pytest.raises(st.TableError):
        st.Network().r("a", "0", -1e3).c("a", "0", 1e-12).tau()


def resistance_context(levels, ohms, names=("xn",)):
    netlist = st.Netlist(st.read_netlists([TINY]), top="top")
    key = tuple(sorted(netlist.leaf("xa." + name).size() for name in names))
    context = st.Evaluator(netlist, 1.08, sweep_results(levels, ohms, key))
    return context, ["xa." + name for name in names]


def test_worst_resistance_over_the_levels(monkeypatch):
    print("picking the worst resistance within the levels, in both orders")
    levels = [0.1 * k for k in range(11)]
    ohms = [100, 120, 150, 200, 400, 900, 7000, 800, 300, 150, 100]
    monkeypatch.setitem(st.LEVELS, "test_mid", lambda vdd: (0.4, 0.8))
    monkeypatch.setitem(st.LEVELS, "test_low", lambda vdd: (0.1, 0.3))
    context, names = resistance_context(levels, ohms)
    assert context.ron(names, "test_mid") == pytest.approx(7000)
    assert context.ron(names, "test_low") == pytest.approx(200)
    context, names = resistance_context(levels, list(reversed(ohms)))
    assert context.ron(names, "test_mid") == pytest.approx(7000)
    assert context.ron(names, "test_low") == pytest.approx(800)


def test_switch_that_does_not_conduct_fails(monkeypatch):
    print("failing on a switch that leaks backwards within its levels")
    levels = [0.1 * k for k in range(11)]
    ohms = [100, 120, 150, 200, -4e9, 900, 700, 800, 300, 150, 100]
    monkeypatch.setitem(st.LEVELS, "test_mid", lambda vdd: (0.3, 0.6))
    context, names = resistance_context(levels, ohms)
    with pytest.raises(st.TableError):
        context.ron(names, "test_mid")


def test_levels_outside_the_sweep_fail(monkeypatch):
    print("failing on levels beyond the sweep")
    levels = [0.1 * k for k in range(6)]
    monkeypatch.setitem(st.LEVELS, "test_high", lambda vdd: (0.4, 0.9))
    context, names = resistance_context(levels, [100.0] * 6)
    with pytest.raises(st.TableError):
        context.ron(names, "test_high")


def write_sweep(path, text):
    path.write_text(text)
    return str(path)


def test_sweep_file_is_read(tmp_path):
    print("reading a resistance sweep")
    path = write_sweep(tmp_path / "sweep.txt", " v-sweep ron_0 ron_1\n 0 100 200\n 0.5 300 400\n")
    levels, curves = st.read_sweep(path, 2)
    assert levels == [0.0, 0.5]
    assert curves == [[100.0, 300.0], [200.0, 400.0]]


def test_broken_sweep_files_fail(tmp_path):
    print("failing on a missing, garbled or short sweep")
    with pytest.raises(st.TableError):
        st.read_sweep(str(tmp_path / "missing.txt"), 1)
    garbled = write_sweep(tmp_path / "garbled.txt", " v-sweep ron_0\n 0 100\n 0.5 abc\n")
    with pytest.raises(st.TableError):
        st.read_sweep(garbled, 1)
    short = write_sweep(tmp_path / "short.txt", " v-sweep ron_0\n 0 100\n")
    with pytest.raises(st.TableError):
        st.read_sweep(short, 2)
    empty = write_sweep(tmp_path / "empty.txt", " v-sweep ron_0 ron_1\n")
    with pytest.raises(st.TableError):
        st.read_sweep(empty, 2)


def test_log_values_and_failed_measurements(tmp_path):
    print("reading echoed values and failing on a failed meas")
    values = st.read_values("cap_m0d = 8.37E-14\nstart_3               =  1.05e-08\nend_3 = 3.1E-08\n")
    assert values == {"cap_m0d": pytest.approx(8.37e-14), "end_3": pytest.approx(3.1e-8)}
    with pytest.raises(st.TableError):
        st.read_values("start_3 = 1.05E-08x\n")

    netlist = st.Netlist(st.read_netlists([TINY]), top="top")
    row = st.Row("pair", "test", ["xa.xn"], "vcmo", None, 10, "xa.xn", "xa.xn")
    write_sweep(tmp_path / "switch_ron.txt", " v-sweep ron_0\n 0 100\n 1 100\n")
    size = netlist.leaf("xa.xn").size()
    good = "start_0 = 1E-08\nend_0 = 3.5E-08\n" + "".join(
        f"cap_m0{code} = 1E-15\n" for code in "dsog")
    results = st.collect(str(tmp_path), good, [(size,)], [size], [], [row])
    assert results.phases[0] == pytest.approx(25e-9)
    assert results.mos_caps[(size, "on")] == pytest.approx(1e-15)
    for log in (good.replace("end_0 = 3.5E-08", "end_0 = -1"),
                good.replace("cap_m0g = 1E-15\n", ""),
                good + "Error: measure  end_0  when(WHEN) : out of interval\n",
                good.replace("end_0 = 3.5E-08", "end_0 = 2.0E-07")):
        with pytest.raises(st.TableError):
            st.collect(str(tmp_path), log, [(size,)], [size], [], [row])


def test_slice_rows_follow_the_cells():
    print("building the rows of the slice from its cells")
    netlist = st.load_netlist()
    rows = st.build_rows(netlist)
    first = netlist.instance("integ1")
    titles = {(row.block, row.title) for row in rows}
    assert ("integ1", "zero sample, plate short") in titles
    assert ("integ1", "premodulator (F and S)") in titles
    for row in rows:
        for name in row.devices:
            assert netlist.leaf(name).model in st.MOS_MODELS

    # The zero sample shorts the two bottom plates, it ties neither to VCMO
    zero = [row for row in rows if row.title.startswith("zero sample")][0]
    for name in zero.devices:
        leaf = netlist.leaf(name)
        assert {leaf.nodes[0], leaf.nodes[2]} == {first + "botp", first + "botn"}
    rule = {row.title: row.rule for row in rows if row.block == "integ1"}
    assert rule["premodulator (F and S)"] == 7
    assert rule["zero sample, plate short"] == 10


def test_closest_rows_in_both_orders():
    print("ranking rows by their margin over the rule, in both orders")
    row_seven = st.Row("a", "input", [], "vcmo", None, 7)
    row_ten = st.Row("b", "reset", [], "vcmo", None, 10)
    tight = st.Line(row_seven, 500.0, 1e-12, 4e-9, 24e-9, 1.2)
    loose = st.Line(row_ten, 500.0, 1e-12, 1e-9, 24e-9, 1.2)
    assert tight.count == pytest.approx(6.0)
    assert not tight.passed and loose.passed
    assert [line.row.block for line in st.closest_rows([tight, loose], 1)] == ["a"]
    assert [line.row.block for line in st.closest_rows([loose, tight], 1)] == ["a"]


def test_input_phase_starts_at_the_later_gate(tmp_path):
    print("starting the input phase at the later of its gate and the top-plate switch, in both orders")
    netlist = st.Netlist(st.read_netlists([TINY]), top="top")
    row = st.Row("pair", "input", ["xa.xn"], "vcmo", None, 7, "xa.xn", "xb.xn", also="xb.xn")
    write_sweep(tmp_path / "switch_ron.txt", " v-sweep ron_0\n 0 100\n 1 100\n")
    size = netlist.leaf("xa.xn").size()
    caps = "".join(f"cap_m0{code} = 1E-15\n" for code in "dsog")

    def phase(log):
        return st.collect(str(tmp_path), log + caps, [(size,)], [size], [], [row]).phases[0]

    assert phase("start_0 = 1E-08\nalso_0 = 1.2E-08\nend_0 = 3.6E-08\n") == pytest.approx(24e-9)
    assert phase("start_0 = 1.2E-08\nalso_0 = 1E-08\nend_0 = 3.6E-08\n") == pytest.approx(24e-9)
    for log in ("start_0 = 1E-08\nend_0 = 3.6E-08\n",
                "start_0 = 1E-08\nalso_0 = -1\nend_0 = 3.6E-08\n",
                "start_0 = 1E-08\nalso_0 = 3.7E-08\nend_0 = 3.6E-08\n"):
        with pytest.raises(st.TableError):
            phase(log)


def test_input_row_measures_both_gates():
    print("writing the start of the input phase at both gates")
    netlist = st.load_netlist()
    rows = st.build_rows(netlist)
    first = netlist.instance("integ1")
    lines = st.measure_section(netlist, rows)
    index = [k for k, row in enumerate(rows) if row.title == "premodulator (F and S)"][0]
    assert rows[index].also == first + "xt1p"
    start = [line for line in lines if line.startswith(f"meas tran start_{index} ")][0]
    also = [line for line in lines if line.startswith(f"meas tran also_{index} ")][0]
    assert "when v(sf)=" in start and " rise=1 " in start
    assert "when v(t1)=" in also and " rise=1 " in also
    assert not any(line.startswith("meas tran also_") and not line.startswith(f"meas tran also_{index} ")
                   for line in lines)
