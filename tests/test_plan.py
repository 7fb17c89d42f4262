import pytest

from gaspath.model import Converter
from gaspath.plan import PlanError, TonePlan, label, read_plan


def megahertz(tones):
    return [round(tone / 1e6, 6) for tone in tones]


def test_plan_at_1_45_ghz_keeps_the_bench_tones():
    plan = TonePlan(1.5e9, 0.4e9, 1.45e9)
    assert megahertz([plan.wanted, plan.image]) == [450, 350]
    assert megahertz(plan.family("spur")) == [50, 350, 1250, 1550, 1650, 1950]
    assert megahertz(plan.family("even")) == [750, 850]
    assert megahertz(plan.family("harmonic")) == [1150, 1450, 1750, 2050]
    assert megahertz(plan.family("clock")) == list(range(100, 2001, 100))
    assert [label(tone) for tone in plan.family("spur")] == ["50", "350", "1250", "1550", "1650", "1950"]
    plan.check(12.5e6)


def test_plan_follows_the_input_frequency():
    plan = TonePlan(1.5e9, 0.4e9, 1.4625e9)
    assert megahertz([plan.wanted, plan.image]) == [437.5, 362.5]
    assert megahertz(plan.family("spur")) == [37.5, 362.5, 1237.5, 1562.5, 1637.5, 1962.5]
    assert megahertz(plan.family("even")) == [762.5, 837.5]
    assert megahertz(plan.family("harmonic")) == [1162.5, 1462.5, 1762.5, 2037.5]
    assert megahertz(plan.family("clock")) == list(range(100, 2001, 100))
    assert label(plan.family("spur")[0]) == "37p5"
    plan.check(12.5e6)


def test_plan_follows_the_clocks():
    # the wanted tone at f1 + f2 - fin and the image at its mirror, fin - f1 + f2
    plan = TonePlan(1.6e9, 0.5e9, 1.5e9)
    assert megahertz([plan.wanted, plan.image]) == [600, 400]
    assert megahertz(plan.family("spur"))[:2] == [100, 400]
    assert 1100 in megahertz(plan.family("clock"))


def test_plan_above_the_clock_mirrors():
    plan = TonePlan(1.5e9, 0.4e9, 1.5375e9)
    assert megahertz([plan.wanted, plan.image]) == [362.5, 437.5]


@pytest.mark.parametrize("fin, message", [
    (1.46e9, "off the record's 12.5 MHz bins"),
    (1.5e9, "DC"),
    (1.4e9, "share the bin"),
])
def test_plan_refuses_tones_it_cannot_read(fin, message):
    with pytest.raises(PlanError, match=message):
        TonePlan(1.5e9, 0.4e9, fin).check(12.5e6)


@pytest.mark.parametrize("frequencies", [(1.5e9, 0.4e9, 0.0), (1.5e9, -0.4e9, 1.45e9), (float("nan"), 0.4e9, 1.45e9),
                                         (1.5e9, True, 1.45e9), (1.5e9, 0.4e9, "1.45e9")])
def test_plan_refuses_impossible_frequencies(frequencies):
    with pytest.raises(PlanError):
        TonePlan(*frequencies)


def test_plan_file_is_read_exactly(tmp_path):
    path = tmp_path / "converter_plan.txt"
    path.write_text("f1 = 1.500000000000000e+09\nf2 = 4.000000000000000e+08\nfin = 1.462500000000000e+09\n")
    assert read_plan(path) == TonePlan(1.5e9, 0.4e9, 1.4625e9)

    path.write_text("f1 = 1.5e+09\nfin = 1.4625e+09\n")
    with pytest.raises(PlanError, match="does not print f2"):
        read_plan(path)
    with pytest.raises(PlanError, match="no such file"):
        read_plan(tmp_path / "missing.txt")


def test_model_classes_are_the_plan():
    model = Converter.matched(1.5e9, 0.4e9, 1.45e9, 50.0, 46.0, 3.5e-12, 0.1e-12)
    plan = TonePlan(1.5e9, 0.4e9, 1.4625e9)
    assert model.classes(1.4625e9) == {name: plan.family(name) for name in ("spur", "even", "harmonic")}
