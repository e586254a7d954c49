"""EKV model of the VDSAT generator"""

import dataclasses
import math
import os
import subprocess
import sys

import pytest

from javelin_bias import ekv
from javelin_bias import kit as facts
from javelin_bias.spec import MirrorSpec, SpecError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(os.path.dirname(__file__), "cases")
# The sizing of the feasibility probe (m = n = 4, k = 10, one 10 um by 4 um unit), on which the
# model's figures are checked; the default spec is the study's best trial
SPEC = MirrorSpec(m=4, n=4, k=10, j=1, unit_w_um=10.0, unit_l_um=4.0)
WIDTH = ekv.units(SPEC)["MB6"] * SPEC.unit_w_um
LENGTH = SPEC.unit_l_um

# Current of MB5 in A for each inversion level of MB6
LEVELS = {"weak": 1e-9, "moderate": 0.13e-6, "strong": 13e-6}


def cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "javelin_bias.ekv", *arguments], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(f"ekv {' '.join(arguments)}: exit {result.returncode}")
    return result


# Model

@pytest.mark.parametrize("m, n", [(4, 4), (4, 3)])
@pytest.mark.parametrize("level", sorted(LEVELS))
def test_ratio_follows_the_formula_with_mb5_saturated(m, n, level):
    result = ekv.solve_generator(m, n, LEVELS[level], WIDTH, LENGTH)
    expected = 1 + m * (1 + n)
    print(f"m = {m}, n = {n}, {level}: IF/IS = {result.inversion:.4g}, IF/IR = {result.ratio:.9f}")
    assert abs(result.ratio / expected - 1) < 1e-6

    # The current really sets the named inversion level
    if level == "weak":
        assert result.inversion < 0.1
    elif level == "moderate":
        assert 0.3 < result.inversion < 3
    else:
        assert result.inversion > 30


def test_mb5_out_of_saturation_departs_from_the_formula():
    thermal = ekv.thermal_voltage(27.0)
    result = ekv.solve_generator(4, 4, LEVELS["weak"], WIDTH, LENGTH, mb5=2 * thermal)
    departure = result.ratio / 21 - 1
    # In weak inversion MB5 loses exp(-VDS / UT) of its forward current to reverse current
    expected = 1 + 5 * 4 * (1 - math.exp(-2))
    print(f"MB5 at VDS = 2 UT: IF/IR = {result.ratio:.3f}, {departure * 100:+.1f} % from 21, "
          f"weak-inversion estimate {expected:.3f}")
    assert departure < -0.10
    assert abs(result.ratio / expected - 1) < 0.02


def test_drawn_diode_departs_little_at_the_default_bias():
    result = ekv.spec_generator(SPEC)
    departure = result.ratio / 21 - 1
    print(f"MB5 diode-connected at {ekv.generator_current_ua(SPEC):.3g} uA: IF/IR = {result.ratio:.5f}, "
          f"{departure * 1e6:+.0f} ppm from 21")
    assert -1e-3 < departure < 0


def test_ratio_does_not_depend_on_the_corner_or_temperature():
    for corner in facts.CORNERS:
        for temp_c in (-40.0, 125.0):
            result = ekv.solve_generator(4, 3, 0.25e-6, WIDTH, LENGTH, corner, temp_c)
            assert abs(result.ratio / 17 - 1) < 1e-6


@pytest.mark.parametrize("arguments, argument", [
    ((0, 4, 0.2e-6, WIDTH, LENGTH), "m"),
    ((4, -1, 0.2e-6, WIDTH, LENGTH), "n"),
    ((4, 4, 0.0, WIDTH, LENGTH), "current"),
    ((4, 4, 0.2e-6, None, LENGTH), "w_um"),
    ((4, 4, 0.2e-6, WIDTH, -4.0), "l_um"),
    ((4, 4, 0.2e-6, WIDTH, "4u"), "l_um"),
    ((4, 4, 0.2e-6, WIDTH, LENGTH, "nokit"), "corner"),
    ((4, 4, 0.2e-6, WIDTH, LENGTH, "tt", float("nan")), "temp"),
    ((4, 4, 0.2e-6, WIDTH, LENGTH, "tt", 27.0, -0.1), "mb5"),
    ((4, 4, 0.2e-6, WIDTH, LENGTH, "tt", 27.0, "linear"), "mb5"),
])
def test_model_refuses_bad_arguments(arguments, argument):
    with pytest.raises(ekv.ModelError) as caught:
        ekv.solve_generator(*arguments)
    print(f"refused: {caught.value}")
    assert caught.value.argument == argument
    assert str(caught.value).startswith(f"{argument}: ")


