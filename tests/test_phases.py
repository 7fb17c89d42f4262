import numpy as np
import pytest

from gaspath import phases
from gaspath.phases import FALL, RISE, MeasurementError, crossings, measure, phase_timing, pulse_timing
from gaspath.waves import WaveformError

VDD = 1.8
PS = 1e-12
T_IN = 1 / 1.5e9
T_OUT = 1 / 0.4e9


def square(time, rises, falls, rise_edge=20 * PS, fall_edge=20 * PS):
    """Rail-to-rail wave whose half-height crossings fall exactly at the given times."""
    edges = sorted([(t, RISE) for t in rises] + [(t, FALL) for t in falls])
    points = [(-1.0, VDD if edges[0][1] == FALL else 0.0)]
    for when, direction in edges:
        edge = rise_edge if direction == RISE else fall_edge
        low, high = (0.0, VDD) if direction == RISE else (VDD, 0.0)
        points += [(when - edge / 2, low), (when + edge / 2, high)]
    points.append((1.0, points[-1][1]))
    x, y = zip(*points)
    return np.interp(time, x, y)


def periodic(first, period, stop=10e-9):
    start = first - period * np.ceil(first / period)
    return list(np.arange(start, stop + period, period))


def bench_waves(in_errors=(0, 0, 0, 0), out_errors=(0, 0, 0, 0), out_shifts=(0, 0, 0, 0)):
    """The columns of the phases bench, with in0 built through a known chain of stage delays."""
    time = np.arange(0, 10e-9 + PS, 2 * PS)
    waves = {"time": time}

    # receivers: ib falls 3 ps before i rises, qb falls 1 ps before q rises
    i_rise, q_rise = periodic(0, T_IN), periodic(T_IN / 4, T_IN)
    i_fall, q_fall = periodic(T_IN / 2, T_IN), periodic(3 * T_IN / 4, T_IN)
    qb_fall = [t - 1 * PS for t in q_rise]
    waves[phases.node("i")] = square(time, i_rise, i_fall)
    waves[phases.node("ib")] = square(time, [t - 3 * PS for t in i_fall], [t - 3 * PS for t in i_rise])
    waves[phases.node("q")] = square(time, q_rise, q_fall)
    waves[phases.node("qb")] = square(time, [t - 1 * PS for t in q_fall], qb_fall)

    # slice 0: nand fall 20 rise 25, inverter1 rise 10 fall 12, inverter2 fall 8 rise 11, inverter3 rise 17
    nx_fall = [t + 20 * PS for t in i_rise]
    nx_rise = [t + 25 * PS for t in qb_fall]
    n1_rise = [t + 10 * PS for t in nx_fall]
    n1_fall = [t + 12 * PS for t in nx_rise]
    n2_fall = [t + 8 * PS for t in n1_rise]
    n2_rise = [t + 11 * PS for t in n1_fall]
    gate_rise = [t + 17 * PS for t in n2_fall]

    # the gate rises 55 ps after i and n2 rises 47 ps after q, so inverter3's fall delay sets the width
    inverter3_fall = 55 * PS + in_errors[0] * T_IN / 100 - 47 * PS
    gate_fall = [t + inverter3_fall for t in n2_rise]
    waves[phases.slice_node("nx")] = square(time, nx_rise, nx_fall)
    waves[phases.slice_node("n1")] = square(time, n1_rise, n1_fall)
    waves[phases.slice_node("n2")] = square(time, n2_rise, n2_fall)
    waves[phases.GATE] = square(time, gate_rise, gate_fall, rise_edge=25 * PS, fall_edge=20 * PS)

    delay = 55 * PS
    for k in range(1, 4):
        starts = periodic(k * T_IN / 4 + delay, T_IN)
        ends = [t + T_IN / 4 + in_errors[k] * T_IN / 100 for t in starts]
        waves[f"v(xdut.xcore.ph{k})"] = square(time, starts, ends)
    for k in range(4):
        starts = periodic(k * T_OUT / 4 + delay + out_shifts[k] * PS, T_OUT)
        ends = [t + T_OUT / 4 + out_errors[k] * T_OUT / 100 for t in starts]
        waves[f"v(xdut.ph2_{k})"] = square(time, starts, ends)

    return waves, inverter3_fall


