import math

import numpy as np
import pytest

from gaspath import twotone
from gaspath.spectrum import SpectrumError
from gaspath.twotone import HIGH, LOW, TwoToneError, available_dbm, figures, intercept_dbm, translated

STEP = 5e-12
TIME = np.arange(0, 120e-9 + STEP / 2, STEP)
OHMS = 50.0


def emf_of(dbm):
    return math.sqrt(8 * OHMS * 1e-3 * 10 ** (dbm / 10))


def dbm_of(amplitude):
    # power of a peak amplitude across the matched 50 ohm load, as the available voltage delivers it
    return 10 * math.log10(amplitude ** 2 / (2 * OHMS) / 1e-3)


def record(level, gains, cubic, extra=None, tones=(LOW, HIGH)):
    """Source emf and output of a converter whose output is x + cubic x^3, where x carries each tone's
    available voltage (half its emf) times its own gain at the translated frequency."""
    emf = emf_of(level)
    source = 0.2 + sum(emf * np.cos(2 * np.pi * tone * TIME) for tone in tones)
    x = sum(gain * emf / 2 * np.cos(2 * np.pi * translated(tone) * TIME) for tone, gain in zip((LOW, HIGH), gains))
    output = 1.0 + x + cubic * x ** 3
    for frequency, amplitude in (extra or {}).items():
        output = output + amplitude * np.cos(2 * np.pi * frequency * TIME)
    return source, output


def expected(level, gains, cubic):
    """Fundamentals and products of x + cubic x^3 in closed form, and each product's intercept."""
    a, b = (gain * emf_of(level) / 2 for gain in gains)
    fundamentals = {LOW: abs(a + cubic * (0.75 * a ** 3 + 1.5 * a * b ** 2)),
                    HIGH: abs(b + cubic * (0.75 * b ** 3 + 1.5 * b * a ** 2))}
    products = {translated(2 * LOW - HIGH): 0.75 * abs(cubic) * a ** 2 * b,
                translated(2 * HIGH - LOW): 0.75 * abs(cubic) * b ** 2 * a}
    intercepts = {product: level + 10 * math.log10(fundamentals[squared] / products[product])
                  for product, squared in ((translated(2 * LOW - HIGH), LOW), (translated(2 * HIGH - LOW), HIGH))}
    return fundamentals, products, intercepts


def intercept_of_cubic(gain, cubic):
    # the small-signal intercept of gain x + gain^3 cubic x^3, where the extrapolated product reaches the
    # fundamental, as available power of the input amplitude x
    return dbm_of(math.sqrt(4 / 3 / abs(cubic)) / gain)


def test_frequency_plan():
    assert translated(LOW) == pytest.approx(462.5e6)
    assert translated(HIGH) == pytest.approx(437.5e6)
    assert sorted(twotone.PRODUCTS) == pytest.approx([412.5e6, 487.5e6])
    assert twotone.PRODUCTS[translated(2 * LOW - HIGH)] == (LOW, HIGH)


def test_available_power():
    assert available_dbm(emf_of(-20)) == pytest.approx(-20, abs=1e-9)
    # 0.632 V of emf is 1 mW available from 50 ohm
    assert available_dbm(0.6325) == pytest.approx(0, abs=1e-3)
    with pytest.raises(TwoToneError):
        available_dbm(0.0)


def test_intercept_of_equal_tones():
    # 50 dB between fundamental and product at -20 dBm puts the intercept 25 dB higher
    assert intercept_dbm(-20, -20, -10, -60) == pytest.approx(5.0)


@pytest.mark.parametrize("level", [-20, -14])
def test_cubic_at_equal_tones(level):
    gains, cubic = (1.1, 1.1), -6.0
    result = figures(TIME, *record(level, gains, cubic))
    fundamentals, products, intercepts = expected(level, gains, cubic)
    assert result["tone_1437p5_dbm"] == pytest.approx(level, abs=1e-6)
    assert result["tone_1462p5_dbm"] == pytest.approx(level, abs=1e-6)
    assert result["out_462p5_dbv"] == pytest.approx(20 * math.log10(fundamentals[LOW]), abs=1e-6)
    assert result["out_437p5_dbv"] == pytest.approx(20 * math.log10(fundamentals[HIGH]), abs=1e-6)
    assert result["im3_487p5_dbv"] == pytest.approx(20 * math.log10(products[487.5e6]), abs=1e-6)
    assert result["im3_412p5_dbv"] == pytest.approx(20 * math.log10(products[412.5e6]), abs=1e-6)
    assert result["iip3_487p5_dbm"] == pytest.approx(intercepts[487.5e6], abs=1e-6)
    assert result["iip3_412p5_dbm"] == pytest.approx(intercepts[412.5e6], abs=1e-6)


