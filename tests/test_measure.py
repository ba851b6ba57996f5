import numpy as np
import pytest

from iptherm.measure import RAIL_FRACTION, SETTLE_FRACTION, MeasureError, crossing, hidden_energy, static_state, transition

VDD = 1.2
HAIR = 1e-6
T = np.arange(1001) * 1e-12
SUPPLY_PEAK = {"rise": -100e-6, "fall": -300e-6}

KIT_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}

# every key different, so a rise key read for a fall edge shows
SKEWED_THRESHOLDS = {
    "input_threshold_pct_rise": 30.0, "input_threshold_pct_fall": 70.0,
    "output_threshold_pct_rise": 60.0, "output_threshold_pct_fall": 40.0,
    "slew_lower_threshold_pct_rise": 10.0, "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 90.0, "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 0.5,
}


# CROSSINGS
@pytest.mark.parametrize("pct", [20, 50, 80])
def test_crossing_a_hair_past_the_level(pct):
    t = [0.0, 1e-9, 2e-9, 3e-9]
    level = pct / 100 * VDD
    low, high = 0.3 * level, level + 0.5 * (VDD - level)

    rising = [0.0, low, level + HAIR, low]
    expected = 1e-9 + 1e-9 * (level - low) / (level + HAIR - low)
    assert crossing(t, rising, level, True) == pytest.approx(expected, rel=1e-12, abs=0)

    falling = [VDD, high, level - HAIR, high]
    expected = 1e-9 + 1e-9 * (high - level) / (high - level + HAIR)
    assert crossing(t, falling, level, False) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("pct", [20, 50, 80])
def test_crossing_a_hair_short_of_the_level(pct):
    t = [0.0, 1e-9, 2e-9, 3e-9]
    level = pct / 100 * VDD
    low, high = 0.3 * level, level + 0.5 * (VDD - level)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, [0.0, low, level - HAIR, low], level, True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(t, [VDD, high, level + HAIR, high], level, False)


# CUBIC CROSSINGS
def logistic(t, centre, width):
    return VDD / (1 + np.exp(-(t - centre) / width))


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("pct", [20, 50, 80])
def test_cubic_crossing_on_a_coarse_edge(rising, pct):
    # 8 samples over the 20-80% swing; the exact crossing of the logistic is known
    width, centre = 10e-12, 200e-12
    t = np.arange(0, 400e-12, 3.5e-12)
    level = pct / 100 * VDD
    v = logistic(t, centre, width) if rising else VDD - logistic(t, centre, width)
    share = pct / 100 if rising else 1 - pct / 100
    exact = centre + width * np.log(share / (1 - share))

    found = crossing(t, v, level, rising, smooth=True)
    k = int(np.searchsorted(t, exact)) - 1
    linear = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    assert abs(found - exact) < 0.01e-12
    assert abs(found - exact) < abs(linear - exact) / 3


def test_linear_where_the_samples_turn():
    # the sample after the bracket falls back, so no cubic is taken
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 0.2, 0.4, 0.9, 0.5]
    assert crossing(t, v, 0.6, True, smooth=True) == pytest.approx(2.0 + 0.2 / 0.5, rel=1e-12, abs=0)


def test_linear_in_the_first_interval():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 0.8, 0.9, 1.0]
    assert crossing(t, v, 0.6, True, smooth=True) == pytest.approx(0.75, rel=1e-12, abs=0)


def test_crossing_reaching_the_level_exactly():
    assert crossing([0.0, 1.0, 2.0], [0.0, 0.6, 0.6], 0.6, True) == 1.0


def test_crossing_in_the_other_direction_only():
    t = [0.0, 1.0, 2.0]
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(t, [1.0, 0.5, 0.0], 0.6, True)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing(t, [0.0, 0.5, 1.0], 0.6, False)


def test_crossing_after_a_time():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 0.0, 1.0]
    assert crossing(t, v, 0.25, True) == pytest.approx(0.25, rel=1e-12, abs=0)
    assert crossing(t, v, 0.25, True, after=1.5) == pytest.approx(2.25, rel=1e-12, abs=0)

    # the pair straddling the start crosses before it
    assert crossing(t, v, 0.25, True, after=0.5) == pytest.approx(2.25, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.25, True, after=3.0)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0], [1.0]),
    ([], []),
])
def test_crossing_bad_waveform(t, v):
    with pytest.raises(MeasureError, match="fewer than two samples or unequal lengths"):
        crossing(t, v, 0.5, True)


# SYNTHETIC EVENTS
def ramp(t0, t1, v0, v1):
    return np.interp(T, [t0, t1], [v0, v1])


def pulse(t0, t1, peak):
    return np.interp(T, [t0, 0.5 * (t0 + t1), t1], [0.0, peak, 0.0])


