"""MirrorSpec validation"""

import dataclasses
import os

import pytest

from javelin_bias import ekv
from javelin_bias import spec as specs
from javelin_bias.spec import MirrorSpec, SpecError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def refused(field, **changes):
    print(f"refusing {changes}")
    with pytest.raises(SpecError) as caught:
        MirrorSpec(**changes)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{field}:")


def test_default_is_the_operating_point():
    spec = MirrorSpec()
    assert (spec.isat_ua, spec.input_min_ua, spec.input_max_ua) == (5.0, 5.0, 50.0)
    assert (spec.vdd_min, spec.vdd_max, spec.temp_min, spec.temp_max) == (0.9, 1.32, -40.0, 125.0)
    assert spec.corners == ("tt", "ss", "ff", "sf", "fs")
    assert (spec.device, spec.tail_ratio) == ("sg13_lv_pmos", 10.0)


def test_unknown_kit_is_refused():
    refused("kit", kit="nokit")


def test_unknown_device_and_corner_are_refused():
    refused("device", device="nokit_pmos")
    refused("device", device="sg13_lv_nmos")
    refused("corners", corners=("tt", "xx"))
    refused("corners", corners=())


def test_tail_ratio_bounds():
    refused("tail_ratio", tail_ratio=9.99)
    refused("tail_ratio", tail_ratio=50.01)
    assert MirrorSpec(tail_ratio=10.0).tail_ratio == 10.0
    assert MirrorSpec(tail_ratio=50.0).tail_ratio == 50.0


def test_centroid_pair_needs_even_units():
    refused("k", k=3, j=1)
    assert ekv.units(MirrorSpec(k=4, j=1))["M1"] == 4


def test_finger_width_limits():
    refused("unit_w_um", unit_w_um=0.295)
    refused("unit_w_um", unit_w_um=0.305)
    refused("sink_w_um", sink_w_um=0.29)
    assert MirrorSpec(unit_w_um=0.3).unit_w_um == 0.3


def test_non_positive_sizes_are_refused():
    refused("unit_l_um", unit_l_um=0.0)
    refused("sink_l_um", sink_l_um=-1.0)
    refused("isat_ua", isat_ua=0.0)
    refused("m", m=0)
    refused("j", j=0)


def test_supply_outside_the_device_range():
    refused("vdd_max", vdd_max=1.33)
    refused("vdd_max", device="sg13_hv_pmos", sink_device="sg13_hv_nmos", vdd_max=3.3)
    assert MirrorSpec(device="sg13_hv_pmos", generator_device="sg13_hv_pmos", sink_device="sg13_hv_nmos",
                      unit_l_um=1.0, vdd_max=3.3).vdd_max == 3.3


def test_generator_device_is_a_pmos_of_the_kit():
    refused("generator_device", generator_device="nodevice")
    refused("generator_device", generator_device="sg13_lv_nmos")
    assert MirrorSpec(generator_device="sg13_hv_pmos", unit_l_um=1.0).generator_device == "sg13_hv_pmos"


def test_length_is_held_to_the_least_of_each_device():
    refused("unit_l_um", device="sg13_hv_pmos", unit_l_um=0.35)
    refused("unit_l_um", generator_device="sg13_hv_pmos", unit_l_um=0.35)
    refused("sink_l_um", sink_device="sg13_hv_nmos", sink_l_um=0.4)
    assert MirrorSpec(unit_l_um=0.35).unit_l_um == 0.35


def test_unit_rule_keeps_m1_over_mb7_at_k():
    spec = MirrorSpec(k=10, j=2)
    units = ekv.units(spec)
    assert units["M1"] / units["MB7"] == spec.k
    assert units["MB6"] == 2 * units["MB7"]
    assert units["MB5"] == spec.m * units["MB6"]
    assert units["MB3"] == spec.n * units["MB2"]


