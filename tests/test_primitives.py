"""Primitive spec objects and their views"""

import os

import pytest

from javelin_bias import floorplan, netlist
from javelin_bias import spec as specs
from javelin_bias.spec import BitSpec, PairSpec, ResistorSpec, SpecError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def refused(kind, field, **changes):
    print(f"refusing {kind.__name__}({changes})")
    with pytest.raises(SpecError) as caught:
        kind(**changes)
    assert caught.value.field == field
    assert field in str(caught.value)


# Bad input
def test_pair_needs_an_even_unit_count():
    refused(PairSpec, "units", units=3)
    refused(PairSpec, "units", units=0)
    assert PairSpec(units=2).units == 2


def test_pair_device_must_be_a_drawn_device_of_the_kit():
    refused(PairSpec, "device", device="nokit_nmos")
    refused(PairSpec, "device", device="sg13_hv_nmos")
    refused(PairSpec, "kit", kit="nokit")


def test_pair_finger_at_and_under_the_least():
    assert PairSpec(w_um=0.3, l_um=0.13).w_um == 0.3
    refused(PairSpec, "w_um", w_um=0.29)
    refused(PairSpec, "l_um", l_um=0.12)
    refused(PairSpec, "w_um", w_um=0.305)


def test_resistor_at_and_under_the_least_of_rppd():
    assert ResistorSpec(w_um=0.5, l_um=0.5).l_um == 0.5
    refused(ResistorSpec, "l_um", l_um=0.49)
    refused(ResistorSpec, "w_um", w_um=0.49)
    refused(ResistorSpec, "units", units=0)
    refused(ResistorSpec, "bends", bends=-1)
    refused(ResistorSpec, "join", join="star")
    refused(ResistorSpec, "kit", kit="nokit")


def test_bit_values_other_than_zero_or_one():
    refused(BitSpec, "code", code=("2",))
    refused(BitSpec, "code", code=("1x",))
    refused(BitSpec, "code", code=("10", "0"))
    refused(BitSpec, "code", code=())
    refused(BitSpec, "device", device="nokit_nmos")
    refused(BitSpec, "device", device="sg13_lv_pmos")


def test_bad_file_writes_nothing(tmp_path, capsys):
    for case, field in (("primitives_odd_pair.toml", "units"), ("primitives_bad_bit.toml", "code"),
                        ("spec_not_toml.toml", "spec"), ("no_such_file.toml", "spec")):
        print("netlist --primitives --spec", case)
        out = tmp_path / case
        status = netlist.main(["--primitives", "--spec", os.path.join(CASES, case), "--cells", str(out / "cells"),
                               "--description", str(out / "primitives.json")])
        assert status == 2
        assert field in capsys.readouterr().err
        assert not out.exists()


# Descriptions and views
def test_primitives_from_a_file(tmp_path):
    primitives = specs.load_primitives(os.path.join(CASES, "primitives_all.toml"))
    assert [spec.cell for spec in primitives] == ["matched_pair", "resistor_array", "rom_bit_1x3"]
    cells = netlist.describe_primitives(primitives)
    assert cells["matched_pair"]["rows"][0]["tap"] == "ntap"
    assert cells["matched_pair_abut"]["shared"] == []
    view = netlist.spice_view("resistor_array", cells["resistor_array"], cells)
    print(view)
    assert view.count(" A B VSS rppd w=1u l=5u b=0 m=1") == 3
    view = netlist.spice_view("rom_bit_1x3", cells["rom_bit_1x3"], cells)
    assert "XM01 D01 WL VSS VSS" in view and "XM02 BL2 WL VSS VSS" in view


def test_pair_order_is_abba_with_a_shared_source():
    row = floorplan.matched_pair_row(PairSpec())
    names = [finger[0] for line in row["lines"] for finger in line]
    assert names == ["MA", "MB", "MB", "MA"] * 2
    nets = [finger[1:] for line in row["lines"] for finger in line]
    for left, right in zip(nets, nets[1:]):
        assert left[1] == right[0]
    assert sum(net == "S" for pair in nets for net in pair) == 8


def test_series_units_join_neighbours():
    units = floorplan.resistor_units(ResistorSpec(units=5))
    chain = ["A"]
    for unit in units:
        end = unit["bottom"] if unit["top"] == chain[-1] else unit["top"]
        assert chain[-1] in (unit["top"], unit["bottom"])
        chain.append(end)
    assert chain == ["A", "N1", "N2", "N3", "N4", "B"]


@pytest.mark.parametrize("bends", [0, 1, 2, 3])
def test_every_resistor_has_its_ends_on_two_nets(bends):
    cells = netlist.describe_primitives([ResistorSpec(bends=bends)])
    view = netlist.spice_view("resistor_array", cells["resistor_array"], cells)
    print(view)
    for line in view.splitlines():
        if line.startswith("X"):
            name, first, second = line.split()[:3]
            assert first != second, f"{name} has both ends on {first}"
    assert "XRDL DUMMY_L VSS VSS" in view and "XRDR VSS DUMMY_R VSS" in view


def test_abut_keeps_the_substrate_net_once():
    cells = netlist.describe_primitives(specs.PRIMITIVES)
    view = netlist.spice_view("matched_pair_abut", cells["matched_pair_abut"], cells)
    print(view)
    assert view.splitlines()[1].split().count("VSS") == 1
    assert "XMA_2 DA_2 GA_2 S_2 VSS" in view
    view = netlist.spice_view("rom_bit_2x2", cells["rom_bit_2x2"], cells)
    assert [line.split()[1] for line in view.splitlines()[2:6]] == ["BL0", "D01", "D10", "BL1"]
