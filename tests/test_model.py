import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.waveform import Waveforms
from model import characterise
from model.__main__ import wakeup_figures
from model.simulate import Runner, deck_params, set_params, wakeup_schedule

ROOT = Path(__file__).parent.parent
VDD = 1.2
HALF = 25e-9


def waves(t, **columns):
    return Waveforms(Path("synthetic"), t, {name.replace("_", "(", 1) + ")": value for name, value in columns.items()})


def levels(t, toggles, start=0.0, high=VDD, edge=0.1e-9):
    """A logic signal that toggles at the given times, with linear edges."""
    value = np.full_like(t, start * high)
    state = start
    for when in sorted(toggles):
        state = 1 - state
        ramp = np.clip((t - when) / edge, 0, 1)
        value = np.where(t >= when, (1 - state) * high + (2 * state - 1) * high * ramp, value)
    return value


# pump characteristic

def ramp_waves(capacitance=4e-12, stop=1.09e-6):
    """A held VOUT bent from 2 V/us to 1 V/us at 1.8 V, and a pump of known current and output capacitance."""
    t = np.arange(0, stop, 0.05e-9)
    edges = 10e-9 + HALF * np.arange(int((stop - 10e-9) / HALF) + 1)
    vout = np.interp(t, [0, 40e-9, 340e-9, stop], [1.2, 1.2, 1.8, 2.55])
    held = 60e-6 - 5e-6 * (vout - 1.5)
    output = held - capacitance * np.gradient(vout, t)
    return waves(t, v_clk=levels(t, edges), v_vout=vout, i_vhold=output, i_vvin=-4 * held, i_vdrv=np.full_like(t, -20e-6))


RAMP = {"tramp": 40e-9, "tbend": 340e-9, "tend": 1.09e-6}


def test_pump_current_at_a_held_output_from_a_bent_ramp():
    rows = characterise.pump(ramp_waves(), VDD, RAMP)
    assert sorted(set(np.round(rows[:, 1] / 1e6, 3))) == pytest.approx([1.0, 2.0])
    held, capacitance = characterise.output_capacitance(rows)
    assert capacitance == pytest.approx(4e-12, rel=0.02)
    assert held[:, 1] == pytest.approx(60e-6 - 5e-6 * (held[:, 0] - 1.5), rel=2e-3)
    assert held[:, 2] == pytest.approx(4 * held[:, 1] + 20e-6, rel=2e-3)


def test_output_capacitance_of_a_pump_without_one():
    _, capacitance = characterise.output_capacitance(characterise.pump(ramp_waves(capacitance=0.0), VDD, RAMP))
    assert abs(capacitance) < 0.05e-12


def test_pump_rows_of_a_short_ramp_fail():
    with pytest.raises(MeasureError, match="fewer than three half periods"):
        characterise.pump(ramp_waves(), VDD, {"tramp": 40e-9, "tbend": 340e-9, "tend": 400e-9})


def test_table_interpolates_on_its_grid():
    rows = np.array([[1.25, 50e-6, 200e-6], [2.65, 36e-6, 180e-6]])
    points = characterise.table(rows)
    assert points[0, 0] == pytest.approx(1.3)
    assert points[-1, 0] == pytest.approx(2.6)
    assert np.interp(2.0, points[:, 0], points[:, 1]) == pytest.approx(50e-6 - 14e-6 * 0.75 / 1.4)


def test_table_of_a_short_ramp_fails():
    with pytest.raises(MeasureError, match="less than two points"):
        characterise.table(np.array([[2.31, 40e-6, 0.0], [2.38, 39e-6, 0.0]]))


# clock driver and comparator timing

DECK = {"tramp": 40e-9, "tend": 684e-9, "ttap": 200e-9, "tflip": 686e-9}


def driver_waves(phase=3e-9, strobe=10e-9, decide=2e-9, offset=1e-3, stop=784e-9):
    t = np.arange(0, stop, 0.02e-9)
    edges = 10e-9 + HALF * np.arange(int((stop - 10e-9) / HALF) + 1)
    pumping = edges[edges < DECK["tend"]]
    difference = np.interp(t, [0, DECK["ttap"], DECK["tend"]], [-6e-3, -6e-3, 6e-3])
    flips = DECK["tflip"] + HALF * np.arange(4)
    for number, when in enumerate(flips):
        difference = np.where(t >= when, -10e-3 if number % 2 == 0 else 10e-3, difference)
    decisions, state = [], 0
    for edge in edges:
        above = int(np.interp(edge + strobe, t, difference) > offset)
        if above != state:
            decisions.append(edge + strobe + decide)
            state = above
    return waves(t, v_clk=levels(t, edges), v_p1=levels(t, pumping + phase - 0.5e-9),
                 v_p2=levels(t, pumping + phase + 0.5e-9, start=1),
                 v_strobe=levels(t, np.sort(np.concatenate([edges + 0.7e-9, edges + strobe])), start=1),
                 v_cmp=levels(t, decisions), v_inp=0.6 + difference, v_inn=np.full_like(t, 0.6))