def test_cubic_intercept_at_a_low_level():
    # 40 dB under the intercept the fundamentals' own compression lowers the answer by 0.0013 dB
    gain, cubic = 1.1, -6.0
    true = intercept_of_cubic(gain, cubic)
    result = figures(TIME, *record(true - 40, (gain, gain), cubic))
    assert result["iip3_dbm"] == pytest.approx(true, abs=0.003)
    assert result["iip3_487p5_dbm"] == pytest.approx(true, abs=0.003)
    assert result["iip3_412p5_dbm"] == pytest.approx(true, abs=0.003)


def test_products_paired_with_their_squared_tone():
    # tones 3 dB apart at the output set each product against its own fundamental; a swapped pairing
    # would move each intercept by 1.5 dB
    gains, cubic = (1.0, 10 ** (-3 / 20)), -5.0
    result = figures(TIME, *record(-14, gains, cubic))
    _, _, intercepts = expected(-14, gains, cubic)
    assert result["im3_487p5_dbv"] - result["im3_412p5_dbv"] == pytest.approx(3.0, abs=1e-6)
    assert result["iip3_487p5_dbm"] == pytest.approx(intercepts[487.5e6], abs=1e-6)
    assert result["iip3_412p5_dbm"] == pytest.approx(intercepts[412.5e6], abs=1e-6)
    assert abs(result["iip3_487p5_dbm"] - result["iip3_412p5_dbm"]) < 0.1


@pytest.mark.parametrize("stronger", [487.5e6, 412.5e6])
def test_worst_product_in_either_order(stronger):
    # doubling one product's amplitude lowers its intercept by 3 dB
    gains, cubic, level = (1.0, 1.0), -5.0, -20
    _, products, intercepts = expected(level, gains, cubic)
    result = figures(TIME, *record(level, gains, cubic, extra={stronger: -products[stronger]}))
    other = ({487.5e6, 412.5e6} - {stronger}).pop()

    lowered = intercepts[stronger] - 10 * math.log10(2)
    assert result[f"iip3_{twotone.label(stronger)}_dbm"] == pytest.approx(lowered, abs=1e-6)
    assert result[f"iip3_{twotone.label(other)}_dbm"] == pytest.approx(intercepts[other], abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(lowered, abs=1e-6)


def test_missing_source_tone_fails():
    source, output = record(-20, (1.0, 1.0), -5.0, tones=(LOW,))
    with pytest.raises(TwoToneError):
        figures(TIME, source, output)


def test_unequal_source_tones_fail():
    source, output = record(-20, (1.0, 1.0), -5.0)
    source = source + 0.05 * emf_of(-20) * np.cos(2 * np.pi * HIGH * TIME)
    with pytest.raises(TwoToneError):
        figures(TIME, source, output)


def test_missing_output_tone_fails():
    source, _ = record(-20, (1.0, 1.0), -5.0)
    with pytest.raises(TwoToneError):
        figures(TIME, source, np.ones_like(TIME))


def test_short_record_fails():
    source, output = record(-20, (1.0, 1.0), -5.0)
    keep = TIME < 100e-9
    with pytest.raises(SpectrumError):
        figures(TIME[keep], source[keep], output[keep])


def write_record(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_post_reads_the_record(tmp_path, monkeypatch, capsys):
    source, output = record(-20, (1.0, 1.0), -5.0)
    write_record(tmp_path / "twotone.txt", ["time", "v(out)", "v(src)"], zip(TIME, output, source))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["tone_1437p5_dbm", "tone_1462p5_dbm", "out_462p5_dbv", "out_437p5_dbv",
                             "im3_487p5_dbv", "im3_412p5_dbv", "iip3_487p5_dbm", "iip3_412p5_dbm", "iip3_dbm"]
    assert list(printed) == twotone.names()


@pytest.mark.parametrize("body", [
    None,
    "",
    "time v(out)\n0 1\n1e-9 1\n",
    "time v(out) v(src)\n0 1 0.2\n1e-9 one 0.2\n",
    "time v(out) v(src)\n0 1 0.2\n1e-9 nan 0.2\n",
])
def test_post_fails_on_a_missing_or_garbled_record(tmp_path, monkeypatch, body):
    if body is not None:
        (tmp_path / "twotone.txt").write_text(body)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert twotone.main() == 1


def test_post_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert twotone.main() == 1