def test_missing_size_is_refused():
    with pytest.raises(TypeError):
        ekv.solve_generator(4, 4, 0.2e-6, WIDTH)


def test_interpolation_limits():
    assert ekv.interpolation(0.0) == pytest.approx(math.log(2) ** 2)
    assert ekv.interpolation(-40.0) == pytest.approx(math.exp(-40.0), rel=1e-8)
    assert ekv.interpolation(400.0) == pytest.approx(200.0 ** 2, rel=1e-6)
    for value in (1e-12, 0.5, 3.0, 1e4):
        assert ekv.interpolation(ekv.interpolation_root(value)) == pytest.approx(value, rel=1e-9)


# Command line

def test_cli_prints_the_ratio():
    for arguments, ratio in ((("--m", "4", "--n", "4"), "21.000"), (("--m", "4", "--n", "3"), "17.000")):
        result = cli(*arguments)
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert lines[0] == f"IF/IR = {ratio}"
        assert lines[1].startswith("VDS of MB6 = ") and lines[1].endswith(" mV")


@pytest.mark.parametrize("arguments, argument", [
    (("--m", "0"), "m"),
    (("--n", "-1"), "n"),
    (("--m", "four"), "m"),
    (("--current-ua", "0"), "current"),
    (("--w-um", "-20"), "w_um"),
    (("--corner", "nokit"), "corner"),
    (("--mb5", "x"), "mb5"),
    (("--device", "nodevice"), "device"),
    (("--fit", "--device", "sg13_lv_nmos"), "device"),
])
def test_cli_refuses_bad_arguments(arguments, argument):
    result = cli(*arguments)
    assert result.returncode != 0
    assert f"{argument}: " in result.stderr
    assert "IF/IR" not in result.stdout


# Sizing of the generator

def test_sizing_of_the_probe_spec():
    counts = ekv.size_generator(SPEC)
    print(f"sizing of the probe spec: {counts}")
    assert counts == {"MB1": 10, "MB2": 4, "MB3": 16, "MB4": 10, "MB5": 8, "MB6": 2}
    assert ekv.generator_current_ua(SPEC) == pytest.approx(0.2)


def test_sizing_of_the_default_spec():
    spec = MirrorSpec()
    counts = ekv.size_generator(spec)
    width = counts["MB6"] * spec.unit_w_um
    matched = ekv.solve_generator(spec.m, spec.n, ekv.matched_current(spec), width, spec.unit_l_um, mb5="diode")
    drawn = ekv.solve_generator(spec.m, spec.n, ekv.generator_current_ua(spec) * 1e-6, width, spec.unit_l_um, mb5="diode")
    print(f"sizing of the default spec: {counts}, VDS of MB6 {drawn.vds * 1000:.2f} mV "
          f"against {matched.vds * 1000:.2f} mV matched")
    assert counts["MB6"] == 2 * spec.j and counts["MB5"] == spec.m * counts["MB6"]
    assert abs(drawn.vds / matched.vds - 1) <= ekv.SIZING_TOLERANCE


def test_sizing_tolerance_just_met_and_just_missed():
    # The drawn counts put VDS of MB6 0.73 % above the matched level
    matched = ekv.solve_generator(4, 4, ekv.matched_current(SPEC), WIDTH, LENGTH, mb5="diode").vds
    drawn = ekv.solve_generator(4, 4, 0.2e-6, WIDTH, LENGTH, mb5="diode").vds
    deviation = drawn / matched - 1
    print(f"VDS of MB6 {drawn * 1000:.2f} mV against {matched * 1000:.2f} mV matched, {deviation * 100:+.3f} %")
    assert ekv.size_generator(SPEC, tolerance=deviation * 1.001)["MB1"] == 10
    assert ekv.size_generator(SPEC, tolerance=deviation * 0.999)["MB1"] != 10