def test_timing_of_a_known_driver():
    result, pumping = characterise.timing(driver_waves(), VDD, DECK)
    assert result["phase_delay"] == pytest.approx(3e-9, abs=0.1e-9)
    assert result["strobe_delay"] == pytest.approx(10e-9, abs=0.1e-9)
    assert result["comparator_delay"] == pytest.approx(2e-9, abs=0.1e-9)
    assert result["comparator_offset"] == pytest.approx(1e-3, abs=0.6e-3)
    assert pumping.max() < DECK["tend"]


def test_timing_finds_an_offset_of_either_sign():
    result, _ = characterise.timing(driver_waves(offset=-2e-3, strobe=12e-9), VDD, DECK)
    assert result["comparator_offset"] == pytest.approx(-2e-3, abs=0.6e-3)
    assert result["strobe_delay"] == pytest.approx(12e-9, abs=0.1e-9)


def test_timing_without_a_strobe_fails():
    synthetic = driver_waves()
    synthetic.columns["v(strobe)"] = np.full_like(synthetic.time, VDD)
    with pytest.raises(MeasureError, match="made no strobe"):
        characterise.timing(synthetic, VDD, DECK)


def test_packet_time_constant_of_exponential_packets():
    t = np.arange(0, 600e-9, 0.02e-9)
    edges = 10e-9 + HALF * np.arange(23)
    current = np.full_like(t, -5e-6)
    for edge in edges:
        after = t - edge - 3e-9
        current += np.where(after > 0, 1e-12 / 3e-9 * np.exp(-after / 3e-9), 0)
    synthetic = waves(t, i_vhold=current, v_vout=np.full_like(t, 2.4))
    assert characterise.packet_time_constant(synthetic, VDD, edges, 3e-9) == pytest.approx(3e-9, rel=0.05)


# divider and park switch

def divider_waves(ratio=0.25, resistance=9.6e6, parallel=1.8e6, slow=5e-6, lag=2.5e-9, series=0.8e-12, park=600.0,
                  load=18e-12):
    deck = {"vheld": 2.4, "tstep": 0.5e-6, "tcharge": 40e-6}
    t = np.unique(np.concatenate([np.linspace(0, 40.2e-6, 40201), np.linspace(40e-6, 40.2e-6, 20001)]))
    vout = np.interp(t, [0, deck["tcharge"], deck["tcharge"] + 1e-9], [2.4, 2.4, 2.5])
    rise = 10e-9 * parallel * (1 - np.exp(-np.maximum(t - deck["tstep"], 0) / slow))
    follow = 0.1 * ratio * (1 - np.exp(-np.maximum(t - deck["tcharge"] - 0.5e-9, 0) / lag))
    current = -(vout / resistance + series * np.gradient(vout, t))
    return waves(t, v_vout=vout, v_tap=ratio * 2.4 + rise + follow, i_vout=current,
                 i_vparked=np.full_like(t, -0.05 / park), i_vload=-load * np.gradient(vout, t)), deck


def test_divider_of_a_known_network():
    synthetic, deck = divider_waves()
    found = characterise.divider(synthetic, deck)
    assert found["divider_ratio"] == pytest.approx(0.25, rel=1e-3)
    assert found["divider_coupling"] == pytest.approx(0.25, rel=1e-2)
    assert found["divider_resistance"] == pytest.approx(9.6e6, rel=1e-3)
    assert found["divider_time_constant"] == pytest.approx(5e-6, rel=0.02)
    assert found["divider_lag"] == pytest.approx(2.5e-9, rel=0.1)
    assert found["divider_capacitance"] == pytest.approx(0.8e-12, rel=0.02)
    assert found["divider_tap_resistance"] == pytest.approx(1.8e6, rel=0.02)
    assert found["park_resistance"] == pytest.approx(600.0, rel=1e-6)
    assert found["load_capacitance"] == pytest.approx(18e-12, rel=0.01)


def test_divider_that_has_not_settled_fails():
    synthetic, deck = divider_waves(slow=30e-6)
    with pytest.raises(MeasureError, match="not settled"):
        characterise.divider(synthetic, deck)


# parameters and decks

