"""Device bound tests"""

import csv
import math
import os

import pytest

from javelin_bias import bound
from javelin_bias import kit as facts
from javelin_bias import simulation
from javelin_bias.spec import MirrorSpec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "studies", "out_of_reach")

# One size of the issue's probe and one long, narrow size
POINTS = [bound.Size(1000.0, 1.0, "80", (0.08,) * 3), bound.Size(10.0, 8.0, "50", (0.05,) * 3)]


@pytest.fixture(scope="module")
def small_raw(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("bound"))
    raw = os.path.join(folder, "bound.raw")
    print("running a two-size bound deck at tt")
    return bound.run_deck(bound.bound_deck("sg13_lv_pmos", "tt", POINTS, raw), folder)


# Worst over the corners

def test_worst_picks_the_greatest_input_voltage_in_both_orders():
    for first, second in ((410.0, 380.0), (380.0, 410.0)):
        points = [("tt", 27.0, 1.2, {"vin_mv": first}), ("ff", 125.0, 1.32, {"vin_mv": second})]
        point = bound.worst(points, "vin_mv")
        print(f"{first} then {second}: {point}")
        assert point["value"] == 410.0
        assert point["corner"] == ("tt" if first > second else "ff")


def test_worst_keeps_to_the_body_temperature():
    points = [("tt", 27.0, 1.2, {"body_pct": 9.0}), ("ss", 125.0, 0.9, {"body_pct": 2.0})]
    assert bound.worst(points, "body_pct", temps=(125.0,))["value"] == 2.0
    with pytest.raises(bound.BoundError):
        bound.worst(points, "body_pct", temps=(-40.0,))


# Figures of one point

def sweeps(top_ua, gate_v=0.3):
    """A gate sweep that crosses 5 uA at 0.3 V and an input sweep that rises to top_ua at 0.5 V."""
    gate = {"vsg": [0.2, 0.3, 0.4], "id": [0.5e-6, 5e-6, 50e-6]}
    swept = {"vsd": [0.0, 0.08, 0.5], "iin": [0.0, 5e-6, top_ua * 1e-6], "drain": [0.0, 5e-6, 49e-6],
             "iout": [0.0, 5.1e-6, 51e-6], "gate": gate_v}
    return gate, swept


def test_a_device_that_never_reaches_the_input_fails_with_that_reason():
    gate, swept = sweeps(49.99)
    with pytest.raises(bound.BoundError) as caught:
        bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 0.5, "sg13_lv_pmos at tt, 27 C, 0.9 V")
    print(caught.value)
    assert "never reaches 50 uA" in str(caught.value) and "tt, 27 C" in str(caught.value)


def test_an_input_reached_at_the_last_point_still_counts():
    gate, swept = sweeps(50.0)
    figures = bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 0.5, "here")
    print(figures)
    assert figures["vin_mv"] == pytest.approx(500.0)
    assert figures["vsg_mv"] == pytest.approx(300.0)
    assert figures["edge_mv"] == pytest.approx(80.0)
    assert figures["body_pct"] == pytest.approx(2.0)
    assert figures["copy_error_pct"] == pytest.approx(2.0)
    assert figures["ratio_error_max_pct"] == pytest.approx(2.0)


def test_a_gate_that_never_carries_the_saturation_current_fails():
    gate, swept = sweeps(50.0)
    gate["id"] = [0.5e-6, 1e-6, 4.99e-6]
    with pytest.raises(bound.BoundError) as caught:
        bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 0.5, "sg13_lv_pmos at ss, -40 C, 0.9 V")
    assert "never carries 5 uA" in str(caught.value)


def test_a_gate_set_off_its_sweep_stops_the_bound():
    for offset, fails in ((0.9 * bound.GATE_TOLERANCE, False), (1.1 * bound.GATE_TOLERANCE, True),
                          (-1.1 * bound.GATE_TOLERANCE, True)):
        gate, swept = sweeps(50.0, 0.3 + offset)
        if fails:
            with pytest.raises(bound.BoundError) as caught:
                bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 0.5, "sg13_lv_pmos at ss, 125 C, 0.9 V")
            assert "ss, 125 C" in str(caught.value) and "W 1000 um" in str(caught.value)
        else:
            bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 0.5, "here")