def test_sizing_puts_mb6_at_the_level_of_the_replica():
    current = ekv.matched_current(SPEC)
    result = ekv.solve_generator(4, 4, current, WIDTH, LENGTH, mb5="diode")
    level = ekv.replica_level(SPEC)
    print(f"matched current {current * 1e9:.2f} nA, IF/IS of MB6 {result.inversion:.5f}, of MB7 {level:.5f}")
    assert result.inversion == pytest.approx(level, rel=1e-6)
    # IF = (1 + n) I IF/(IF - IR), so the matched current is 20/21 of twice IREF
    assert (1 + SPEC.n) * current == pytest.approx(2 * SPEC.iref_ua * 1e-6 * 20 / 21, rel=1e-3)


def test_sizing_follows_n():
    spec = MirrorSpec(n=3)
    units = ekv.units(spec)
    print(f"sizing at n = 3: {units}")
    assert units["MB3"] == 3 * units["MB2"]
    assert units["MB1"] == units["MB4"]
    assert all(units[name] % 2 == 0 for name in ("MB1", "MB2", "MB3", "MB4"))


def test_sizing_refuses_a_bad_tolerance():
    with pytest.raises(ekv.ModelError) as caught:
        ekv.size_generator(SPEC, tolerance=0)
    assert caught.value.argument == "tolerance"


def test_spec_refuses_a_generator_without_a_sizing(monkeypatch):
    with pytest.raises(ekv.ModelError) as caught:
        ekv.size_generator(SPEC, tolerance=1e-9)
    print(f"refused: {caught.value}")
    assert caught.value.argument == "n"

    # The unit counts report the model's refusal as a field error of the spec
    original = ekv.size_generator
    monkeypatch.setattr(ekv, "size_generator", lambda spec: original(spec, tolerance=1e-9))
    with pytest.raises(SpecError) as caught:
        ekv.units(MirrorSpec(m=5))
    assert caught.value.field == "n"


# Check against ngspice on MB6

@pytest.fixture(scope="module")
def check_records(tmp_path_factory):
    return ekv.run_check(SPEC, str(tmp_path_factory.mktemp("mb6")))


def test_mb6_ratio_matches_the_model_at_three_corners(check_records):
    for record in check_records:
        print(f"{record['corner']} {record['temp']:g} C {record['vdd']:g} V, m = {record['m']}, n = {record['n']}, "
              f"VDS {record['vds']:g} V: {record['measured']:.3f} against {record['model']:.3f}, "
              f"{record['deviation'] * 100:+.2f} %")
    assert len(check_records) == 3 * 2 * 3
    assert {record["corner"] for record in check_records} == {"tt", "ss", "ff"}
    assert all(record["ok"] for record in check_records)


def test_check_fails_with_n3_held_to_21(check_records):
    for record in check_records:
        if record["n"] == 3:
            deviation, ok = ekv.judge(record["measured"], 21.0)
            assert not ok, f"{record['measured']:.3f} passes against 21 ({deviation * 100:+.1f} %)"


def test_check_fails_on_the_inverted_ratio(check_records):
    for record in check_records:
        _, ok = ekv.judge(1 / record["measured"], record["model"])
        assert not ok


def test_check_fails_on_a_factor_of_two(check_records):
    for record in check_records:
        for factor in (2.0, 0.5):
            _, ok = ekv.judge(factor * record["measured"], record["model"])
            assert not ok


def test_check_deck_reads_the_copies_at_their_sources():
    deck = ekv.check_deck(SPEC, "ff", 125.0, 1.32, cases=((4, 4),), vds_values=(0.2,))
    nodes = {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line[:1] in "XVE"}
    print("\n".join(line for line in deck.splitlines() if "_m4n4" in line))

    # Each copy's source is fed through its own 0 V source
    assert nodes["XF_m4n4_0"][2] == "sf_m4n4_0" and nodes["VSF_m4n4_0"] == ["vdd", "sf_m4n4_0", "0"]
    assert nodes["XR_m4n4_0"][2] == "sr_m4n4_0" and nodes["VSR_m4n4_0"] == ["sx_m4n4", "sr_m4n4_0", "0"]

    # The twin shares gate, well and source bias with the reverse copy and has its drain on its source
    assert nodes["XZ_m4n4"][:4] == ["sx_m4n4", "vc_m4n4", "sz_m4n4", "vdd"]
    assert nodes["VZ_m4n4"] == ["sx_m4n4", "sz_m4n4", "0"]
    assert nodes["XZ_m4n4"][4:] == nodes["XR_m4n4_0"][4:]
    assert "let ratio_m4n4_0 = i(VSF_m4n4_0) / (i(VSR_m4n4_0) - i(VZ_m4n4))" in deck.splitlines()


