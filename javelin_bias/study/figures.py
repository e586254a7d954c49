"""Figures, rows and margins of the study"""

import math
import os
import statistics
import tomllib

from javelin_bias import simulation
from javelin_bias.study import deck as decks

# Rows that the feasibility analysis expects out of reach, and the pair device where they are
OUT_OF_REACH = ("input_voltage", "ratio_error", "body_current")
OUT_OF_REACH_DEVICE = "sg13_lv_pmos"

# Bench figures that the batched decks give, by the name the limits use
FIGURES = {
    "dc.vin_max_mv": "vin_max_mv",
    "dc.ratio_error_pct": "ratio_error_pct",
    "dc.body_pct": "body_pct",
    "dc.bias_ua": "bias_ua",
    "dc.copy_error_pct": "copy_error_pct",
    "vout.droop_pct": "droop_pct",
    "supply.change_pct": "change_pct",
    "mc.ratio_pct": "ratio_sigma_pct",
}

# Figures that name the input current of their worst point, and the key of that current
CURRENTS = {
    "vin_max_mv": "vin_max_at_ua",
    "ratio_error_pct": "ratio_error_at_ua",
    "body_pct": "body_at_ua",
}


class FigureError(ValueError):
    """Simulation output that cannot be read into figures."""


# Rows from the limits

def out_of_reach(device):
    """Rows out of reach for a pair on device; every gated row binds on any other device."""
    return OUT_OF_REACH if device == OUT_OF_REACH_DEVICE else ()


def read_spec(root, signoff="mirror"):
    """[[spec]] rows and corner processes of a configuration and its limits file, in that file order."""
    rows = []
    corners = []
    for name in (f"{signoff}.limits.toml", f"{signoff}.toml"):
        path = os.path.join(root, "signoff", name)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except FileNotFoundError:
            raise FigureError(f"limits: {path} does not exist") from None
        except tomllib.TOMLDecodeError as error:
            raise FigureError(f"limits: {path} is not valid TOML: {error}") from None
        corners += [corner["process"] for corner in data.get("corner", [])]
        rows += data.get("spec", [])
    return rows, corners


def read_rows(root, signoff="mirror"):
    """Gated and stretch rows of the mirror that the study can evaluate, and the corners."""
    rows = []
    spec_rows, corners = read_spec(root, signoff)
    for row in spec_rows:
        if row.get("figure") not in FIGURES:
            continue
        if "max" not in row:
            raise FigureError(f"limits: row {row.get('name')} has no max")
        at = row.get("at", {})
        rows.append({
            "name": row["name"],
            "figure": FIGURES[row["figure"]],
            "max": float(row["max"]),
            "stretch": bool(row.get("stretch", False)),
            "temps": [float(value) for value in _listed(at.get("temp"))],
            "supplies": [float(value) for value in _listed(at.get("vdd"))],
        })
    if not corners:
        raise FigureError("limits: no [[corner]] is given")
    if not rows:
        raise FigureError("limits: no row of a study figure is given")
    return rows, corners


def _listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def grid(rows):
    """Temperatures and supplies of every row, in rising order."""
    temps = sorted({temp for row in rows for temp in row["temps"]})
    supplies = sorted({supply for row in rows for supply in row["supplies"]})
    if not temps or not supplies:
        raise FigureError("limits: the rows give no temperature or no supply")
    return temps, supplies


# Raw output

