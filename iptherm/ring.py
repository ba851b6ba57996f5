import numpy as np

from . import cells
from .characterize import MAX_DOUBLINGS
from .engine import EngineError, Job, render

CELL = "sg13g2_inv_1"
NODE = "n0"                  # kicked and measured

# Seven stages have the stage delay of an 11-stage ring within 0.04% at tt from 0.6 to 1.65 V, at
# (7/11)^2 of its CPU time for the same step per stage delay. Five run 0.3% fast at 1.65 V.
STAGES = 7

# WINDOW AND STEP
SKIP_PERIODS = 1
COUNT_PERIODS = 4
WINDOW_PERIODS = SKIP_PERIODS + COUNT_PERIODS + 3
STEPS_PER_DELAY = 15         # per stage delay, half a period over STAGES
SHORTEST_PERIOD = 0.9        # of the estimate, else the step is set again from the measured period
MAX_STEP_CUTS = 2

# KICK
KICK_CURRENT = 0.3e-3        # A per volt of supply
KICK_EDGE = 1e-12
KICK_TIME = 10e-12
KICK_END = 2 * KICK_EDGE + KICK_TIME

# FIRST ESTIMATE
# stage delay law fitted to the ring from 0.6 to 1.65 V and -40 to 125 C, within 12% at ss and 5% at tt and ff
GUESS_SCALE = 1.15e-11       # s V^(alpha - 1)
GUESS_THRESHOLD = 0.52       # V at 25 C
GUESS_THRESHOLD_SLOPE = 0.46e-3   # V per C
GUESS_ALPHA = 1.72
GUESS_MOBILITY = 0.45
GUESS_SLOPE_FACTOR = 1.91
KELVIN = 273.15
THERMAL_VOLTAGE = 0.025693   # V at 25 C
GUESS_PROCESS = {"tt": (0.0, 1.0), "ss": (0.061, 1.05), "ff": (-0.051, 0.92)}    # threshold shift in V, scale


def first_period(process, temp, vdd):
    """Rough period in s, for the first window and time step only."""
    shift, scale = GUESS_PROCESS.get(process, GUESS_PROCESS["tt"])
    ratio = (temp + KELVIN) / (25 + KELVIN)
    width = 2 * GUESS_SLOPE_FACTOR * THERMAL_VOLTAGE * ratio
    threshold = GUESS_THRESHOLD + shift - GUESS_THRESHOLD_SLOPE * (temp - 25)
    overdrive = width * np.log1p(np.exp((vdd - threshold) / width))
    delay = scale * GUESS_SCALE * vdd * overdrive ** -GUESS_ALPHA * ratio ** GUESS_MOBILITY
    return 2 * STAGES * float(delay)


def instances(kit):
    """One line per stage, ports in the order of the kit's .subckt, each stage driving only the next."""
    subckt = cells.read_subckt(kit.netlist, CELL)
    inputs, outputs = cells.classify_ports(subckt)
    if len(inputs) != 1 or len(outputs) != 1:
        raise cells.CellError(f"{CELL}: {len(inputs)} inputs and {len(outputs)} outputs, not an inverter")
    lines = []
    for stage in range(STAGES):
        nets = {inputs[0]: f"n{stage}", outputs[0]: f"n{(stage + 1) % STAGES}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"x{stage} {' '.join(nets[port] for port in subckt.ports)} {CELL}")
    return "\n".join(lines)


def ring_job(kit, process, temp, points, steps_per_delay=STEPS_PER_DELAY):
    """One deck at one temperature over points (supply, estimated period, window factor)."""
    blocks, specs = [], []
    for number, (vdd, guess, times) in enumerate(points):
        step = guess / (2 * STAGES * steps_per_delay)
        stop = KICK_END + times * WINDOW_PERIODS * guess
        kick = KICK_CURRENT * vdd

        # The operating point of an odd ring is its metastable point, every node at the switching
        # threshold, where a transient would stay. A short current pulse into one node starts it.
        blocks.append("\n".join([
            f"alter vdd dc = {vdd:.9g}",
            f"alter @ikick[pwl] = [ 0 0 {KICK_EDGE:.6e} {kick:.6e} {KICK_EDGE + KICK_TIME:.6e} {kick:.6e} "
            f"{KICK_END:.6e} 0 ]",
            f"tran {step:.4e} {stop:.6e}",
            f"write p{number}.raw v({NODE})",
            "destroy all"]))
        specs.append({"node": NODE, "vdd": vdd, "after": KICK_END, "skip": SKIP_PERIODS,
                      "count": COUNT_PERIODS, "step": step})
    deck = render("ring", stages=STAGES, cell=CELL, process=process, temp=f"{temp:g}", vdd=f"{points[0][0]:g}",
                  node=NODE, instances=instances(kit), points="\n".join(blocks))
    return Job("ring", f"{CELL}/ring/mos_{process}/{temp:g}C", deck, specs)


def ring_sweep(engine, kit, process, temps, supplies, steps_per_delay=STEPS_PER_DELAY):
    """Periods in s of the ring at each temperature (C) and supply (V), by temperature.

    Each temperature is one deck over the supplies, and the temperatures run side by side. A point
    whose window holds too few settled periods runs again with the window doubled, and one whose
    step was coarse for its measured period runs again with the step set from that period.
    """
    supplies = [float(vdd) for vdd in supplies]
    guess = {(temp, index): first_period(process, temp, vdd) for temp in temps for index, vdd in enumerate(supplies)}
    times = dict.fromkeys(guess, 1)
    cuts = dict.fromkeys(guess, 0)
    periods = {}
    pending = list(guess)
    for _ in range(MAX_DOUBLINGS + MAX_STEP_CUTS + 1):
        if not pending:
            break
        jobs, members = [], []
        for temp in temps:
            keys = [key for key in pending if key[0] == temp]
            if keys:
                jobs.append(ring_job(kit, process, temp, [(supplies[key[1]], guess[key], times[key]) for key in keys],
                                    steps_per_delay))
                members.append(keys)
        again = []
        for keys, results in zip(members, engine.run(jobs)):
            for key, result in zip(keys, results):
                if result is None:
                    if times[key] < 2 ** MAX_DOUBLINGS:
                        times[key] *= 2
                        again.append(key)
                elif result["period"] < SHORTEST_PERIOD * guess[key]:
                    if cuts[key] < MAX_STEP_CUTS:
                        cuts[key] += 1
                        guess[key] = result["period"]
                        again.append(key)
                else:
                    periods[key] = result["period"]
        pending = again
    missing = [key for key in guess if key not in periods]
    if missing:
        temp, index = missing[0]
        raise EngineError(f"{CELL} ring at mos_{process}, {temp:g} C, {supplies[index]:g} V: not settled within "
                          f"{MAX_DOUBLINGS} doublings of the window and {MAX_STEP_CUTS} cuts of the step "
                          f"({len(missing)} of {len(guess)} points)")
    return {temp: [periods[(temp, index)] for index in range(len(supplies))] for temp in temps}


def ring_periods(engine, kit, process, temp, supplies):
    """Periods in s of the ring at one temperature (C), one per supply (V), from one deck."""
    return ring_sweep(engine, kit, process, [temp], supplies)[temp]