def test_file_round_trip(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(MirrorSpec(m=5).to_toml())
    assert specs.MirrorSpec.from_toml(path) == MirrorSpec(m=5)


def test_missing_field_in_a_file():
    with pytest.raises(SpecError) as caught:
        MirrorSpec.from_toml(os.path.join(CASES, "spec_missing_field.toml"))
    assert caught.value.field == "unit_l_um"


def test_garbled_values_in_a_file():
    with pytest.raises(SpecError) as caught:
        MirrorSpec.from_toml(os.path.join(CASES, "spec_garbled_value.toml"))
    assert caught.value.field == "m"
    with pytest.raises(SpecError) as caught:
        MirrorSpec.from_toml(os.path.join(CASES, "spec_not_toml.toml"))
    assert caught.value.field == "spec"


def test_unknown_field_in_a_file(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(MirrorSpec().to_toml() + "gain = 3\n")
    with pytest.raises(SpecError) as caught:
        MirrorSpec.from_toml(path)
    assert caught.value.field == "gain"


def test_command_names_the_field(capsys):
    assert specs.main([os.path.join(CASES, "spec_garbled_value.toml")]) == 2
    assert "m: garbled value" in capsys.readouterr().err
    assert dataclasses.asdict(MirrorSpec())["cell"] == "body_mirror_pmos"


# Model ranges of cornerMOSlv.lib and cornerMOShv.lib

HV = {"device": "sg13_hv_pmos", "generator_device": "sg13_hv_pmos", "unit_l_um": 1.0}
WIDTHS = [  # constructor, field, fixed fields, device, least width of the model
    (MirrorSpec, "unit_w_um", {}, "sg13_lv_pmos", 0.15),
    (MirrorSpec, "sink_w_um", {}, "sg13_lv_nmos", 0.15),
    (MirrorSpec, "unit_w_um", HV, "sg13_hv_pmos", 0.30),
    (MirrorSpec, "sink_w_um", {"sink_device": "sg13_hv_nmos"}, "sg13_hv_nmos", 0.30),
    (specs.PairSpec, "w_um", {"device": "sg13_lv_pmos"}, "sg13_lv_pmos", 0.15),
    (specs.PairSpec, "w_um", {"device": "sg13_lv_nmos"}, "sg13_lv_nmos", 0.15),
    (specs.BitSpec, "w_um", {}, "sg13_lv_nmos", 0.15),
]
LENGTHS = [  # constructor, field, fixed fields, device, least length of the model
    (MirrorSpec, "unit_l_um", {}, "sg13_lv_pmos", 0.13),
    (MirrorSpec, "sink_l_um", {}, "sg13_lv_nmos", 0.13),
    (MirrorSpec, "unit_l_um", {"device": "sg13_hv_pmos", "generator_device": "sg13_hv_pmos"}, "sg13_hv_pmos", 0.40),
    (MirrorSpec, "sink_l_um", {"sink_device": "sg13_hv_nmos"}, "sg13_hv_nmos", 0.45),
    (specs.PairSpec, "l_um", {"device": "sg13_lv_pmos"}, "sg13_lv_pmos", 0.13),
    (specs.BitSpec, "l_um", {}, "sg13_lv_nmos", 0.13),
]


def refused_by(kind, field, changes):
    print(f"refusing {kind.__name__} {changes}")
    with pytest.raises(SpecError) as caught:
        kind(**changes)
    assert caught.value.field == field
    print(f"  {caught.value}")
    return str(caught.value)


def ident(case):
    return f"{case[0].__name__}-{case[1]}-{case[3]}" if isinstance(case, tuple) else str(case)


@pytest.mark.parametrize("kind, field, fixed, device, least", WIDTHS, ids=[ident(case) for case in WIDTHS])
def test_finger_width_within_the_model_range(kind, field, fixed, device, least):
    assert getattr(kind(**fixed, **{field: 10.0}), field) == 10.0
    message = refused_by(kind, field, dict(fixed, **{field: 10.01}))
    assert f"{least:g} to 10 um" in message and device in message

    # The least width of the model, and a width just under it
    below = round(least - 0.01, 2)
    message = refused_by(kind, field, dict(fixed, **{field: below}))
    assert f"{least:g} to 10 um" in message
    if least >= 0.3:
        assert getattr(kind(**fixed, **{field: least}), field) == least
    else:
        # The PCell cannot draw a finger under 0.3 um, which refuses the least width of the lv models
        assert "under 0.3 um" in refused_by(kind, field, dict(fixed, **{field: least}))


@pytest.mark.parametrize("kind, field, fixed, device, least", LENGTHS, ids=[ident(case) for case in LENGTHS])
def test_length_within_the_model_range(kind, field, fixed, device, least):
    assert getattr(kind(**fixed, **{field: 10.0}), field) == 10.0
    message = refused_by(kind, field, dict(fixed, **{field: 10.01}))
    assert f"{least:g} to 10 um" in message and device in message
    assert getattr(kind(**fixed, **{field: least}), field) == least
    assert device in refused_by(kind, field, dict(fixed, **{field: round(least - 0.01, 2)}))


def test_generator_width_is_held_to_the_hv_range():
    # MB5 and MB6 are drawn at the unit width on the generator device
    refused("unit_w_um", generator_device="sg13_hv_pmos", unit_l_um=1.0, unit_w_um=0.29)
    assert MirrorSpec(generator_device="sg13_hv_pmos", unit_l_um=1.0, unit_w_um=0.3).unit_w_um == 0.3