# Sizing adopted before the model range, its fingers narrowed to 10 um; its copies leak most at ff, 125 C
LEAKY = MirrorSpec(m=7, n=1, k=36, j=3, unit_w_um=10.0, unit_l_um=2.0)


def test_check_reads_the_channel_current_at_125c(tmp_path):
    # Read the channel current of each copy from the device model beside the check's own reading
    deck = ekv.check_deck(LEAKY, "ff", 125.0, 1.32, cases=((4, 4),))
    extra = []
    for index in range(len(ekv.CHECK_VDS)):
        point = f"m4n4_{index}"
        extra += [f'echo "channel {point} = $&@n.xf_{point}.nsg13_lv_pmos[ids] $&@n.xr_{point}.nsg13_lv_pmos[ids]"',
                  f'echo "drain {point} = $&i(VF_{point}) $&i(VR_{point})"']
    lines = deck.splitlines()
    at = lines.index("op") + 1
    output, _ = ekv.run_ngspice("\n".join(lines[:at] + extra + lines[at:]), [], str(tmp_path))
    ratios, _, _ = ekv.read_check(output, cases=((4, 4),))

    def pair(name):
        values = [line.split("=")[1].split() for line in output.splitlines() if line.startswith(name + " = ")]
        assert len(values) == 1, f"{len(values)} lines of '{name}' in the output"
        return [float(value) for value in values[0]]

    for index, vds in enumerate(ekv.CHECK_VDS):
        forward, reverse = pair(f"channel m4n4_{index}")
        drain_forward, drain_reverse = pair(f"drain m4n4_{index}")
        channel = forward / reverse
        drain = drain_forward / drain_reverse
        print(f"copy VDS {vds:g} V: check {ratios[(4, 4, vds)]:.3f}, channel {channel:.3f}, drain {drain:.3f}")
        assert ratios[(4, 4, vds)] == pytest.approx(channel, rel=1e-3)
        assert drain < 0.95 * channel
    assert max(ratios.values()) / min(ratios.values()) < 1.002


def test_check_fails_where_mb5_leaves_saturation(tmp_path):
    # MB5 of this sizing is near 25 mV at ff, 125 C, while the model, fitted at 27 C, puts it near 80 mV
    records = ekv.run_check(LEAKY, str(tmp_path), points=(("ff", 125.0, 1.32),), cases=((4, 4),))
    thermal = ekv.thermal_voltage(125.0)
    for record in records:
        print(f"copy VDS {record['vds']:g} V: {record['measured']:.3f} against {record['model']:.3f}, "
              f"VDS of MB5 {record['vds_mb5'] * 1000:.1f} mV, model {record['vds_mb5_model'] * 1000:.1f} mV")
        assert record["vds_mb5"] < 2 * thermal < record["vds_mb5_model"]
        assert not record["ok"]


def test_vds_of_mb6_against_simulation(check_records):
    # Hand calculation at tt, 27 C: the model's VDS against the simulated VDD - VX
    record = next(item for item in check_records if item["corner"] == "tt" and item["n"] == 4)
    deviation = record["vds_model"] / record["vds_mb6"] - 1
    print(f"VDS of MB6 at tt: model {record['vds_model'] * 1000:.1f} mV, "
          f"ngspice {record['vds_mb6'] * 1000:.1f} mV, {deviation * 100:+.1f} %")
    assert abs(deviation) < 0.2


def test_judge_limits_in_both_directions():
    for sign in (1, -1):
        assert ekv.judge(21 * (1 + sign * 0.0499), 21)[1]
        assert not ekv.judge(21 * (1 + sign * 0.0501), 21)[1]
    with pytest.raises(ekv.ModelError):
        ekv.judge(0.0, 21)
    with pytest.raises(ekv.ModelError):
        ekv.judge(21, float("nan"))