def event(edge, output=None):
    """Input ramps over 0.1-0.2 ns, output over 0.2-0.4 ns, supply and input currents as triangles."""
    v0, v1 = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    wave = {
        "time": T,
        "v(a)": ramp(0.1e-9, 0.2e-9, v0, v1),
        "v(y)": ramp(0.2e-9, 0.4e-9, v1, v0) if output is None else output,
        "i(vdd)": pulse(0.2e-9, 0.4e-9, SUPPLY_PEAK[edge]) - 1e-6,
        "i(vin)": pulse(0.1e-9, 0.2e-9, -48e-6 if edge == "rise" else 36e-6),
    }
    spec = {"input": "a", "output": "y", "vdd": VDD, "edge": edge, "sense": -1, "t0": 0.05e-9,
            "load": 10e-15, "leakage_before": 0.5e-6, "leakage_after": 2e-6}
    return wave, spec


def hand_energy(edge, t_out, rising_out):
    supplied = VDD * (-0.5 * SUPPLY_PEAK[edge] * 0.2e-9 + 1e-6 * 1e-9)
    leakage = 0.5e-6 * t_out + 2e-6 * (1e-9 - t_out)
    load = 10e-15 * VDD * VDD if rising_out else 0.0
    return supplied - leakage - load


@pytest.mark.parametrize("thresholds, edge, t_in, t_out, slew", [
    (KIT_THRESHOLDS, "rise", 0.15e-9, 0.30e-9, 0.12e-9),
    (KIT_THRESHOLDS, "fall", 0.15e-9, 0.30e-9, 0.12e-9),
    (SKEWED_THRESHOLDS, "rise", 0.13e-9, 0.32e-9, 0.12e-9 / 0.5),
    (SKEWED_THRESHOLDS, "fall", 0.13e-9, 0.32e-9, 0.16e-9 / 0.5),
], ids=["kit-rise", "kit-fall", "skewed-rise", "skewed-fall"])
def test_transition_by_hand(thresholds, edge, t_in, t_out, slew):
    wave, spec = event(edge)
    result = transition(wave, spec, thresholds)

    rising_out = edge == "fall"
    charge = 0.5 * 48e-6 * 0.1e-9 if edge == "rise" else -0.5 * 36e-6 * 0.1e-9
    swing = VDD if edge == "rise" else -VDD
    assert result["rising_out"] is rising_out
    assert result["delay"] == pytest.approx(t_out - t_in, rel=1e-9, abs=0)
    assert result["slew"] == pytest.approx(slew, rel=1e-9, abs=0)
    assert result["energy"] == pytest.approx(hand_energy(edge, t_out, rising_out), rel=1e-9, abs=0)
    assert result["capacitance"] == pytest.approx(charge / swing, rel=1e-9, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_transition_counts_the_output_edge(edge):
    # output 20% to 80% from 240 to 360 ps on a 1 ps grid, ends excluded
    wave, spec = event(edge)
    result = transition(wave, spec, KIT_THRESHOLDS)
    assert result["edge_time"] == pytest.approx(0.12e-9, rel=1e-9, abs=0)
    assert result["edge_samples"] == 119

    coarse = {name: values[::20] for name, values in wave.items()}
    assert transition(coarse, spec, KIT_THRESHOLDS)["edge_samples"] == 5


def test_transition_output_not_settled():
    wave, spec = event("rise", output=ramp(0.2e-9, 0.4e-9, VDD, 0.02 * VDD))
    assert transition(wave, spec, KIT_THRESHOLDS) is None

    wave, spec = event("fall", output=ramp(0.2e-9, 0.4e-9, 0.0, 0.98 * VDD))
    assert transition(wave, spec, KIT_THRESHOLDS) is None


def test_transition_output_on_the_wrong_rail():
    wave, spec = event("rise", output=pulse(0.2e-9, 0.4e-9, VDD))
    with pytest.raises(MeasureError, match="output starts at"):
        transition(wave, spec, KIT_THRESHOLDS)

    wave, spec = event("fall", output=VDD - pulse(0.2e-9, 0.4e-9, VDD))
    with pytest.raises(MeasureError, match="output starts at"):
        transition(wave, spec, KIT_THRESHOLDS)


# OUTPUT HOLDING
def hidden_event(edge, output=None, inner=None):
    """Input ramps over 0.1-0.2 ns, an inner stage over 0.15-0.25 ns the other way, the output holds."""
    v0, v1 = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    level = 1 if edge == "rise" else 0
    wave = {
        "time": T,
        "v(a)": ramp(0.1e-9, 0.2e-9, v0, v1),
        "v(y)": np.full(T.size, VDD * level) if output is None else output,
        "v(xdut.sb)": ramp(0.15e-9, 0.25e-9, v1, v0) if inner is None else inner,
        "i(vdd)": pulse(0.15e-9, 0.25e-9, -50e-6) - 1e-6,
        "i(vin)": pulse(0.1e-9, 0.2e-9, -20e-6),
    }
    before, after = (1, 0) if edge == "rise" else (0, 1)
    spec = {"input": "a", "output": "y", "vdd": VDD, "edge": edge, "t0": 0.05e-9, "output_level": level,
            "stages": {"xdut.sb": [before, after]}, "leakage_before": 0.5e-6, "leakage_after": 2e-6}
    return wave, spec


@pytest.mark.parametrize("thresholds, edge, t_in, edge_time", [
    (KIT_THRESHOLDS, "rise", 0.15e-9, 0.06e-9),
    (KIT_THRESHOLDS, "fall", 0.15e-9, 0.06e-9),
    (SKEWED_THRESHOLDS, "rise", 0.13e-9, 0.06e-9),
    (SKEWED_THRESHOLDS, "fall", 0.13e-9, 0.08e-9),
], ids=["kit-rise", "kit-fall", "skewed-rise", "skewed-fall"])
def test_hidden_energy_by_hand(thresholds, edge, t_in, edge_time):
    wave, spec = hidden_event(edge)
    result = hidden_energy(wave, spec, thresholds)

    supplied = VDD * (0.5 * 50e-6 * 0.1e-9 + 1e-6 * 1e-9)
    leakage = 0.5e-6 * t_in + 2e-6 * (1e-9 - t_in)
    assert result["energy"] == pytest.approx(supplied - leakage, rel=1e-9, abs=0)
    assert result["edge_time"] == pytest.approx(edge_time, rel=1e-9, abs=0)
    assert result["edge_samples"] == round(edge_time / 1e-12) - 1


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hidden_output_just_inside_and_past_its_rail(edge):
    wave, spec = hidden_event(edge)
    sign = -1 if edge == "rise" else 1
    for share, still in ((RAIL_FRACTION - 1e-4, True), (RAIL_FRACTION + 1e-4, False)):
        bumped = dict(wave, **{"v(y)": wave["v(y)"] + sign * pulse(0.15e-9, 0.25e-9, share * VDD)})
        if still:
            assert hidden_energy(bumped, spec, KIT_THRESHOLDS)["energy"] > 0
        else:
            with pytest.raises(MeasureError, match="not still"):
                hidden_energy(bumped, spec, KIT_THRESHOLDS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hidden_inner_stage_just_settled_and_not(edge):
    wave, spec = hidden_event(edge)
    v0, v1 = (VDD, 0.0) if edge == "rise" else (0.0, VDD)
    sign = 1 if edge == "rise" else -1
    for share, settled in ((SETTLE_FRACTION - 1e-4, True), (SETTLE_FRACTION + 1e-4, False)):
        inner = ramp(0.15e-9, 0.25e-9, v0, v1 + sign * share * VDD)
        result = hidden_energy(dict(wave, **{"v(xdut.sb)": inner}), spec, KIT_THRESHOLDS)
        assert (result is not None) is settled


def test_hidden_inner_stage_on_the_wrong_rail():
    wave, spec = hidden_event("rise", inner=ramp(0.15e-9, 0.25e-9, 0.0, 0.0))
    spec["stages"] = {"xdut.sb": [1, 0]}
    with pytest.raises(MeasureError, match="xdut.sb starts at"):
        hidden_energy(wave, spec, KIT_THRESHOLDS)


def test_hidden_without_a_switching_stage():
    wave, spec = hidden_event("rise", inner=np.full(T.size, VDD))
    spec["stages"] = {"xdut.sb": [1, 1]}
    with pytest.raises(MeasureError, match="no inner stage switches"):
        hidden_energy(wave, spec, KIT_THRESHOLDS)


def test_hidden_stage_missing_from_the_raw_file():
    wave, spec = hidden_event("rise")
    del wave["v(xdut.sb)"]
    with pytest.raises(MeasureError, match=r"no v\(xdut.sb\)"):
        hidden_energy(wave, spec, KIT_THRESHOLDS)


# STATIC STATES
def static_wave(output, inner):
    return {"v(y)": np.array([output]), "v(xdut.sb)": np.array([inner]),
            "i(vdd)": np.array([-1e-9]), "i(va)": np.array([-2e-12])}


def test_static_state_inner_levels():
    spec = {"vdd": VDD, "outputs": ["Y"], "inputs": {"a": VDD}, "stages": ["xdut.sb"]}
    low = static_state(static_wave(VDD, RAIL_FRACTION * VDD - 1e-6), spec)
    high = static_state(static_wave(0.0, (1 - RAIL_FRACTION) * VDD + 1e-6), spec)
    assert (low["levels"], low["stages"]) == ({"Y": 1}, {"xdut.sb": 0})
    assert (high["levels"], high["stages"]) == ({"Y": 0}, {"xdut.sb": 1})
    assert low["leakage"] == pytest.approx(VDD * 1e-9 + VDD * 2e-12, rel=1e-12, abs=0)


def test_static_state_inner_net_off_the_rails():
    spec = {"vdd": VDD, "outputs": ["Y"], "inputs": {"a": VDD}, "stages": ["xdut.sb"]}
    with pytest.raises(MeasureError, match="inner net xdut.sb sits at"):
        static_state(static_wave(VDD, RAIL_FRACTION * VDD + 1e-6), spec)
    del spec["stages"]
    assert static_state(static_wave(VDD, 0.5 * VDD), spec)["stages"] == {}