def test_write_params(tmp_path):
    points = np.array([[1.5, 60e-6, 250e-6], [1.6, 59e-6, 249e-6]])
    path = tmp_path / "medboost_params.svh"
    characterise.write_params(path, {"phase_delay": 3.5e-9}, points, "a test")
    text = path.read_text()
    assert "localparam int pump_points = 2;" in text
    assert "real pump_amps [0:pump_points-1] = '{6e-05, 5.9e-05};" in text
    assert "localparam real phase_delay = 3.5e-09;" in text


def test_write_params_refuses_a_missing_figure(tmp_path):
    with pytest.raises(MeasureError, match="not a finite number"):
        characterise.write_params(tmp_path / "p.svh", {"phase_delay": float("nan")}, np.zeros((2, 3)), "a test")


def test_deck_params_read_suffixes(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param tstop=2.7u rload=1.5meg cap=20p level=3\nr1 a 0 1k\n")
    assert deck_params(deck) == pytest.approx({"tstop": 2.7e-6, "rload": 1.5e6, "cap": 20e-12, "level": 3})


def test_set_params_replaces_and_refuses_an_unknown_name():
    lines = ["title", ".param trelease=0.2u tstop=2.7u"]
    assert set_params(lines, {"tstop": 2.75e-6})[1] == ".param trelease=0.2u tstop=2.75e-06"
    with pytest.raises(MeasureError, match="no .param tpeak"):
        set_params(lines, {"tpeak": 1e-6})


# wake-up figures

def test_wakeup_figures_of_a_known_waveform():
    t = np.arange(0, 2.7e-6, 1e-9)
    vout = np.interp(t, [0, 0.2e-6, 1.0e-6], [1.2, 1.2, 2.4])
    saw = 0.03 * (2 * np.abs((t / 0.1e-6) % 1 - 0.5) - 0.5)
    vout = np.where(t > 1.0e-6, 2.4 + saw, vout)
    ready = levels(t, [0.9e-6])
    supply = lambda start, stop: 50e-6
    found = wakeup_figures(waves(t, v_vout=vout, v_ready=ready), VDD, 0.2e-6, supply)
    assert found["settled"]
    assert found["t_wake_us"] == pytest.approx(0.8 * 0.95 / 1.2, abs=1e-3)
    assert found["t_ready_us"] == pytest.approx(0.7, abs=1e-3)
    assert found["vavg_v"] == pytest.approx(2.4, abs=1e-3)
    assert found["ripple_mv"] == pytest.approx(30, abs=0.5)
    assert found["ivdd_ua"] == pytest.approx(50)


def test_wakeup_that_does_not_settle_is_marked():
    t = np.arange(0, 2.7e-6, 1e-9)
    vout = np.interp(t, [0, 0.2e-6, 1.0e-6, 1.2e-6], [1.2, 1.2, 2.4, 2.8])
    found = wakeup_figures(waves(t, v_vout=vout, v_ready=levels(t, [0.9e-6])), VDD, 0.2e-6, lambda start, stop: 0.0)
    assert not found["settled"]
    assert found["t_wake_us"] == pytest.approx(2.5, abs=2e-3)


def test_wakeup_figures_without_ready_fail():
    t = np.arange(0, 2.7e-6, 1e-9)
    vout = np.interp(t, [0, 0.2e-6, 1.0e-6], [1.2, 1.2, 2.4])
    with pytest.raises(MeasureError, match="ready never rises"):
        wakeup_figures(waves(t, v_vout=vout, v_ready=np.zeros_like(t)), VDD, 0.2e-6, lambda start, stop: 0.0)


# the model in Icarus

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@needs_icarus
def test_model_wakes_and_regulates_at_its_threshold(tmp_path):
    runner = Runner(tmp_path)
    program = runner.compile(ROOT / "model/params")
    run = runner.schedule(program, "wakeup", VDD, 10e-6, wakeup_schedule(0.2e-6, 10e-6))
    params = (ROOT / "model/params/medboost_params.svh").read_text()
    value = lambda name: float(params.split(f"real {name} = ")[1].split(";")[0])
    threshold = (0.6 + value("comparator_offset")) / value("divider_ratio")
    found = wakeup_figures(run, VDD, 0.2e-6, lambda start, stop: 0.0)
    assert 0.3 < found["t_wake_us"] < 2.0
    assert threshold - 0.01 < found["vavg_v"] < threshold + 0.1
    assert run["v(vout)"][run.time < 0.2e-6][-1] == pytest.approx(VDD - 10e-6 * value("park_resistance"), abs=2e-3)


@needs_icarus
def test_model_with_a_garbled_parameter_file_fails(tmp_path):
    text = (ROOT / "model/params/medboost_params.svh").read_text()
    (tmp_path / "medboost_params.svh").write_text(text.replace("localparam real divider_ratio", "localparam real divider_rati"))
    with pytest.raises(MeasureError, match="iverilog exited"):
        Runner(tmp_path / "run").compile(tmp_path)