def test_check_deck_refuses_a_corner_the_kit_lacks():
    with pytest.raises(ekv.ModelError) as caught:
        ekv.check_deck(SPEC, "nokit", 27.0, 1.2)
    assert caught.value.argument == "corner"
    with pytest.raises(ekv.ModelError) as caught:
        ekv.check_deck(SPEC, "tt", 27.0, 1.2, cases=((4, 0),))
    assert caught.value.argument == "n"


def test_check_output_missing_or_garbled_fails():
    good = ("".join(f"ratio m4n4 {vds:g} = 21.1\n" for vds in ekv.CHECK_VDS) + "vds m4n4 = 0.1\n"
            + "vds5 m4n4 = 0.2\n")
    ratios, vds6, vds5 = ekv.read_check(good, cases=((4, 4),))
    assert ratios[(4, 4, 0.4)] == 21.1 and vds6[(4, 4)] == 0.1 and vds5[(4, 4)] == 0.2
    for broken in (good.replace("ratio m4n4 0.4 = 21.1\n", ""),
                   good.replace("0.4 = 21.1", "0.4 = nan"),
                   good.replace("0.4 = 21.1", "0.4 = -21.1"),
                   good.replace("0.4 = 21.1", "0.4 = 2l.1"),
                   good + "vds m4n4 = 0.1\n",
                   good.replace("vds5 m4n4 = 0.2\n", ""),
                   good.replace("vds5 m4n4 = 0.2", "vds5 m4n4 = 0,2")):
        with pytest.raises(ekv.ModelError):
            ekv.read_check(broken, cases=((4, 4),))


# Fitted parameters

# sg13_hv_pmos departs from the EKV curve by up to 13 % in ID at tt and is held to 10 % rms
@pytest.mark.parametrize("device, rms", [("sg13_lv_pmos", 0.05), ("sg13_hv_pmos", 0.10)])
def test_stored_parameters_match_a_fresh_fit_at_tt(tmp_path, device, rms):
    fit = ekv.fit_corner("tt", str(tmp_path), device)
    stored = facts.EKV_PMOS[device]["tt"]
    print(f"fit of {device} at tt: {fit}")
    assert fit["slope"] == pytest.approx(stored["slope"], abs=0.005)
    assert fit["vt0"] == pytest.approx(stored["vt0"], abs=0.005)
    assert fit["ispec_sq"] == pytest.approx(stored["ispec_sq"], rel=0.02)
    assert fit["rms_log"] < rms


def test_fit_input_missing_or_garbled_fails():
    with pytest.raises(ekv.ModelError):
        ekv.read_columns("", 2, "transfer.txt")
    with pytest.raises(ekv.ModelError):
        ekv.read_columns(" 1.2  1e-9\n 1.1 x\n", 2, "transfer.txt")
    with pytest.raises(ekv.ModelError):
        ekv.read_columns(" 1.2  1e-9 3\n", 2, "transfer.txt")
    with pytest.raises(ekv.ModelError):
        ekv.fit_transfer([(0.5, 1e-6)] * 5)
    with pytest.raises(ekv.ModelError):
        ekv.fit_transfer([(0.1 + 0.01 * index, -1e-9) for index in range(50)])


def test_hv_parameters_are_used_for_hv():
    for corner in facts.CORNERS:
        lv = ekv.specific_current(20.0, 4.0, corner, "sg13_lv_pmos")
        hv = ekv.specific_current(20.0, 4.0, corner, "sg13_hv_pmos")
        stored = facts.EKV_HV_PMOS[corner]["ispec_sq"] / facts.EKV_LV_PMOS[corner]["ispec_sq"]
        print(f"{corner}: specific current {lv * 1e9:.1f} nA on lv, {hv * 1e9:.1f} nA on hv")
        assert hv / lv == pytest.approx(stored, rel=1e-12)
        assert hv < lv

    # MB7 follows the pair's device and MB6 the generator's
    lv_spec = MirrorSpec()
    hv_pair = dataclasses.replace(lv_spec, device="sg13_hv_pmos")
    hv_generator = dataclasses.replace(lv_spec, generator_device="sg13_hv_pmos")
    assert ekv.replica_level(hv_pair) > ekv.replica_level(lv_spec)
    assert ekv.replica_level(hv_generator) == ekv.replica_level(lv_spec)
    assert ekv.spec_generator(hv_generator).gate > ekv.spec_generator(lv_spec).gate + 0.2