def test_crossing_interpolates_in_the_logarithm():
    value, index, share = bound.crossing([0.0, 0.1], [1e-6, 100e-6], 10e-6)
    assert (index, value) == (1, pytest.approx(0.05))
    assert bound.crossing([0.0, 0.1], [1e-6, 2e-6], 10e-6) is None


# Refused input

@pytest.mark.parametrize("width, length, edges, field", [
    (0.0, 1.0, (0.08,) * 3, "w_um"),
    (-10.0, 1.0, (0.08,) * 3, "w_um"),
    (10.0, 1.0, (0.08, 0.0, 0.08), "edge_mv"),
    (10.0, 1.0, (0.08, -0.01, 0.08), "edge_mv"),
    (10.0, 1.0, (0.08, float("nan"), 0.08), "edge_mv"),
    (10.0, 1.0, (0.08, 0.08), "edge_mv"),
])
def test_a_size_that_is_not_positive_is_refused(width, length, edges, field):
    with pytest.raises(bound.BoundError) as caught:
        bound.Size(width, length, "x", edges)
    print(caught.value)
    assert caught.value.field == field


def test_names_the_kit_lacks_are_refused():
    with pytest.raises(bound.BoundError) as caught:
        bound.bound_deck("nokit_pmos", "tt", POINTS, "/tmp/unused.raw")
    assert caught.value.field == "device" and "nokit_pmos" in str(caught.value)
    with pytest.raises(bound.BoundError) as caught:
        bound.bound_deck("sg13_lv_nmos", "tt", POINTS, "/tmp/unused.raw")
    assert caught.value.field == "device"
    with pytest.raises(bound.BoundError) as caught:
        bound.bound_deck("sg13_lv_pmos", "nokit", POINTS, "/tmp/unused.raw")
    assert caught.value.field == "corner" and "nokit" in str(caught.value)
    with pytest.raises(bound.BoundError) as caught:
        bound.run_bound("sg13_lv_pmos", MirrorSpec(), "/tmp/unused", corners=("tt", "nokit"))
    assert caught.value.field == "corner"
    assert bound.main(["--device", "nokit_pmos", "--work", "/tmp/unused", "--out", "/tmp/unused"]) == 2


def test_lengths_start_at_the_least_of_each_device():
    assert bound.lengths("sg13_lv_pmos")[0] == 0.13
    assert bound.lengths("sg13_hv_pmos")[:2] == (0.4, 0.5)
    assert bound.lengths("sg13_lv_pmos")[-1] == 8.0


# Raw files

def test_raw_file_gives_every_point(small_raw):
    readings = bound.read_raw(small_raw, len(POINTS))
    assert sorted(readings) == sorted((temp, supply) for temp in bound.TEMPS for supply in bound.SUPPLIES)
    for (temp, supply), values in readings.items():
        for size, (gate, swept) in zip(POINTS, values):
            figures = bound.point_figures(gate, swept, size, 5.0, 50.0, supply, f"{temp} C, {supply} V")
            assert 0 < figures["vin_mv"] < supply * 1000