def write(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
    return path


def test_crossings_of_a_trapezoid():
    # 0.9 V is reached 20 ps into the 40 ps rise and 45 ps into the 60 ps fall
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.interp(time, [0, 100e-12, 140e-12, 300e-12, 360e-12, 1e-9], [0, 0, VDD, VDD, 0, 0])
    assert crossings(time, wave, VDD / 2, RISE) == pytest.approx([120e-12], abs=1e-15)
    assert crossings(time, wave, VDD / 2, FALL) == pytest.approx([330e-12], abs=1e-15)
    assert crossings(time, wave, 0.45, FALL) == pytest.approx([345e-12], abs=1e-15)


def test_half_height_width_and_centre():
    time = np.arange(0, 5e-9, 1e-12)
    period = 1e-9
    rises = periodic(0.2e-9, period, 5e-9)
    wave = square(time, rises, [t + 0.26e-9 for t in rises], rise_edge=30e-12, fall_edge=70e-12)
    width, centre = phase_timing(time, wave, VDD / 2, period, 1e-9)
    assert width == pytest.approx(0.26e-9, abs=1e-15)
    assert centre == pytest.approx(1.33e-9, abs=1e-15)

    # widths alternating 250 and 270 ps average to 260 ps, and each pulse keeps its own
    ends = [t + (0.25e-9 if n % 2 else 0.27e-9) for n, t in enumerate(rises)]
    width, _ = phase_timing(time, square(time, rises, ends), VDD / 2, period, 1e-9)
    assert width == pytest.approx(0.26e-9, abs=1e-15)
    widths, _ = pulse_timing(time, square(time, rises, ends), VDD / 2, period, 1e-9)
    assert widths == pytest.approx([0.27e-9, 0.25e-9, 0.27e-9, 0.25e-9], abs=1e-15)


def test_figures_of_known_phases(tmp_path):
    waves, inverter3_fall = bench_waves(
        in_errors=(0.12, -0.05, 0.2, 0.0), out_errors=(0.0, 0.1, -0.04, 0.02), out_shifts=(0, 0, 4, 0)
    )
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)

    assert figures["in0_width_error_pct"] == pytest.approx(0.12, abs=1e-5)
    assert figures["in1_width_error_pct"] == pytest.approx(-0.05, abs=1e-5)
    assert figures["out2_width_error_pct"] == pytest.approx(-0.04, abs=1e-5)
    assert figures["width_error_pct"] == pytest.approx(0.2, abs=1e-5)
    assert figures["in0_width_mean_pct"] == pytest.approx(0.12, abs=1e-5)
    assert figures["out1_width_mean_pct"] == pytest.approx(0.1, abs=1e-5)

    assert figures["receiver_i_rise_minus_fall_ps"] == pytest.approx(3, abs=1e-3)
    assert figures["receiver_q_rise_minus_fall_ps"] == pytest.approx(1, abs=1e-3)
    assert figures["nand_rise_minus_fall_ps"] == pytest.approx(5, abs=1e-3)
    assert figures["inverter1_rise_minus_fall_ps"] == pytest.approx(-2, abs=1e-3)
    assert figures["inverter2_rise_minus_fall_ps"] == pytest.approx(3, abs=1e-3)
    assert figures["inverter3_rise_minus_fall_ps"] == pytest.approx(17 - inverter3_fall / PS, abs=1e-3)
    assert figures["in0_gate_rise_ps"] == pytest.approx(20, abs=1e-3)
    assert figures["in0_gate_fall_ps"] == pytest.approx(16, abs=1e-3)

    # the width error is the alternating sum of the stages' rise-minus-fall
    alternating = (
        -figures["receiver_q_rise_minus_fall_ps"]
        + figures["nand_rise_minus_fall_ps"]
        - figures["inverter1_rise_minus_fall_ps"]
        + figures["inverter2_rise_minus_fall_ps"]
        - figures["inverter3_rise_minus_fall_ps"]
    )
    assert alternating * PS / T_IN * 100 == pytest.approx(figures["in0_width_error_pct"], abs=1e-5)


