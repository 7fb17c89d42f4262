import numpy as np
import pytest

from gaspath import pins
from gaspath.pins import CLOCKS, PinsError, figures, input_capacitance

VDD = 1.8
EDGE = 50e-12
START, STOP = 10e-9, 20e-9


def time_grid(seed=1):
    # uneven steps, as the simulator leaves them, fine enough that the trapezoid rule holds the charge to 0.01%
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1e-12, size=20000)
    time = START + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= STOP]


def edge_phase(time, period, delay):
    return np.mod(time - delay, period)


def drive(time, period, delay, inverted=False):
    """The bench's driver: a 50% trapezoid with straight 50 ps edges, rising at delay."""
    phase = edge_phase(time, period, delay)
    wave = np.clip(phase / EDGE, 0, 1) - np.clip((phase - period / 2) / EDGE, 0, 1)
    wave = VDD * wave
    return VDD - wave if inverted else wave


def pin_current(time, period, delay, capacitance, inverted=False, leakage=0.0):
    """Current into a capacitance whose voltage follows the driver with raised-cosine edges, plus a steady
    leakage current into the pin."""
    phase = edge_phase(time, period, delay)
    slope = np.zeros_like(time)
    for start, sign in ((0.0, 1.0), (period / 2, -1.0)):
        inside = (phase >= start) & (phase < start + EDGE)
        slope[inside] = sign * VDD * np.pi / (2 * EDGE) * np.sin(np.pi * (phase[inside] - start) / EDGE)
    if inverted:
        slope = -slope
    return capacitance * slope + leakage


@pytest.mark.parametrize("frequency, delay, inverted", [
    (1.5e9, 0.0, False), (1.5e9, 0.0, True), (1.5e9, 1 / 6e9, False), (0.4e9, 1 / 1.6e9, True),
])
def test_capacitance_of_a_known_load(frequency, delay, inverted):
    time = time_grid()
    period = 1 / frequency
    current = pin_current(time, period, delay, 70e-15, inverted)
    rise, fall = input_capacitance(time, drive(time, period, delay, inverted), current, VDD, "pin")
    assert 1e15 * rise == pytest.approx(70, rel=5e-4)
    assert 1e15 * fall == pytest.approx(70, rel=5e-4)


def test_leakage_separates_the_swings():
    # a steady 10 uA into the pin adds its charge over half a period (2.6% of the swing's) to the rising
    # swing and takes it from the falling one, so swapped swings or a wrong window length show
    time = time_grid()
    period = 1 / 1.5e9
    current = pin_current(time, period, 0.0, 70e-15, leakage=10e-6)
    rise, fall = input_capacitance(time, drive(time, period, 0.0), current, VDD, "pin")
    offset = 1e15 * 10e-6 * period / 2 / VDD
    assert 1e15 * rise == pytest.approx(70 + offset, rel=5e-4)
    assert 1e15 * fall == pytest.approx(70 - offset, rel=5e-4)


def test_charge_scales_with_the_capacitance():
    # pytest.approx's default absolute tolerance of 1e-12 would pass any value in farads, so compare in fF
    time = time_grid()
    period = 1 / 0.4e9
    small = input_capacitance(time, drive(time, period, 0.0), pin_current(time, period, 0.0, 35e-15), VDD, "pin")
    large = input_capacitance(time, drive(time, period, 0.0), pin_current(time, period, 0.0, 70e-15), VDD, "pin")
    assert large[0] / small[0] == pytest.approx(2, rel=1e-6)
    assert 1e15 * small[0] == pytest.approx(35, rel=5e-4)


def bench_waves(capacitances, time=None):
    time = time_grid() if time is None else time
    waves = {"time": time, "v(vdd)": np.full_like(time, VDD),
             "v(ibias)": 0.5 + 0.01 * np.sin(2 * np.pi * 0.4e9 * (time - START))}
    timing = {"clk1": 1 / 1.5e9, "clk2": 1 / 0.4e9}
    for pin, driver in CLOCKS.items():
        period = timing[pin[:4]]
        delay = period / 4 if pin[5] == "q" else 0.0
        inverted = pin.endswith("n")
        waves[driver] = drive(time, period, delay, inverted)
        waves[f"{pin}_i"] = pin_current(time, period, delay, capacitances[pin], inverted)
    return waves


def test_figures_of_the_bench():
    capacitances = {pin: (60 + 2 * index) * 1e-15 for index, pin in enumerate(CLOCKS)}
    result = figures(bench_waves(capacitances))
    # the uneven grid ends a little short of 20 ns, so the ripple's mean is not exactly zero
    assert result["ibias_v"] == pytest.approx(0.5, abs=1e-4)
    assert result["ibias_min_v"] == pytest.approx(0.49, abs=1e-5)
    for pin, capacitance in capacitances.items():
        assert result[f"{pin}_rise_ff"] == pytest.approx(1e15 * capacitance, rel=5e-4)
        assert result[f"{pin}_fall_ff"] == pytest.approx(1e15 * capacitance, rel=5e-4)


def test_driver_short_of_a_rail_fails():
    time = time_grid()
    period = 1 / 1.5e9
    current = pin_current(time, period, 0.0, 70e-15)
    with pytest.raises(PinsError):
        input_capacitance(time, 0.9 * drive(time, period, 0.0), current, VDD, "pin")


def test_record_shorter_than_a_period_fails():
    time = time_grid()
    period = 1 / 0.4e9
    keep = time < START + 0.9 * period
    current = pin_current(time, period, 0.0, 70e-15)
    with pytest.raises(PinsError):
        input_capacitance(time[keep], drive(time, period, 0.0)[keep], current[keep], VDD, "pin")


def test_still_driver_fails():
    time = time_grid()
    still = np.where(time < 15e-9, 0.0, VDD)
    with pytest.raises(PinsError):
        input_capacitance(time, still, np.zeros_like(time), VDD, "pin")


def write_record(path, waves):
    names = ["time", *pins.columns()]
    lines = [" ".join(names)]
    lines += [" ".join(f"{waves[name][row]:.12e}" for name in names) for row in range(waves["time"].size)]
    path.write_text("\n".join(lines) + "\n")


def test_post_reads_the_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "pins.txt", bench_waves({pin: 68e-15 for pin in CLOCKS}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pins.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == pins.names()
    assert len(printed) == 2 + 2 * len(CLOCKS)
    assert float(printed["clk2_qn_fall_ff"]) == pytest.approx(68, rel=5e-4)


def test_post_fails_on_a_missing_column(tmp_path, monkeypatch):
    waves = bench_waves({pin: 68e-15 for pin in CLOCKS})
    names = ["time", *(name for name in pins.columns() if name != "clk1_qp_i")]
    lines = [" ".join(names)] + [" ".join(f"{waves[name][row]:.12e}" for name in names) for row in range(100)]
    (tmp_path / "pins.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pins.main() == 1


@pytest.mark.parametrize("body", [None, "", "time v(vdd)\n0 1.8\n1e-9 x\n"])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, body):
    if body is not None:
        (tmp_path / "pins.txt").write_text(body)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pins.main() == 1


def test_post_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert pins.main() == 1
