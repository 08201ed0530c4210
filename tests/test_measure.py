import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, figures, netlist, read_wrdata, stress

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run_measure(*words):
    return subprocess.run([sys.executable, "-m", "measure", *words], cwd=ROOT, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# averages

def test_average_of_a_ramp_is_its_midpoint():
    t = np.linspace(0, 1e-6, 11)
    assert figures.average(t, 2 * t / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    assert figures.average(t, 2 * t / 1e-6, 0.5e-6, 1e-6) == pytest.approx(1.5)


def test_average_weighs_uneven_steps():
    t = np.array([0.0, 0.1, 1.0])
    v = np.array([0.0, 1.0, 1.0])
    assert figures.average(t, v, 0.0, 1.0) == pytest.approx(0.95)


def test_average_outside_the_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        figures.average(t, t, 0.5e-6, 2e-6)


def test_window_averages_find_both_extremes():
    t = np.linspace(0, 4e-6, 4001)
    step_up = np.where(t < 2e-6, 2.3, 2.5)
    for v, low, high in ((step_up, 2.3, 2.5), (step_up[::-1], 2.3, 2.5)):
        means = figures.window_averages(t, v, 0, 4e-6, 1e-6)
        assert means.min() == pytest.approx(low, abs=1e-4)
        assert means.max() == pytest.approx(high, abs=1e-4)


def test_peak_to_peak_of_a_sine():
    t = np.linspace(0, 1e-6, 10001)
    v = 2.4 + 0.05 * np.sin(2 * np.pi * 4e6 * t)
    assert figures.peak_to_peak(t, v, 0, 1e-6) == pytest.approx(0.1, rel=1e-3)


# settling

def test_settle_time_from_below_and_above():
    t = np.linspace(0, 10e-6, 10001)
    rising = np.minimum(1.0 + 0.5e6 * t, 2.4)
    falling = np.maximum(3.4 - 0.5e6 * t, 2.4)
    assert figures.settle_time(t, rising, 2.15, 2.65, 0) == pytest.approx(2.3e-6, rel=1e-3)
    assert figures.settle_time(t, falling, 2.15, 2.65, 0) == pytest.approx(1.5e-6, rel=1e-3)
    assert figures.settle_time(t, rising, 2.15, 2.65, 1e-6) == pytest.approx(1.3e-6, rel=1e-3)


def test_settle_time_counts_the_last_entry():
    t = np.linspace(0, 10e-6, 10001)
    v = np.where((t > 3e-6) & (t < 3.5e-6), 2.8, np.minimum(1.0 + 1e6 * t, 2.4))
    assert figures.settle_time(t, v, 2.15, 2.65, 0) == pytest.approx(3.5e-6, abs=2e-9)


def test_settle_time_is_none_when_it_never_settles():
    t = np.linspace(0, 10e-6, 101)
    assert figures.settle_time(t, 1.0 + 0.1e6 * t, 2.15, 2.65, 0) is None


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_takes_the_worst_pair_in_either_order(order):
    t = np.linspace(0, 1e-6, 101)
    pairs = [(np.full_like(t, 1.3), np.full_like(t, 1.0)), (0.5 * t / 1e-6, np.zeros_like(t))][::order]
    assert figures.forward_bias(t, pairs, 0, 1e-6) == pytest.approx(0.5)
    assert figures.forward_bias(t, pairs, 0, 0.2e-6) == pytest.approx(0.3)


def test_well_junctions_pair_each_well_with_its_stage_input_and_output():
    from measure.__main__ import _well_junctions
    from measure.waveform import Waveforms

    t = np.array([0.0, 1.0])
    nodes = {"v(xdut.xpump.v1)": 1.8, "v(xdut.xpump.v2)": 2.1, "v(vout)": 2.4,
             "v(xdut.xpump.w1)": 1.1, "v(xdut.xpump.w2)": 2.0, "v(xdut.xpump.w3)": 2.5}
    waves = Waveforms(Path("synthetic"), t, {name: np.full(2, value) for name, value in nodes.items()})
    # w1 against VDD 1.2, w2 against v1 1.8, w3 against v2 2.1 and vout 2.4
    assert figures.forward_bias(t, _well_junctions(waves, 1.2), 0.0, 1.0) == pytest.approx(0.4)
    assert len(_well_junctions(waves, 1.2)) == 6


def test_forward_bias_keeps_the_sign():
    t = np.linspace(0, 1e-6, 11)
    assert figures.forward_bias(t, [(np.zeros_like(t), np.full_like(t, 1.0))], 0, 1e-6) == pytest.approx(-1.0)


def test_rising_crossing_ignores_falls():
    t = np.linspace(0, 4, 401)
    v = np.interp(t, [0, 1, 2, 3, 4], [1, 0, 0, 1, 1])
    assert figures.rising_crossing(t, v, 0.5) == pytest.approx(2.5)
    assert figures.rising_crossing(t, v, 0.5, after=2.6) is None


# packets

def test_bursts_split_on_skipped_edges():
    half = 25e-9
    times = np.array([0, 1, 2, 5, 9, 10]) * half + 3e-9
    assert figures.burst_lengths(times, half) == [3, 1, 2]
    assert figures.burst_lengths(times[::-1], half) == [3, 1, 2]


def test_transitions_count_a_bouncing_edge_once():
    # a fall that bounces from 0.40 back up to 0.65 before it goes on, then a clean rise
    t = np.arange(8.0)
    v = np.array([1.2, 0.8, 0.40, 0.65, 0.2, 0.0, 1.2, 1.2])
    times = figures.transitions(t, v, 0.3, 0.9)
    assert times == pytest.approx([3 + 0.35 / 0.45, 5 + 0.9 / 1.2])
    assert figures.edges(t, v, 0.6).size == 4
    assert figures.transitions(t, v[::-1], 0.3, 0.9) == pytest.approx([1 + 0.9 / 1.2, 6 + 0.1 / 0.4])


def test_transitions_need_a_band():
    t = np.arange(3.0)
    with pytest.raises(MeasureError):
        figures.transitions(t, np.array([0.0, 1.0, 0.0]), 0.6, 0.6)
    assert figures.transitions(t, np.full(3, 0.5), 0.3, 0.9).size == 0


def test_whole_periods_run_from_burst_to_burst():
    half = 25e-9
    times = np.array([0, 1, 40, 41, 80]) * half
    assert figures.whole_periods(times, half, 0, 1) == pytest.approx((0, 80 * half))
    assert figures.whole_periods(times[:2], half, 0, 1) is None


# stress

DECK = """test deck
.subckt inner a b vss
xm1 a b vss vss sg13_hv_nmos w=1u l=0.45u
xc1 a n1 cap_cmim w=10u l=10u
.ends
xtop p q 0 inner
xr1 q p 0 rhigh w=0.5u l=10u
"""


def test_flatten_names_inner_nodes_as_ngspice_does(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text(DECK)
    devices = {device.name: device for device in netlist.flatten(*netlist.read([deck]))}
    assert devices["xtop.xm1"].nodes == {"d": "p", "g": "q", "s": "0", "b": "0"}
    assert devices["xtop.xc1"].nodes == {"plus": "p", "minus": "xtop.n1"}
    assert devices["xr1"].nodes == {"plus": "q", "minus": "p", "body": "0"}


def test_flatten_refuses_an_unknown_model(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("t\nx1 a b mystery\n")
    with pytest.raises(MeasureError, match="neither a kit device"):
        netlist.flatten(*netlist.read([deck]))


def _waves(tmp_path, columns):
    t = np.linspace(0, 1e-6, 101)
    lines = ["time " + " ".join(columns)] + [" ".join(f"{x:.6e}" for x in [time, *(f(time) for f in columns.values())]) for time in t]
    (tmp_path / "w.txt").write_text("\n".join(lines) + "\n")
    return read_wrdata(tmp_path / "w.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_picks_the_larger_in_either_order(tmp_path, order):
    waves = _waves(tmp_path, {"a": lambda t: 3.0 * t / 1e-6, "b": lambda t: -0.2, "c": lambda t: 1.0})
    devices = [netlist.Device("xlow", "cap_cmim", {"plus": "c", "minus": "0"}),
               netlist.Device("xhigh", "cap_cmim", {"plus": "a", "minus": "b"})][::order]
    volts, name, pair, when = stress.worst_pair(devices, waves)
    assert name == "xhigh" and pair == "plus-minus"
    assert volts == pytest.approx(3.2)
    assert when == pytest.approx(1e-6)


def test_worst_pair_takes_the_sign_off_the_difference(tmp_path):
    waves = _waves(tmp_path, {"a": lambda t: 1.0, "b": lambda t: 3.0})
    device = netlist.Device("x", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "0", "b": "0"})
    assert stress.worst_pair([device], waves)[0] == pytest.approx(3.0)


# files

def test_reader_checks_names_and_reach():
    waves = read_wrdata(CASES / "wakeup.txt", names=["v(vout)"], until=7e-6)
    assert waves.time[-1] == pytest.approx(7e-6)
    with pytest.raises(MeasureError, match="no vector"):
        waves["v(nothere)"]


def test_truncated_waveform_fails():
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(CASES / "wakeup_truncated.txt", until=7e-6)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError, match="not a number|columns"):
        read_wrdata(CASES / "wakeup_garbled.txt")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such waveform"):
        read_wrdata(tmp_path / "absent.txt")


# command line

def test_wakeup_figures_of_the_synthetic_case():
    done = run_measure("wakeup", "--file", str(CASES / "wakeup.txt"), "--until", "7e-6", "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["t_wake_us"] == pytest.approx(0.95 / 0.6, abs=0.01)
    assert values["t_ready_us"] == pytest.approx(2.1, abs=0.01)
    assert values["vout_ready_v"] == pytest.approx(2.4, abs=0.002)
    assert values["ripple_mv"] == pytest.approx(100, abs=1)
    assert (values["packets"], values["droops"], values["burst_max"]) == (18, 17, 2)


@pytest.mark.parametrize("case", ["wakeup_truncated.txt", "wakeup_garbled.txt"])
def test_wakeup_command_fails_on_a_bad_file(case):
    done = run_measure("wakeup", "--file", str(CASES / case), "--until", "7e-6", "--vdd", "1.2")
    assert done.returncode != 0
    assert "Error:" in done.stderr
    assert "t_wake_us" not in done.stdout


def test_pdpulse_figures_of_the_synthetic_case():
    done = run_measure("pdpulse", "--file", str(CASES / "pdpulse.txt"), "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["tpd_ns"] == pytest.approx(20, abs=1.5)
    assert values["vpeak_v"] == pytest.approx(2.7, abs=0.002)
    assert values["t_back_us"] == pytest.approx(1.78, abs=0.01)
    assert values["vavg_v"] == pytest.approx(2.4196, abs=0.001)


def test_pdpulse_command_fails_on_a_truncated_run():
    done = run_measure("pdpulse", "--file", str(CASES / "pdpulse_truncated.txt"), "--vdd", "1.2")
    assert done.returncode != 0
    assert "short of" in done.stderr
    assert "vpeak_v" not in done.stdout


def test_pdpulse_command_wants_one_pulse(tmp_path):
    lines = (CASES / "pdpulse.txt").read_text().splitlines()
    header, rows = lines[0], [line.split() for line in lines[1:]]
    for row in rows[2000:2010]:
        row[3] = "1.2"
    (tmp_path / "two.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    done = run_measure("pdpulse", "--file", str(tmp_path / "two.txt"), "--vdd", "1.2")
    assert done.returncode != 0
    assert "one pulse" in done.stderr


# bench wiring

def _subcircuit(path, name):
    subcircuits, _ = netlist.read([path])
    ports, body = subcircuits[name]
    return ports, [line.lower().split() for line in body]


def test_standby_probes_keep_the_macro_wiring():
    _, macro = _subcircuit(ROOT / "spice/medboost.spice", "medboost")
    _, probed = _subcircuit(ROOT / "bench/standby.spice", "medboost_probed")
    supplies = {"clock_supply": "vdd", "pump_supply": "vdd", "compare_supply": "vdd", "park_supply": "vdd",
                "control_supply": "vdd", "divide_supply": "vout"}
    assert sorted([supplies.get(word, word) for word in line] for line in probed) == sorted(macro)


# liberty leakage

def test_leakage_sums_cells_over_the_nominal_voltage(tmp_path):
    from measure import liberty
    counts = {"cell_a": 2, "cell_b": 1}
    amps = liberty.leakage_amps(CASES / "two_cells.lib", counts)
    assert amps == pytest.approx((2 * 600 + 2400) * 1e-12 / 1.2)


def test_leakage_fails_for_a_cell_without_a_figure():
    from measure import liberty
    with pytest.raises(MeasureError, match="cell_c"):
        liberty.leakage_amps(CASES / "two_cells.lib", {"cell_c": 1})
    with pytest.raises(MeasureError, match="cell_d"):
        liberty.leakage_amps(CASES / "two_cells.lib", {"cell_d": 1})


def test_cell_counts_add_spice_and_verilog_netlists(tmp_path):
    from measure import liberty
    spice = tmp_path / "ctrl.spice"
    spice.write_text(".subckt ctrl a y vdd vss\nxu0 y a vdd vss sg13g2_inv_1\nxu1 n1 y vdd vss sg13g2_inv_1\n"
                     "asense [a] [a_d] bridge\n.ends ctrl\n")
    verilog = tmp_path / "registers.v"
    verilog.write_text("module registers (input a, output y);\n  wire n;\n  sg13g2_inv_1 u1 (.A(a), .Y(n));\n"
                       "  sg13g2_dfrbpq_1 u2 (.CLK(a), .D(n), .Q(y), .RESET_B(a));\nendmodule\n")
    assert liberty.cell_counts(spice, verilog) == {"sg13g2_inv_1": 3, "sg13g2_dfrbpq_1": 1}


def test_cell_counts_fail_on_a_netlist_without_cells(tmp_path):
    from measure import liberty
    empty = tmp_path / "empty.v"
    empty.write_text("module empty;\nendmodule\n")
    with pytest.raises(MeasureError, match="no cell instances"):
        liberty.cell_counts(empty)


# stress deck

def test_stress_deck_reads_project_includes_and_drops_block_netlists(tmp_path):
    from measure import stress_run
    (tmp_path / "fixture.spice").write_text("* fixture\nvdd vdd 0 1.2\n")
    (tmp_path / "bench.spice").write_text("title line\n.include fixture.spice\n.include ../build/spice/pump_core.spice\n"
                                          "x1 a b sub\n.control\nrun\n.endc\n.end\n")
    lines = stress_run.inline(tmp_path / "bench.spice")
    assert lines == ["* fixture", "vdd vdd 0 1.2", "x1 a b sub"]