def test_centres_against_the_group_mean(tmp_path):
    waves, _ = bench_waves(out_shifts=(0, 0, 4, 0))
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert figures["out2_centre_ps"] == pytest.approx(3, abs=1e-3)
    assert figures["out0_centre_ps"] == pytest.approx(-1, abs=1e-3)
    assert figures["in3_centre_ps"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize(
    "in_errors, out_errors, expected",
    [
        ((0, -0.3, 0, 0), (0, 0, 0.2, 0), 0.3),
        ((0, 0.2, 0, 0), (0, 0, -0.3, 0), 0.3),
        ((0, 0.3, 0, 0), (0, 0, -0.2, 0), 0.3),
        ((0, -0.2, 0, 0), (0, 0, 0.3, 0), 0.3),
    ],
)
def test_worst_is_the_largest_magnitude_printed_positive(tmp_path, in_errors, out_errors, expected):
    waves, _ = bench_waves(in_errors=in_errors, out_errors=out_errors)
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert figures["width_error_pct"] == pytest.approx(expected, abs=1e-5)


def varied_phase(time, first, period, errors):
    """A phase whose pulse n is errors(n) % of the period wider than a quarter period, and the errors of the
    pulses that the post judges: those rising after the settling time and ending inside the record."""
    starts = periodic(first, period)
    ends = [t + period / 4 + errors(n) * period / 100 for n, t in enumerate(starts)]
    judged = [errors(n) for n, (rise, fall) in enumerate(zip(starts, ends)) if rise >= phases.SETTLE and fall < time[-1]]
    return square(time, starts, ends), judged


def test_alternating_widths_are_not_averaged_away(tmp_path):
    # ph1 alternates 25.6% and 24.4% of the period, whose mean alone would read about zero
    waves, _ = bench_waves()
    waves["v(xdut.xcore.ph1)"], judged = varied_phase(waves["time"], T_IN / 4 + 55 * PS, T_IN,
                                                      lambda n: 0.6 if n % 2 else -0.6)
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert len(judged) > 6
    assert abs(figures["in1_width_error_pct"]) == pytest.approx(0.6, abs=1e-5)
    assert figures["width_error_pct"] == pytest.approx(0.6, abs=1e-5)
    assert figures["in1_width_mean_pct"] == pytest.approx(np.mean(judged), abs=1e-5)
    assert abs(figures["in1_width_mean_pct"]) < 0.1
    assert figures["in0_width_error_pct"] == pytest.approx(0, abs=1e-5)


@pytest.mark.parametrize("position", [0, 4, -1])
@pytest.mark.parametrize("odd, rest", [(0.3, -0.1), (-0.3, 0.1)])
def test_worst_pulse_keeps_its_sign_wherever_it_stands(tmp_path, position, odd, rest):
    waves, _ = bench_waves()
    time = waves["time"]
    first = 3 * T_IN / 4 + 55 * PS
    _, judged = varied_phase(time, first, T_IN, lambda n: 0)
    starts = periodic(first, T_IN)
    chosen = [n for n, rise in enumerate(starts) if rise >= phases.SETTLE][: len(judged)][position]
    waves["v(xdut.xcore.ph3)"], judged = varied_phase(time, first, T_IN, lambda n: odd if n == chosen else rest)
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert judged.count(odd) == 1
    assert figures["in3_width_error_pct"] == pytest.approx(odd, abs=1e-5)
    assert figures["in3_width_mean_pct"] == pytest.approx(np.mean(judged), abs=1e-5)
    assert figures["width_error_pct"] == pytest.approx(0.3, abs=1e-5)


@pytest.mark.parametrize("errors, expected", [((0.25, -0.1), 0.25), ((-0.1, 0.25), 0.25), ((-0.25, 0.1), -0.25), ((0.1, -0.25), -0.25)])
def test_worst_pulse_of_an_output_phase_in_both_orders(tmp_path, errors, expected):
    waves, _ = bench_waves()
    waves["v(xdut.ph2_2)"], judged = varied_phase(waves["time"], 2 * T_OUT / 4 + 55 * PS, T_OUT,
                                                  lambda n: errors[n % 2])
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert judged.count(expected) >= 1 and len(judged) >= 2
    assert figures["out2_width_error_pct"] == pytest.approx(expected, abs=1e-5)
    assert figures["width_error_pct"] == pytest.approx(abs(expected), abs=1e-5)


def run_main(monkeypatch, folder, vdd="1.8", arguments=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return phases.main(arguments)


def test_missing_waveform_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such waveform file" in captured.err


def test_garbled_waveform_fails_with_no_figure(tmp_path, monkeypatch, capsys):
    waves, _ = bench_waves()
    path = write(tmp_path / "phases.txt", waves)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(monkeypatch, tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a number" in captured.err


def test_missing_column_and_supply_fail(tmp_path, monkeypatch, capsys):
    waves, _ = bench_waves()
    del waves["v(xdut.ph2_3)"]
    write(tmp_path / "phases.txt", waves)
    assert run_main(monkeypatch, tmp_path) == 1
    assert "no column v(xdut.ph2_3)" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_VDD")
    assert phases.main() == 2
    assert capsys.readouterr().out == ""


def test_stuck_phase_fails(tmp_path):
    waves, _ = bench_waves()
    waves["v(xdut.xcore.ph2)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasurementError, match="ph2.*no whole pulse"):
        measure(write(tmp_path / "phases.txt", waves), VDD)


def test_extra_pulse_fails(tmp_path):
    waves, _ = bench_waves()
    time = waves["time"]
    glitch = square(time, [5.0e-9], [5.05e-9])
    waves["v(xdut.ph2_1)"] = np.maximum(waves["v(xdut.ph2_1)"], glitch)
    with pytest.raises(MeasurementError, match="ph2_1.*not once a period"):
        measure(write(tmp_path / "phases.txt", waves), VDD)


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("")
    with pytest.raises(WaveformError, match="empty"):
        measure(path, VDD)


def test_gate_extremes_find_the_bump(tmp_path):
    waves, _ = bench_waves()
    late = waves["time"] > 5e-9
    high = np.nonzero(late & (waves["v(xdut.ph2_1)"] == VDD))[0][3]
    low = np.nonzero(late & (waves["v(xdut.xcore.ph3)"] == 0))[0][3]
    waves["v(xdut.ph2_1)"][high] = 2.01
    waves["v(xdut.xcore.ph3)"][low] = -0.07
    # before the settling time, so not counted
    waves["v(xdut.xcore.ph0)"][10] = 2.5
    figures = measure(write(tmp_path / "phases.txt", waves), VDD)
    assert figures["out1_gate_max_v"] == pytest.approx(2.01)
    assert figures["gate_max_v"] == pytest.approx(2.01)
    assert figures["in3_gate_min_v"] == pytest.approx(-0.07)
    assert figures["gate_min_v"] == pytest.approx(-0.07)
    assert figures["in0_gate_max_v"] == pytest.approx(VDD)
    assert figures["in0_gate_min_v"] == pytest.approx(0)


def group_columns(waves, prefix):
    names = ["time"] + phases.GROUPS[prefix][1]
    return {name: waves[name] for name in names}


@pytest.mark.parametrize("prefix, errors, expected", [("in", (0.12, -0.3, 0.2, 0.0), 0.3), ("out", (0.05, 0.0, -0.02, 0.21), 0.21)])
def test_one_group_alone(tmp_path, monkeypatch, capsys, prefix, errors, expected):
    waves, _ = bench_waves(in_errors=errors if prefix == "in" else (0.4, 0, 0, 0), out_errors=errors if prefix == "out" else (0.4, 0, 0, 0))
    write(tmp_path / "phases.txt", group_columns(waves, prefix))
    assert run_main(monkeypatch, tmp_path, arguments=[prefix]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["width_error_pct"]) == pytest.approx(expected, abs=1e-4)
    assert f"{prefix}3_gate_max_v" in printed
    assert not any(name.startswith("receiver") for name in printed)


def test_one_group_needs_its_columns(tmp_path, monkeypatch, capsys):
    waves, _ = bench_waves()
    write(tmp_path / "phases.txt", group_columns(waves, "in"))
    assert run_main(monkeypatch, tmp_path, arguments=["out"]) == 1
    assert "no column v(xdut.ph2_0)" in capsys.readouterr().err
    assert run_main(monkeypatch, tmp_path, arguments=["both"]) == 2
    assert capsys.readouterr().out == ""


def test_settle_leaves_out_the_early_pulses(tmp_path, monkeypatch, capsys):
    # the first pulses of ph1 are 0.3% wide, the later ones exact; a gate bump sits before 5 ns
    waves, _ = bench_waves()
    time = waves["time"]
    early = periodic(T_IN / 4 + 55 * PS, T_IN, stop=5e-9)
    late = [t for t in periodic(T_IN / 4 + 55 * PS, T_IN) if t > 5e-9]
    ends = [t + T_IN / 4 + 0.003 * T_IN for t in early] + [t + T_IN / 4 for t in late]
    waves["v(xdut.xcore.ph1)"] = square(time, early + late, ends)
    high = np.nonzero((time > 3e-9) & (time < 5e-9) & (waves["v(xdut.ph2_0)"] == VDD))[0][3]
    waves["v(xdut.ph2_0)"][high] = 2.2
    write(tmp_path / "phases.txt", waves)

    assert run_main(monkeypatch, tmp_path) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in1_width_error_pct"]) == pytest.approx(0.3, abs=1e-4)
    assert 0.1 < float(printed["in1_width_mean_pct"]) < 0.2
    assert float(printed["gate_max_v"]) == pytest.approx(2.2)

    assert run_main(monkeypatch, tmp_path, arguments=["--settle", "5.2e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["in1_width_error_pct"]) == pytest.approx(0, abs=1e-4)
    assert float(printed["in1_width_mean_pct"]) == pytest.approx(0, abs=1e-4)
    assert float(printed["gate_max_v"]) == pytest.approx(VDD)


@pytest.mark.parametrize("arguments", [["--settle"], ["--settle", "8ns"], ["--settle", "-1e-9"], ["--settle", "2"], ["in", "out"]])
def test_garbled_settle_fails(tmp_path, monkeypatch, capsys, arguments):
    waves, _ = bench_waves()
    write(tmp_path / "phases.txt", waves)
    assert run_main(monkeypatch, tmp_path, arguments=arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "phases:" in captured.err