def test_device_without_parameters_is_refused_naming_its_field(monkeypatch):
    for call in (lambda: ekv.specific_current(20.0, 4.0, "tt", "nodevice"),
                 lambda: ekv.solve_generator(4, 4, 0.2e-6, WIDTH, LENGTH, device="nodevice"),
                 lambda: ekv.fit_deck("tt", "nodevice"),
                 lambda: ekv.fit_deck("tt", "sg13_lv_nmos")):
        with pytest.raises(ekv.ModelError) as caught:
            call()
        print(f"refused: {caught.value}")
        assert caught.value.argument == "device"

    # Drop the hv parameters and give hv to one field of the spec at a time
    monkeypatch.delitem(facts.EKV_PMOS, "sg13_hv_pmos")
    ekv.size_generator.cache_clear()
    for field in ("device", "generator_device"):
        spec = dataclasses.replace(SPEC, **{field: "sg13_hv_pmos"})
        with pytest.raises(ekv.ModelError) as caught:
            ekv.matched_current(spec)
        assert caught.value.argument == field
        with pytest.raises(SpecError) as caught:
            ekv.units(spec)
        print(f"refused: {caught.value}")
        assert caught.value.field == field


def test_decks_of_hv_name_its_corner_library():
    deck = ekv.fit_deck("ss", "sg13_hv_pmos")
    assert deck.splitlines()[1] == ".lib cornerMOShv.lib mos_ss"
    assert " sg13_hv_pmos w=" in deck and "sg13_lv_pmos" not in deck
    assert ekv.fit_deck("ss").splitlines()[1] == ".lib cornerMOSlv.lib mos_ss"

    # The check deck puts MB5, MB6 and the copies on the generator's device
    deck = ekv.check_deck(dataclasses.replace(SPEC, generator_device="sg13_hv_pmos"), "ff", 125.0, 1.32)
    devices = [line.split()[5] for line in deck.splitlines() if line.startswith("X")]
    assert ".lib cornerMOShv.lib mos_ff" in deck.splitlines()
    assert len(devices) == 2 * (3 + 2 * len(ekv.CHECK_VDS)) and set(devices) == {"sg13_hv_pmos"}


@pytest.mark.parametrize("call", [
    lambda: ekv.size_generator(SPEC, corner="nokit"),
    lambda: ekv.matched_current(SPEC, corner="nokit"),
    lambda: ekv.spec_generator(SPEC, corner="nokit"),
    lambda: ekv.specific_current(20.0, 4.0, "nokit"),
    lambda: ekv.fit_deck("nokit"),
])
def test_every_entry_point_refuses_a_corner_the_kit_lacks(call):
    with pytest.raises(ekv.ModelError) as caught:
        call()
    assert caught.value.argument == "corner"
    assert "nokit" in str(caught.value)


def test_check_deck_refuses_non_positive_voltages():
    for keywords, argument in (({"vdd": 0.0}, "vdd"), ({"vds_values": (0.2, -0.4)}, "vds")):
        arguments = {"spec": SPEC, "corner": "tt", "temp_c": 27.0, "vdd": 1.2, **keywords}
        with pytest.raises(ekv.ModelError) as caught:
            ekv.check_deck(**arguments)
        assert caught.value.argument == argument


def test_cli_names_a_bad_spec_file():
    for name, field in (("missing.toml", "spec: "), ("spec_garbled_value.toml", "garbled value")):
        result = cli("--spec", os.path.join(os.path.dirname(__file__), "cases", name), "--check")
        print(result.stderr.strip())
        assert result.returncode == 2 and field in result.stderr
        assert "ratios within" not in result.stdout


def test_cli_takes_the_generator_of_a_spec_file():
    result = cli("--spec", os.path.join(ROOT, "specs", "body_mirror_pmos_hv.toml"))
    assert result.returncode == 0, result.stderr
    spec = MirrorSpec.from_toml(os.path.join(ROOT, "specs", "body_mirror_pmos_hv.toml"))
    expected = 1 + spec.m * (1 + spec.n)
    print(result.stdout.splitlines()[0], f"against {expected}")
    assert result.stdout.splitlines()[0] == f"IF/IR = {expected:.3f}"