def read_raw(path, tags, temps, supplies):
    """Figures of every candidate at every temperature and supply of one deck.

    Returns {tag: {(temp, supply): figures}} for the candidates whose vectors
    are whole, and {tag: reason} for the others. A raw file that is missing,
    unreadable or short of plots raises FigureError.
    """
    from spicelib import RawRead

    if not os.path.isfile(path):
        raise FigureError(f"raw file {path} does not exist")
    try:
        raw = RawRead(path, verbose=False)
    except Exception as error:
        raise FigureError(f"raw file {path} cannot be read: {type(error).__name__}: {error}") from None
    plots = raw.plots
    expected = len(temps) * len(supplies)
    if len(plots) != expected:
        raise FigureError(f"raw file {path} holds {len(plots)} plots, {expected} expected")

    figures = {tag: {} for tag in tags}
    failed = {}
    points = decks.sweep_points()
    for index, plot in enumerate(plots):
        temp = temps[index // len(supplies)]
        supply = supplies[index % len(supplies)]
        names = {name.lower(): name for name in plot.get_trace_names()}

        def wave(name):
            if name not in names:
                raise FigureError(f"vector {name} is missing")
            try:
                values = [float(value) for value in plot.get_trace(names[name]).get_wave()]
            except Exception as error:
                raise FigureError(f"vector {name} cannot be read: {type(error).__name__}: {error}") from None
            if len(values) != points:
                raise FigureError(f"vector {name} has {len(values)} points, {points} expected")
            if not all(math.isfinite(value) for value in values):
                raise FigureError(f"vector {name} is not finite")
            return values

        try:
            vdd = wave("v(vdd)")
        except FigureError as error:
            raise FigureError(f"raw file {path}, plot {index + 1}: {error}") from None
        if any(abs(value - supply) > 1e-6 for value in vdd):
            raise FigureError(f"raw file {path}, plot {index + 1}: supply is not {supply:g} V")
        for tag in tags:
            if tag in failed:
                continue
            try:
                figures[tag][(temp, supply)] = candidate_figures(tag, wave, vdd)
            except (FigureError, ZeroDivisionError, statistics.StatisticsError) as error:
                failed[tag] = f"at {temp:g} C, {supply:g} V: {error}"
    return {tag: value for tag, value in figures.items() if tag not in failed}, failed


def candidate_figures(tag, wave, vdd):
    """Bench figures of one candidate from the vectors of one sweep."""
    low = decks.sweep_index(decks.SWEEP_START_UA)
    high = decks.sweep_index(decks.SWEEP_STOP_UA)
    middle = decks.sweep_index(simulation.MID_POINT_UA)
    copy = decks.sweep_index(simulation.COPY_POINT_UA)

    # dc bench
    iin = wave(f"i(vsense_{tag}_dc)")
    iout = wave(f"i(vout_{tag}_dc)")
    body = wave(f"i(vbody_{tag}_dc)")
    supply = wave(f"i(vp_{tag}_dc)")
    vin = [(rail - node) * 1000 for rail, node in zip(vdd, wave(f"v(in_{tag}_dc)"))]
    if min(iin) <= 0:
        raise FigureError(f"input current of {tag} is not positive")
    error = [abs(out / into - 1) * 100 for out, into in zip(iout, iin)]
    result = {
        "vin_max_mv": max(vin),
        "vin_max_at_ua": iin[vin.index(max(vin))] * 1e6,
        "ratio_error_pct": max(error),
        "ratio_error_at_ua": iin[error.index(max(error))] * 1e6,
        "body_pct": abs(body[high]) / iin[high] * 100,
        "body_at_ua": iin[high] * 1e6,
        "bias_ua": (supply[middle] - iin[middle] - iout[middle]) * 1e6,
        "copy_error_pct": error[copy],
        "low_error_pct": error[low],
    }

    # vout bench: the last point is the output at half supply
    compliance = wave(f"i(vout_{tag}_vo)")
    result["droop_pct"] = max(abs(value / compliance[-1] - 1) * 100 for value in compliance)

    # supply bench
    change = wave(f"i(vout_{tag}_su)")
    if min(change) <= 0:
        raise FigureError(f"output current of {tag} in the supply copy is not positive")
    result["change_pct"] = (max(change) - min(change)) / min(change) * 100

    # mc bench: sample standard deviation of Iout/Iin in percent
    ratios = []
    for sample in range(1, decks.MISMATCH_COPIES + 1):
        name = f"{tag}_mc{sample:02d}"
        ratios.append(wave(f"i(vout_{name})")[middle] / wave(f"i(vsense_{name})")[middle] * 100)
    result["ratio_sigma_pct"] = statistics.stdev(ratios)

    # Study-only tail point
    tail_in = wave(f"i(vsense_{tag}_ta)")[0]
    result["tail_vin_mv"] = (vdd[0] - wave(f"v(in_{tag}_ta)")[0]) * 1000
    result["tail_body_pct"] = abs(wave(f"i(vbody_{tag}_ta)")[0]) / tail_in * 100
    return result


# Rows and margins

def worst(row, table):
    """Largest value of a row's figure over the corners and its points, with where it lies.

    The input current of that point is kept where the figure gives one. table maps a corner to {(temp, supply): figures}. Ties keep the first in
    corner, temperature and supply order.
    """
    best = None
    for corner, points in table.items():
        for (temp, supply), figures in points.items():
            if row["temps"] and temp not in row["temps"]:
                continue
            if row["supplies"] and supply not in row["supplies"]:
                continue
            if row["figure"] not in figures:
                raise FigureError(f"figure {row['figure']} is missing at {corner}, {temp:g} C, {supply:g} V")
            value = figures[row["figure"]]
            if best is None or value > best["value"]:
                best = {"value": value, "corner": corner, "temp": temp,
                        "vdd": None if not row["supplies"] else supply}
                current = CURRENTS.get(row["figure"])
                if current in figures:
                    best["current_ua"] = figures[current]
    if best is None:
        raise FigureError(f"row {row['name']} has no point in the table")
    return best


def margin(limit, value):
    """(limit - value) / limit, positive when the row is met."""
    if not limit > 0:
        raise FigureError(f"limit {limit} is not positive")
    if not math.isfinite(value):
        raise FigureError(f"value {value} is not finite")
    return (limit - value) / limit


def evaluate(rows, table):
    """Worst value and margin of every row."""
    result = {}
    for row in rows:
        point = worst(row, table)
        point["margin"] = margin(row["max"], point["value"])
        point["stretch"] = row["stretch"]
        result[row["name"]] = point
    return result


def reachable(results, out=OUT_OF_REACH):
    return [name for name, point in results.items() if not point["stretch"] and name not in out]


# Guard band of the reachable rows: a relative margin above it ranks as the band itself, because
# extraction moves the figures (2.6 points on the hv ratio error)
BAND = 0.10

# Resolution at which margins are compared: one percentage point
RESOLUTION = 0.01


def quantize(value):
    """A margin floored to the resolution, so that margins within the same whole point tie."""
    return round(math.floor(round(value / RESOLUTION, 9)) * RESOLUTION, 6)


def rank_key(results, row=None, out=OUT_OF_REACH, devices=None):
    """Ranking key of a trial; a larger key is better.

    1. The least margin over the reachable rows, capped at the guard band BAND.
    2. The least margin over the out-of-reach rows; 0 when no row is out of
       reach, so that the third key decides among the trials at the band.
    3. The device count of the whole mirror, dummies included, negated.

    With a named row the key is that of the row's attempt record, which gives
    the best figure of the row among the trials that meet every reachable row.
    Its first key is capped at zero instead of the band, and its second key is
    the row's own margin, unrounded.

    Margins are floored to whole percentage points (quantize), so that two
    trials whose margins lie in the same point tie and the next key decides.
    """
    names = reachable(results, out)
    if not names:
        raise FigureError("no reachable row to rank by")
    least = min(results[name]["margin"] for name in names)
    first = quantize(min(BAND if row is None else 0.0, least))
    if row is not None:
        if row not in results:
            raise FigureError(f"row {row} is not among the results")
        second = results[row]["margin"]
    elif not out:
        second = 0.0
    else:
        margins = [results[name]["margin"] for name in out if name in results]
        if not margins:
            raise FigureError("no out-of-reach row to rank by")
        second = quantize(min(margins))
    if devices is not None and (isinstance(devices, bool) or not isinstance(devices, int) or devices < 1):
        raise FigureError(f"device count {devices!r} is not a whole number of at least 1")
    return (first, second, 0 if devices is None else -devices)


def best_trial(trials, row=None, out=OUT_OF_REACH, devices_max=None):
    """The trial with the largest key; the lowest number wins a tie.

    With devices_max, a trial of more devices is passed over, and every trial
    must give its device count.
    """
    best = None
    for trial in trials:
        if trial.get("status") != "complete":
            continue
        devices = trial.get("devices")
        if devices_max is not None:
            if devices is None:
                raise FigureError(f"trial {trial.get('number')} gives no device count")
            if devices > devices_max:
                continue
        key = (rank_key(trial["rows"], row, out, devices), -trial["number"])
        if best is None or key > best[0]:
            best = (key, trial)
    return None if best is None else best[1]


def objective(key, devices=None, devices_max=None):
    """One number for the sampler to maximise; the best trial is picked by the key itself.

    A point of the first key moves it by 100, the second key by its own value held within -50 to
    50, and each device by -0.0001. A trial above devices_max loses 200, two points of the first
    key, so that the sampler looks within the count.
    """
    value = key[0] * 1e4 + max(-50.0, min(50.0, key[1])) + key[2] * 1e-4
    if devices_max is not None and devices is not None and devices > devices_max:
        value -= 200
    return value
