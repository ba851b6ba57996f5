import numpy as np

SETTLE_FRACTION = 0.01
RAIL_FRACTION = 0.1
RING_SPREAD = 0.01     # largest spread of the measured ring periods, over their mean


class MeasureError(RuntimeError):
    pass


def integrate(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def crossing(t, v, level, rising, after=0.0, smooth=False):
    """First time after `after` that v crosses level in the given direction.

    Between the two bracketing samples the crossing is linear. A smooth waveform (an output) takes
    the cubic through the two samples either side instead, where those four are monotonic. The
    input is a PWL source with breakpoints at its corners, so linear is exact there and a cubic
    across a corner would not be.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError("waveform has fewer than two samples or unequal lengths")
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level) & (t[1:] > after))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level) & (t[1:] > after))[0]
    times = t[hits] + (level - v[hits]) * (t[hits + 1] - t[hits]) / (v[hits + 1] - v[hits])
    keep = times >= after
    if not np.any(keep):
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.6g} after {after:.6g} s")
    k = int(hits[keep][0])
    linear = float(times[keep][0])
    if not smooth or k < 1 or k + 2 >= t.size:
        return linear
    window = v[k - 1:k + 3] if rising else -v[k - 1:k + 3]
    if np.any(np.diff(window) < 0) or np.any(np.diff(t[k - 1:k + 3]) <= 0):
        return linear

    # cubic in the step's own time, so the fit stays well conditioned
    span = t[k + 1] - t[k]
    u = (t[k - 1:k + 3] - t[k]) / span
    coefficients = np.polyfit(u, v[k - 1:k + 3] - level, 3)
    roots = np.roots(coefficients)
    inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
    if not inside:
        return linear
    best = min(inside, key=lambda r: abs(t[k] + r * span - linear))
    return float(t[k] + best * span)


def settled(v, vdd, rising_out):
    final = vdd if rising_out else 0.0
    return abs(float(v[-1]) - final) <= SETTLE_FRACTION * vdd


def transition(wave, spec, thresholds):
    """Delay, output slew, internal energy and input charge of one switching event.

    Returns None when the output has not settled inside the window, so the caller can widen it.
    """
    t = wave["time"]
    vin = wave[f"v({spec['input']})"]
    vout = wave[f"v({spec['output']})"]
    idd = wave["i(vdd)"]
    iin = wave["i(vin)"]
    vdd = spec["vdd"]
    rising_in = spec["edge"] == "rise"
    rising_out = rising_in == (spec["sense"] > 0)

    if not settled(vout, vdd, rising_out):
        return None
    start = 0.0 if rising_out else vdd
    if abs(float(vout[0]) - start) > RAIL_FRACTION * vdd:
        raise MeasureError(f"output starts at {vout[0]:.4g} V, not at {start:.4g} V")

    # CROSSINGS
    rise_in_pct = thresholds["input_threshold_pct_rise" if rising_in else "input_threshold_pct_fall"]
    t_in = crossing(t, vin, vdd * rise_in_pct / 100, rising_in, spec["t0"])
    out_pct = thresholds["output_threshold_pct_rise" if rising_out else "output_threshold_pct_fall"]
    t_out = crossing(t, vout, vdd * out_pct / 100, rising_out, spec["t0"], smooth=True)
    suffix = "rise" if rising_out else "fall"
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{suffix}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{suffix}"] / 100
    if rising_out:
        t_first = crossing(t, vout, lower, True, spec["t0"], smooth=True)
        t_second = crossing(t, vout, upper, True, t_first, smooth=True)
    else:
        t_first = crossing(t, vout, upper, False, spec["t0"], smooth=True)
        t_second = crossing(t, vout, lower, False, t_first, smooth=True)
    slew = (t_second - t_first) / thresholds["slew_derate_from_library"]
    edge_samples = int(np.count_nonzero((t > t_first) & (t < t_second)))

    # ENERGY
    power = -vdd * idd
    supplied = integrate(t, power)
    leakage = spec["leakage_before"] * (t_out - t[0]) + spec["leakage_after"] * (t[-1] - t_out)
    load_share = spec["load"] * vdd * (float(vout[-1]) - float(vout[0])) if rising_out else 0.0
    energy = supplied - leakage - load_share

    # INPUT CHARGE
    swing = float(vin[-1]) - float(vin[0])
    if abs(swing) < 0.9 * vdd:
        raise MeasureError(f"input swings {swing:.4g} V of {vdd:.4g} V")
    charge = -integrate(t, iin)
    capacitance = charge / swing

    return {
        "delay": t_out - t_in,
        "slew": slew,
        "energy": energy,
        "capacitance": capacitance,
        "rising_out": rising_out,
        "edge_time": t_second - t_first,
        "edge_samples": edge_samples,
    }


def rail_level(wave, net, vdd, what):
    name = f"v({net.lower()})"
    if name not in wave:
        raise MeasureError(f"no {name} in the raw file")
    value = float(wave[name][0])
    if value >= (1 - RAIL_FRACTION) * vdd:
        return 1
    if value <= RAIL_FRACTION * vdd:
        return 0
    raise MeasureError(f"{what} {net} sits at {value:.4g} V, not near a rail")


def static_state(wave, spec, thresholds=None):
    """Output and inner stage levels and leakage at one DC input vector.

    Liberty leakage is the power from every source, so the gate leakage that the inputs feed
    counts too. Internal energy takes only the supply's share.
    """
    vdd = spec["vdd"]
    levels = {name: rail_level(wave, name, vdd, "output") for name in spec["outputs"]}
    stages = {net: rail_level(wave, net, vdd, "inner net") for net in spec.get("stages", [])}
    supply = -vdd * float(wave["i(vdd)"][0])
    total = supply
    for name, level in spec["inputs"].items():
        total -= level * float(wave[f"i(v{name})"][0])
    return {"levels": levels, "stages": stages, "leakage": total, "supply_leakage": supply}


def hidden_energy(wave, spec, thresholds):
    """Supply energy, less leakage, of an input edge under which an inner stage switches and the output holds.

    Returns None when an inner stage has not settled inside the window, so the caller can widen it.
    """
    t = wave["time"]
    vin = wave[f"v({spec['input']})"]
    vout = wave[f"v({spec['output']})"]
    vdd = spec["vdd"]
    rising_in = spec["edge"] == "rise"

    # STILL OUTPUT
    rail = vdd * spec["output_level"]
    moved = float(np.max(np.abs(vout - rail)))
    if moved > RAIL_FRACTION * vdd:
        raise MeasureError(f"output moves {moved:.4g} V off its rail, so the side state is not still")

    # INNER STAGES
    switching = []
    for net, (before, after) in spec["stages"].items():
        name = f"v({net})"
        if name not in wave:
            raise MeasureError(f"no {name} in the raw file")
        v = wave[name]
        if abs(float(v[0]) - vdd * before) > RAIL_FRACTION * vdd:
            raise MeasureError(f"{net} starts at {v[0]:.4g} V, not at {vdd * before:.4g} V")
        if abs(float(v[-1]) - vdd * after) > SETTLE_FRACTION * vdd:
            return None
        if before != after:
            switching.append((net, v, after > before))
    if not switching:
        raise MeasureError("no inner stage switches under this state")

    edges = []
    for net, v, rising in switching:
        suffix = "rise" if rising else "fall"
        lower = vdd * thresholds[f"slew_lower_threshold_pct_{suffix}"] / 100
        upper = vdd * thresholds[f"slew_upper_threshold_pct_{suffix}"] / 100
        first = crossing(t, v, lower if rising else upper, rising, spec["t0"], smooth=True)
        second = crossing(t, v, upper if rising else lower, rising, first, smooth=True)
        edges.append((int(np.count_nonzero((t > first) & (t < second))), second - first))
    samples, edge_time = min(edges)

    # ENERGY
    in_pct = thresholds["input_threshold_pct_rise" if rising_in else "input_threshold_pct_fall"]
    t_in = crossing(t, vin, vdd * in_pct / 100, rising_in, spec["t0"])
    supplied = integrate(t, -vdd * wave["i(vdd)"])
    leakage = spec["leakage_before"] * (t_in - t[0]) + spec["leakage_after"] * (t[-1] - t_in)
    return {"energy": supplied - leakage, "edge_time": edge_time, "edge_samples": samples}


def drive_current(wave, spec, thresholds=None):
    """Magnitude of the current that the output stage drives into a clamp at half supply."""
    current = abs(float(wave["i(vclamp)"][0]))
    if current <= 0:
        raise MeasureError("output drives no current into the clamp")
    return {"current": current}


def drain_currents(wave, spec, thresholds=None):
    """Drain currents of a DC sweep or operating point, positive into the drain.

    Each drain is fed by its own source, whose current ngspice reports from the + node through
    the source, so the drain current is its negative.
    """
    currents = {}
    for device, source in spec["drains"].items():
        name = f"i({source})"
        if name not in wave:
            raise MeasureError(f"no {name} in the raw file")
        currents[device] = (-wave[name]).tolist()
    out = {"currents": currents}
    if spec.get("sweep"):
        gate = wave.get(spec["sweep"])
        if gate is None:
            raise MeasureError(f"no {spec['sweep']} in the raw file")
        out["gate"] = gate.tolist()
    return out


def gate_capacitance(wave, spec, thresholds=None):
    """Gate capacitance from the AC current of each gate source, driven with 1 V."""
    frequency = wave.get("frequency")
    if frequency is None or frequency.size != 1:
        raise MeasureError("gate capacitance needs one AC frequency")
    omega = 2 * np.pi * float(frequency[0].real)
    capacitance = {}
    for device, source in spec["gates"].items():
        name = f"i({source})"
        if name not in wave:
            raise MeasureError(f"no {name} in the raw file")
        value = -float(wave[name][0].imag) / omega
        if value <= 0:
            raise MeasureError(f"{device}: gate capacitance {value:.4g} F is not positive")
        capacitance[device] = value
    return {"capacitance": capacitance}


def ring_period(wave, spec, thresholds=None):
    """Mean period of a ring oscillator over its last periods, between rising crossings of half the supply.

    Returns None when the window holds fewer than the skipped and counted periods, or when the
    counted periods are not settled (they differ, or the node does not reach both rails), so the
    caller can widen it.
    """
    name = f"v({spec['node']})"
    if name not in wave:
        raise MeasureError(f"no {name} in the raw file")
    if "time" not in wave:
        raise MeasureError("no time in the raw file")
    t = np.asarray(wave["time"], dtype=float)
    v = np.asarray(wave[name], dtype=float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError(f"{t.size} times and {v.size} values of {name}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"time or {name} holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise at every sample")
    vdd = spec["vdd"]
    level = vdd / 2

    # RISING CROSSINGS
    # each search starts past the previous crossing of the other sense, so none is counted twice
    rises = []
    after = spec["after"]
    try:
        while True:
            rises.append(crossing(t, v, level, True, after, smooth=True))
            after = crossing(t, v, level, False, rises[-1], smooth=True)
    except MeasureError:    # no crossing left in the window
        pass
    count = spec["count"]
    if len(rises) < spec["skip"] + count + 1:
        return None

    # LAST PERIODS
    edges = np.array(rises[-(count + 1):])
    periods = np.diff(edges)
    period = float(np.mean(periods))
    spread = float(np.ptp(periods)) / period
    inside = (t >= edges[0]) & (t <= edges[-1])
    low, high = float(np.min(v[inside])), float(np.max(v[inside]))
    if spread > RING_SPREAD or low > RAIL_FRACTION * vdd or high < (1 - RAIL_FRACTION) * vdd:
        return None
    return {"period": period, "spread": spread, "samples": int(np.count_nonzero(inside)) / count}


def path_delay(wave, spec, thresholds):
    """Delay of a replayed path, from the start input's threshold crossing to the end's, with the arrival at every net.

    The output must start on the rail that its edge leaves and settle on the other one inside the window.
    """
    t = wave["time"]
    vdd = spec["vdd"]
    rising_in = spec["input_edge"] == "rise"
    rising_out = spec["output_edge"] == "rise"
    name = f"v({spec['output']})"
    if name not in wave:
        raise MeasureError(f"no {name} in the raw file")
    vout = wave[name]
    start, final = (0.0, vdd) if rising_out else (vdd, 0.0)
    if abs(float(vout[0]) - start) > RAIL_FRACTION * vdd:
        raise MeasureError(f"path output {spec['output']} starts at {vout[0]:.4g} V, not at {start:.4g} V, "
                           "so the side inputs do not sensitise the path")

    # CROSSINGS
    in_pct = thresholds["input_threshold_pct_rise" if rising_in else "input_threshold_pct_fall"]
    t_in = crossing(t, wave[f"v({spec['input']})"], vdd * in_pct / 100, rising_in, spec["t0"])
    arrivals = []
    for net, edge in spec["nets"]:
        rising = edge == "rise"
        pct = thresholds["output_threshold_pct_rise" if rising else "output_threshold_pct_fall"]
        try:
            arrivals.append(crossing(t, wave[f"v({net})"], vdd * pct / 100, rising, spec["t0"], smooth=True) - t_in)
        except MeasureError:
            what = "path output" if net == spec["output"] else "path net"
            raise MeasureError(f"{what} {net} never crosses {pct:g}% of the supply ({edge}) inside the window, "
                               f"which ends at {t[-1]:.4g} s") from None
    if not settled(vout, vdd, rising_out):
        raise MeasureError(f"path output {spec['output']} ends at {vout[-1]:.4g} V, not settled at {final:.4g} V "
                           f"when the window ends at {t[-1]:.4g} s")

    # OUTPUT EDGE
    suffix = "rise" if rising_out else "fall"
    lower = vdd * thresholds[f"slew_lower_threshold_pct_{suffix}"] / 100
    upper = vdd * thresholds[f"slew_upper_threshold_pct_{suffix}"] / 100
    first = crossing(t, vout, lower if rising_out else upper, rising_out, spec["t0"], smooth=True)
    second = crossing(t, vout, upper if rising_out else lower, rising_out, first, smooth=True)
    return {"delay": arrivals[-1], "arrivals": arrivals,
            "slew": (second - first) / thresholds["slew_derate_from_library"],
            "edge_samples": int(np.count_nonzero((t > first) & (t < second)))}


MEASURES = {"transition": transition, "hidden": hidden_energy, "static": static_state, "drive": drive_current,
            "currents": drain_currents, "capacitance": gate_capacitance, "ring": ring_period,
            "path": path_delay}
