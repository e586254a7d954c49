"""Centroid check of matched devices"""

import copy
import json
import os

import klayout.db as db
import pytest

from javelin_bias.checks import centroids

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PAIR = os.path.join(CASES, "centroids_pair.json")
CELL = "pair_test"

# Finger geometry of the test drawing, in nm
PITCH = 2000
HALF_ACTIVE = 600
HALF_GATE = 100
WIDTH = 1000
CONTACT = 160


def load(path=PAIR):
    with open(path) as handle:
        return json.load(handle)


def save(description, tmp_path):
    path = tmp_path / "description.json"
    path.write_text(json.dumps(description))
    return str(path)


def draw(description, path, shift=None, skip=(), extra=()):
    """Draw the row of a description as plain nMOS fingers with labelled nets.

    shift moves every finger of a device by (dx, dy) nm, skip leaves layers
    out and extra adds fingers as (x, left, gate, right) in nm.
    """
    shift = shift or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    layers = {name: layout.layer(*spec) for name, spec in centroids.LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        if name not in skip:
            top.shapes(layers[name]).insert(db.Box(x1, y1, x2, y2))

    def pad(net, x, y):
        box("Cont", x - CONTACT // 2, y - CONTACT // 2, x + CONTACT // 2, y + CONTACT // 2)
        box("Metal1", x - 130, y - 130, x + 130, y + 130)
        if "Metal1.text" not in skip:
            top.shapes(layers["Metal1.text"]).insert(db.Text(net, db.Trans(x, y)))

    def finger(x, y, left, gate, right):
        box("Activ", x - HALF_ACTIVE, y, x + HALF_ACTIVE, y + WIDTH)
        box("GatPoly", x - HALF_GATE, y - 200, x + HALF_GATE, y + WIDTH + 200)
        box("GatPoly", x - 150, y + WIDTH + 200, x + 150, y + WIDTH + 600)
        pad(left, x - 350, y + WIDTH // 2)
        pad(right, x + 350, y + WIDTH // 2)
        pad(gate, x, y + WIDTH + 400)

    # Draw the fingers between two dummies
    row = description["cells"][CELL]["rows"][0]
    well = row["well"]
    places = [(0, 0, well, well, well)]
    for name, left, right in row["lines"][0]:
        dx, dy = shift.get(name, (0, 0))
        places.append((len(places) * PITCH + dx, dy, left, row["devices"][name]["g"], right))
    places.append((len(places) * PITCH, 0, well, well, well))
    for x, y, left, gate, right in places:
        finger(x, y, left, gate, right)
    for x, left, gate, right in extra:
        finger(x, 0, left, gate, right)

    # Tie the substrate to the well net
    box("Activ", -HALF_ACTIVE, -1500, len(places) * PITCH, -1000)
    box("pSD", -HALF_ACTIVE - 100, -1600, len(places) * PITCH + 100, -900)
    pad(well, 0, -1250)

    layout.write(str(path))
    return str(path)


def check(description_path, gds_path):
    """Run the check on one cell; returns the misses."""
    print(f"checking {CELL} of {os.path.basename(description_path)} in {os.path.basename(gds_path)}")
    misses = centroids.check_cell(description_path, CELL, gds_path)
    for miss in misses:
        print(f"  {miss}")
    return misses


def refused(description_path, gds_path):
    """Run the check on an input it must refuse; returns the message."""
    with pytest.raises(centroids.CentroidError) as caught:
        check(description_path, gds_path)
    print(f"  {caught.value}")
    return str(caught.value)


# Judgement

@pytest.mark.parametrize("device, dx, dy, passes", [
    ("MA", 5, 0, True), ("MA", 6, 0, False), ("MA", 10, 0, False),
    ("MB", 5, 0, True), ("MB", 6, 0, False), ("MB", 10, 0, False),
    ("MA", 3, 4, True), ("MB", 0, -10, False),
])
def test_offset_is_held_to_one_grid_step(tmp_path, device, dx, dy, passes):
    print(f"{device} shifted by ({dx}, {dy}) nm")
    gds = draw(load(), tmp_path / "pair.gds", shift={device: (dx, dy)})
    misses = check(PAIR, gds)
    assert (misses == []) == passes
    if not passes:
        distance = (dx * dx + dy * dy) ** 0.5
        assert misses == [f"{gds}: {CELL}: the centroids of pair stand {distance:.2f} nm apart, more than 5 nm"]


def test_group_of_one_fails(tmp_path):
    description = load()
    row = description["cells"][CELL]["rows"][0]
    del row["devices"]["MB"]
    row["lines"] = [[["MA", "DA", "S"], ["MA", "S", "DA"]]]
    misses = check(save(description, tmp_path), draw(description, tmp_path / "one.gds"))
    assert misses == [f"{tmp_path / 'one.gds'}: {CELL}: group pair has fewer than two members (MA)"]


def test_unit_count_off_fails(tmp_path):
    description = load()
    gds = draw(description, tmp_path / "pair.gds")
    changed = copy.deepcopy(description)
    changed["cells"][CELL]["rows"][0]["devices"]["MB"]["units"] = 3
    misses = check(save(changed, tmp_path), gds)
    assert misses == [f"{gds}: {CELL}: device MB of row pair has 2 fingers, the description 3 units"]


def test_finger_on_other_nets_fails(tmp_path):
    gds = draw(load(), tmp_path / "pair.gds", extra=[(20 * PITCH, "S", "GX", "DA")])
    misses = check(PAIR, gds)
    assert len(misses) == 1 and "1 of 7 fingers cannot be assigned" in misses[0] and "G GX" in misses[0]


def test_device_without_finger_fails(tmp_path):
    description = load()
    extra = copy.deepcopy(description["cells"][CELL]["rows"][0])
    extra.update(name="extra", devices={"MC": {"s": "S", "d": "DC", "g": "GA", "units": 1}}, lines=[])
    description["cells"][CELL]["rows"].append(extra)
    misses = check(save(description, tmp_path), draw(load(), tmp_path / "pair.gds"))
    assert len(misses) == 1
    assert "device MC of row extra (sg13_lv_nmos S S, G GA, D DC, B VSS) has no finger" in misses[0]


def test_member_without_finger_fails(tmp_path):
    description = load()
    description["cells"][CELL]["rows"][0]["devices"]["MC"] = {"s": "S", "d": "DC", "g": "GA", "units": 1}
    misses = check(save(description, tmp_path), draw(load(), tmp_path / "pair.gds"))
    assert len(misses) == 2 and "group pair cannot be judged without fingers of MC" in misses[1]


def test_devices_on_the_same_nets_fail(tmp_path):
    description = load()
    description["cells"][CELL]["rows"][0]["devices"]["MB"].update(d="DA", g="GA")
    path = save(description, tmp_path)
    message = refused(path, draw(load(), tmp_path / "pair.gds"))
    assert message == f"{path}: {CELL}: the fingers of MA and MB cannot be told apart, they lie on the same nets"


# Inputs

def test_missing_gds_fails(tmp_path):
    gds = str(tmp_path / "absent.gds")
    assert refused(PAIR, gds) == f"{gds}: is missing; run make views"


@pytest.mark.parametrize("content, message", [(b"", "is empty"), (b"not a stream file\n", "cannot be read")])
def test_garbled_gds_fails(tmp_path, content, message):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    assert refused(PAIR, str(gds)).startswith(f"{gds}: {message}")


def test_missing_description_fails(tmp_path):
    description = str(tmp_path / "absent.json")
    gds = draw(load(), tmp_path / "pair.gds")
    assert refused(description, gds) == f"{description}: is missing; run make views"


def test_garbled_description_fails(tmp_path):
    gds = draw(load(), tmp_path / "pair.gds")
    description = os.path.join(CASES, "centroids_garbled.json")
    assert refused(description, gds).startswith(f"{description}: is not JSON")


def test_cell_missing_from_description_fails(tmp_path):
    description = load()
    description["cells"]["other"] = description["cells"].pop(CELL)
    gds = draw(load(), tmp_path / "pair.gds")
    path = save(description, tmp_path)
    assert refused(path, gds) == f"{path}: holds no cell {CELL}"


@pytest.mark.parametrize("layer, spec", [("GatPoly", "5/0"), ("Metal1.text", "8/25")])
def test_missing_layer_fails(tmp_path, layer, spec):
    gds = draw(load(), tmp_path / "pair.gds", skip=(layer,))
    assert refused(PAIR, gds) == f"{gds}: cell {CELL} has no shapes on {layer} ({spec})"


def test_run_fails_on_a_listed_cell_without_gds(tmp_path, capsys):
    description = load()
    description["cells"]["pair_copy"] = copy.deepcopy(description["cells"][CELL])
    path = save(description, tmp_path)
    draw(description, tmp_path / f"{CELL}.gds")
    status = centroids.main(["--cell", f"{path}:{CELL}", "--cell", f"{path}:pair_copy",
                             "--gds", str(tmp_path / "{cell}.gds")])
    out, err = capsys.readouterr()
    print(out + err)
    assert status == 1
    assert f"{CELL} pair: " in out and "pair_copy: not measured, FAIL" in out
    assert f"{tmp_path / 'pair_copy.gds'}: is missing; run make views" in err
    assert out.splitlines()[-1] == "centroids: 1 of 2 cells pass, failed: pair_copy"


# Built cells

def require(paths):
    """Fail when a built input is missing."""
    missing = [path for path in paths if not os.path.exists(os.path.join(ROOT, path))]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make views")


@pytest.mark.parametrize("from_right, dx, passes", [(1, 20, True), (1, 40, False), (2, -20, True), (2, -40, False)])
def test_moved_finger_of_built_pair(tmp_path, from_right, dx, passes):
    description = "build/spec/primitives.json"
    require([description, centroids.GDS.format(cell="matched_pair")])

    # Move one of the four fingers of a device, so its centroid moves by a quarter of dx
    layout = db.Layout()
    layout.read(os.path.join(ROOT, centroids.GDS.format(cell="matched_pair")))
    top = layout.cell("matched_pair")
    fingers = sorted(top.each_inst(), key=lambda instance: instance.trans.disp.x)[1:-1]
    moved = fingers[-from_right]
    print(f"finger {from_right} from the right, at x {moved.trans.disp.x} nm, moved by {dx} nm")
    moved.transform(db.Trans(dx, 0))
    gds = str(tmp_path / "matched_pair.gds")
    layout.write(gds)

    misses = centroids.check_cell(os.path.join(ROOT, description), "matched_pair", gds)
    for miss in misses:
        print(f"  {miss}")
    assert (misses == []) == passes
    if not passes:
        assert misses[0].endswith("stand 10.00 nm apart, more than 5 nm")


def test_built_cells_pass(capsys):
    require(list(centroids.MATCHED) + [centroids.GDS.format(cell=name) for names in centroids.MATCHED.values()
                                       for name in names])

    # Run from the project folder, where the default paths point
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        status = centroids.main([])
    finally:
        os.chdir(here)
    out, err = capsys.readouterr()
    print(out + err)
    for names in centroids.MATCHED.values():
        for name in names:
            assert f"{name}: " in out
    # Count one group per cell and two per abutted cell
    groups = [line for line in out.splitlines() if line.endswith(", pass") or line.endswith(", FAIL")]
    expected = sum(2 if name.endswith("_abut") else 1 for names in centroids.MATCHED.values() for name in names)
    print(f"{len(groups)} groups judged of {expected}")
    assert len(groups) == expected
    assert status == 0