def test_truncated_raw_file_fails(small_raw, tmp_path):
    data = open(small_raw, "rb").read()
    for cut in (len(data) - 8, len(data) // 2, 40):
        short = tmp_path / f"short{cut}.raw"
        short.write_bytes(data[:cut])
        with pytest.raises(bound.BoundError) as caught:
            bound.read_raw(str(short), len(POINTS))
        print(f"cut at {cut}: {caught.value}")


def test_garbled_raw_file_fails(small_raw, tmp_path):
    data = open(small_raw, "rb").read()
    cases = {
        "header": data.replace(b"No. Points:", b"No. Pints:", 1),
        "flags": data.replace(b"Flags: real", b"Flags: complex", 1),
        "vector": data.replace(b"i(vd1)", b"i(vx1)", 1),
        "text": b"this is not a raw file\n",
        "empty": b"",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_bytes(text)
        with pytest.raises(bound.BoundError) as caught:
            bound.read_raw(str(path), len(POINTS))
        print(f"{name}: {caught.value}")
    with pytest.raises(bound.BoundError):
        bound.read_raw(str(tmp_path / "missing.raw"), len(POINTS))


def test_raw_file_with_a_value_that_is_not_finite_fails(small_raw, tmp_path):
    import struct

    data = bytearray(open(small_raw, "rb").read())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start:start + 8] = struct.pack("<d", float("nan"))
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(bound.BoundError) as caught:
        bound.read_raw(str(path), len(POINTS))
    assert "not finite" in str(caught.value)


def test_a_failed_simulation_stops_the_bound(tmp_path):
    text = bound.bound_deck("sg13_lv_pmos", "tt", POINTS, str(tmp_path / "bound.raw"))
    broken = text.replace("cornerMOSlv.lib", "nokit.lib")
    with pytest.raises(bound.BoundError) as caught:
        bound.run_deck(broken, str(tmp_path))
    print(caught.value)
    assert caught.value.field == "ngspice"


# Second simulation of one point

def sweep_crossing(tmp_path, vsg, size, imax_ua=50.0, temp_c=27.0, vdd=1.2):
    """VSD in mV at which the input (M1 drain and the well of M1 and M2) carries imax_ua, from a DC sweep."""
    kit = bound.kit_folder()
    raw = str(tmp_path / "sweep.raw")
    geometry = f"w={size.w_um:g}u l={size.l_um:g}u ng={size.fingers}"
    deck = "\n".join([
        "Input sweep of one pair",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".temp {temp_c:g}",
        f"Vdd vdd 0 {vdd:g}",
        f"Vg vdd g {vsg:.9g}",
        "Vsd vdd q 0",
        f"XM1 q g vdd q sg13_lv_pmos {geometry}",
        f"XM2 r g vdd q sg13_lv_pmos {geometry}",
        f"Vr r 0 {vdd / 2:g}",
        ".control",
        simulation.ONE_THREAD,
        *[f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI],
        "dc Vsd 0 0.9 0.0005",
        f"write {raw}",
        ".endc",
        ".end",
        ""])
    plot = bound.read_plots(bound.run_deck(deck, str(tmp_path), "sweep.raw"))[0]["vectors"]
    found = bound.crossing(plot["v(v-sweep)"], [-value for value in plot["i(vsd)"]], imax_ua * 1e-6)
    assert found is not None, "the sweep never reaches the input current"
    return found[0] * 1000


def test_input_voltage_agrees_with_a_sweep_of_one_pair(small_raw, tmp_path):
    gate, swept = bound.read_raw(small_raw, len(POINTS))[(27.0, 1.2)][0]
    figures = bound.point_figures(gate, swept, POINTS[0], 5.0, 50.0, 1.2, "tt, 27 C")
    swept_mv = sweep_crossing(tmp_path, figures["vsg_mv"] / 1000, POINTS[0])
    print(f"W 1000 um, L 1 um, edge 80 mV at tt, 27 C, 1.2 V: batched {figures['vin_mv']:.2f} mV, "
          f"one pair swept in 0.5 mV steps {swept_mv:.2f} mV")
    assert swept_mv == pytest.approx(figures["vin_mv"], abs=0.5)


# Hand calculation

def test_body_swing_agrees_with_the_slope_factor(tmp_path):
    result = bound.hand_check("sg13_lv_pmos", str(tmp_path))
    ratio = result["body_swing"] / result["formula"]
    print(f"W 30 mm, L 1 um at tt, 27 C: gate slope {result['gate_slope'] * 1000:.1f} mV per decade, "
          f"n {result['slope_factor']:.4f}, body swing {result['body_swing'] * 1000:.1f} mV per decade, "
          f"n UT ln(10) / (n - 1) {result['formula'] * 1000:.1f} mV, ratio {ratio:.4f}")
    assert abs(ratio - 1) <= 0.15


def test_swing_refuses_a_body_sense_that_is_swapped():
    gates = [0.1 + 0.002 * index for index in range(50)]
    rising = [1e-9 * 10 ** (index * 0.002 / 0.08) for index in range(50)]
    stronger = [value * 1.2 for value in rising]
    with pytest.raises(bound.BoundError):
        bound.swing(gates, [stronger, rising, rising], 27.0)
    result = bound.swing(gates, [rising, rising, stronger], 27.0)
    assert result["gate_slope"] == pytest.approx(0.08)


# Stored tables

@pytest.mark.parametrize("device", ["sg13_lv_pmos", "sg13_hv_pmos"])
def test_stored_table_names_its_generator_and_holds_every_size(device):
    path = os.path.join(TABLES, f"bound_{device}.csv")
    with open(path) as handle:
        first = handle.readline()
        rows = list(csv.DictReader(handle))
    assert first.startswith("# generated by javelin_bias.bound")
    sizes = {(row["w_um"], row["l_um"]) for row in rows}
    assert len(sizes) == len(bound.WIDTHS_UM) * len(bound.lengths(device))
    assert all(row["device"] == device for row in rows)
    generator = [row for row in rows if row["edge_mv"] == "generator"]
    assert len(generator) == len(sizes)


# Generator edge against the drawn generator

@pytest.mark.parametrize("spec_file", [None, "specs/body_mirror_pmos_hv.toml"])
def test_generator_edge_agrees_with_the_cell(tmp_path, spec_file):
    from javelin_bias import ekv
    from javelin_bias import spec as specs

    kit = bound.kit_folder()
    spec = specs.load(os.path.join(ROOT, spec_file) if spec_file else None)
    cell = os.path.join(ROOT, "cells", f"{spec.cell}.spice")
    libraries = sorted({facts.DEVICES[device]["corners"]
                        for device in (spec.device, spec.generator_device, spec.sink_device)})
    for temp in bound.TEMPS:
        folder = tmp_path / f"t{temp:g}"
        raw = str(folder / "edge.raw")
        deck = "\n".join([
            f"Generator edge of {spec.cell}",
            *[f".lib {kit}/models/{library} mos_tt" for library in libraries],
            f".include {cell}",
            f".temp {temp:g}",
            "Vdd vdd 0 1.2",
            f"Iref vdd iref {spec.iref_ua:.6g}u",
            f"Xdut vdd 0 iref in in out {spec.cell}",
            f"Iin in 0 {spec.isat_ua:g}u",
            "Vout out half 0",
            "Ehalf half 0 vdd 0 0.5",
            "Ex edge 0 vdd xdut.vx 1",
            "Em1 across 0 vdd in 1",
            ".control",
            simulation.ONE_THREAD,
            *[f"pre_osdi {kit}/osdi/{name}.osdi" for name in simulation.OSDI],
            "op",
            f"write {raw} v(edge) v(across)",
            ".endc",
            ".end",
            ""])
        vectors = bound.read_plots(bound.run_deck(deck, str(folder), "edge.raw"))[0]["vectors"]
        simulated = float(vectors["v(edge)"][0])
        across = float(vectors["v(across)"][0])
        model = ekv.spec_generator(spec, "tt", temp).vds
        floor = bound.edge_floor(spec, temp)
        print(f"{spec.cell} at tt, {temp:g} C: VDS of MB6 {simulated * 1000:.1f} mV in the cell, "
              f"{model * 1000:.1f} mV from the model, UT ln(1 + m(1 + n)) {floor * 1000:.1f} mV; "
              f"M1 at {spec.isat_ua:g} uA {across * 1000:.1f} mV")
        assert model == pytest.approx(simulated, rel=0.15)
        assert simulated > 0.85 * floor


def test_a_size_that_never_reaches_the_input_has_no_input_voltage():
    limits = {"input_voltage": 350.0, "ratio_error": 5.0, "body_current": 1.0}
    reached = {"vsg_mv": 300.0, "edge_mv": 80.0, "copy_error_pct": 1.0, "vin_mv": 300.0,
               "ratio_error_max_pct": 1.0, "body_pct": 0.5}
    short = {"vsg_mv": 300.0, "edge_mv": 80.0, "copy_error_pct": 1.0,
             "unreached": "sg13_lv_pmos at ss, -40 C, 0.9 V: W 1000 um never reaches 50 uA"}
    edges = {temp: 80.0 for temp in bound.TEMPS}
    first, second = ("tt", 125.0, 0.9, reached), ("ss", -40.0, 0.9, short)
    for points in ([first, second], [second, first]):
        row = bound.table_row("sg13_lv_pmos", POINTS[0], points, edges, limits)
        print(row)
        assert row["vin_50ua_mv"] == "" and "ss, -40 C" in row["note"]
        assert row["meets_input_voltage"] == "no" and row["meets_ratio_error"] == "no"
        assert row["meets_body_current"] == "yes" and row["body_share_50ua_125c_pct"] == "0.50"

    # Unreached at the body temperature, the body row fails too
    row = bound.table_row("sg13_lv_pmos", POINTS[0], [first, ("ss", 125.0, 0.9, short)], edges, limits)
    assert row["meets_body_current"] == "no"
    row = bound.table_row("sg13_lv_pmos", POINTS[0], [("tt", 125.0, 0.9, reached)], edges, limits)
    assert row["vin_50ua_mv"] == "300.0" and row["meets_input_voltage"] == "yes" and row["note"] == ""
