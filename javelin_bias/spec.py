"""Spec objects of the blocks"""

import argparse
import dataclasses
import json
import math
import sys
import tomllib

from javelin_bias import kit as facts


class FieldError(ValueError):
    """A value that cannot be used, with the name of its field or argument."""

    def __init__(self, field, message):
        super().__init__(f"{field}: {message}")
        self.field = field
        self.message = message


class SpecError(FieldError):
    """A spec field that cannot be built."""


def read_toml(path, field, error=SpecError):
    """Tables of a TOML file; a missing or garbled file raises error naming field."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise error(field, f"file {path} does not exist") from None
    except tomllib.TOMLDecodeError as reason:
        raise error(field, f"{path} is not valid TOML: {reason}") from None


class Fields:
    """Reading and writing of a spec object from a table of fields."""

    TABLE = ""

    @classmethod
    def fields(cls):
        return [field.name for field in dataclasses.fields(cls)]

    @classmethod
    def from_mapping(cls, data, where="spec"):
        """Build a spec from a complete mapping of every field."""
        return cls(**cls.values(data, cls.fields(), where))

    @classmethod
    def values(cls, data, names, where, tables=()):
        """Checked values of the named fields of a mapping, which holds them all and only them and tables."""
        if not isinstance(data, dict):
            raise SpecError(where, "must be a table of fields")
        unknown = sorted(set(data) - set(names) - set(tables))
        if unknown:
            raise SpecError(unknown[0], f"is not a field of {cls.__name__}")
        missing = [name for name in names if name not in data]
        if missing:
            raise SpecError(missing[0], "is missing")
        defaults = cls()
        return {name: _coerce(name, data[name], getattr(defaults, name)) for name in names}

    @classmethod
    def from_toml(cls, path):
        data = read_toml(path, "spec")
        if cls.TABLE not in data:
            raise SpecError(cls.TABLE, f"{path} has no [{cls.TABLE}] table")
        return cls.from_mapping(data[cls.TABLE], where=cls.TABLE)

    def to_toml(self):
        lines = [f"[{self.TABLE}]"]
        for name in self.fields():
            value = getattr(self, name)
            if isinstance(value, str):
                text = json.dumps(value)
            elif isinstance(value, tuple):
                text = "[" + ", ".join(json.dumps(item) for item in value) + "]"
            else:
                text = repr(value)
            lines.append(f"{name} = {text}")
        return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class MirrorSpec(Fields):
    """Adaptively biased body-driven current mirror, pMOS form.

    Sizes are in units. A pMOS unit is one finger of unit_w_um by unit_l_um,
    an nMOS unit one finger of sink_w_um by sink_l_um. The pair and MB7 are on
    device, MB5 and MB6 on generator_device. javelin_bias.ekv.units gives the
    unit count of every device.
    """

    TABLE = "mirror"

    cell: str = "body_mirror_pmos"
    kit: str = facts.KIT
    device: str = "sg13_lv_pmos"
    generator_device: str = "sg13_lv_pmos"
    sink_device: str = "sg13_lv_nmos"
    isat_ua: float = 5.0
    input_min_ua: float = 5.0
    input_max_ua: float = 50.0
    vdd_min: float = 0.9
    vdd_max: float = 1.32
    temp_min: float = -40.0
    temp_max: float = 125.0
    corners: tuple = facts.CORNERS
    m: int = 5
    n: int = 2
    tail_ratio: float = 10.0
    k: int = 26
    j: int = 3
    unit_w_um: float = 6.0
    unit_l_um: float = 5.4
    sink_w_um: float = 0.3
    sink_l_um: float = 10.0

    def __post_init__(self):
        self.validate()

    # Field checks
    def validate(self):
        check_kit(self.kit)
        for field in ("device", "generator_device", "sink_device"):
            name = getattr(self, field)
            if name not in facts.DEVICES:
                raise SpecError(field, f"'{name}' is not a device of {self.kit}")
        for field in ("device", "generator_device"):
            if facts.DEVICES[getattr(self, field)]["kind"] != "pmos":
                raise SpecError(field, f"'{getattr(self, field)}' is not a pMOS device")
        if facts.DEVICES[self.sink_device]["kind"] != "nmos":
            raise SpecError("sink_device", f"'{self.sink_device}' is not an nMOS device")
        if not self.corners:
            raise SpecError("corners", "at least one corner is needed")
        for corner in self.corners:
            if corner not in facts.CORNERS:
                raise SpecError("corners", f"'{corner}' is not a corner of {self.kit} (known: {', '.join(facts.CORNERS)})")
        if len(set(self.corners)) != len(self.corners):
            raise SpecError("corners", "a corner is named twice")

        for field in ("isat_ua", "input_min_ua", "input_max_ua", "vdd_min", "vdd_max",
                      "unit_w_um", "unit_l_um", "sink_w_um", "sink_l_um"):
            if getattr(self, field) <= 0:
                raise SpecError(field, f"must be positive, got {getattr(self, field)}")
        if self.input_min_ua >= self.input_max_ua:
            raise SpecError("input_max_ua", "must be above input_min_ua")
        if self.temp_min >= self.temp_max:
            raise SpecError("temp_max", "must be above temp_min")
        if self.vdd_min >= self.vdd_max:
            raise SpecError("vdd_max", "must be above vdd_min")
        for field, device in (("vdd_max", self.device), ("vdd_max", self.generator_device),
                              ("vdd_max", self.sink_device)):
            limit = facts.DEVICES[device]["vdd_max"]
            if self.vdd_max > limit + 1e-9:
                raise SpecError(field, f"{self.vdd_max} V is above the {limit} V range of {device}")

        for field in ("m", "n", "k", "j"):
            if getattr(self, field) < 1:
                raise SpecError(field, f"must be at least 1, got {getattr(self, field)}")
        if not 10 <= self.tail_ratio <= 50:
            raise SpecError("tail_ratio", f"must lie within 10 to 50, got {self.tail_ratio}")

        check_finger("unit_w_um", self.unit_w_um, (self.device, self.generator_device))
        check_finger("sink_w_um", self.sink_w_um, (self.sink_device,))
        check_length("unit_l_um", self.unit_l_um, (self.device, self.generator_device))
        check_length("sink_l_um", self.sink_l_um, (self.sink_device,))

        # Share a centroid with an even unit count
        if (self.k * self.j) % 2:
            raise SpecError("k", f"M1 and M2 have k * j = {self.k * self.j} units each; "
                            "a pair that shares a centroid needs an even count")

    # Derived sizes

    @property
    def iref_ua(self):
        return self.isat_ua / self.k


def check_kit(kit):
    if kit != facts.KIT:
        raise SpecError("kit", f"'{kit}' is not a kit on this machine (known: {facts.KIT})")


def check_device(field, name, kinds, allowed=None):
    """Refuse a device the kit does not have, or one of the wrong kind."""
    if name not in facts.DEVICES:
        raise SpecError(field, f"'{name}' is not a device of {facts.KIT}")
    if facts.DEVICES[name]["kind"] not in kinds:
        raise SpecError(field, f"'{name}' is not a {' or '.join(kinds)} device")
    if allowed is not None and name not in allowed:
        raise SpecError(field, f"'{name}' cannot be drawn here (allowed: {', '.join(allowed)})")


def check_model_range(field, value, devices, what):
    """Refuse a finger width or length outside the range for which the model file states its models."""
    for device in devices:
        low, high = facts.DEVICES[device][f"model_{what}_um"]
        if not low - 1e-9 <= value <= high + 1e-9:
            name = "finger width" if what == "w" else "length"
            raise SpecError(field, f"{name} {value:g} um lies outside the {low:g} to {high:g} um for which "
                                   f"{facts.DEVICES[device]['corners']} states the models of {device}")


def check_finger(field, width, devices):
    """Refuse a finger width that the model file does not cover or that the PCell cannot draw."""
    check_model_range(field, width, devices, "w")
    if width < facts.FINGER_MIN_UM - 1e-9:
        raise SpecError(field, f"finger width {width} um is under {facts.FINGER_MIN_UM} um")
    if not facts.on_grid(width, facts.FINGER_GRID_UM):
        raise SpecError(field, f"finger width {width} um is off the 10 nm grid")


def check_length(field, length, devices):
    """Refuse a length outside the range of the models of any of the devices."""
    check_model_range(field, length, devices, "l")
    if not facts.on_grid(length, facts.FINGER_GRID_UM):
        raise SpecError(field, f"length {length} um is off the 10 nm grid")


@dataclasses.dataclass(frozen=True)
class PairSpec(Fields):
    """Matched pair: two devices of units fingers each in ABBA order with a shared source."""

    TABLE = "matched_pair"

    cell: str = "matched_pair"
    kit: str = facts.KIT
    device: str = "sg13_lv_nmos"
    units: int = 4
    w_um: float = 2.0
    l_um: float = 0.5

    def __post_init__(self):
        check_kit(self.kit)
        check_device("device", self.device, ("nmos", "pmos"), ("sg13_lv_nmos", "sg13_lv_pmos"))
        if self.units < 2 or self.units % 2:
            raise SpecError("units", f"{self.units} units per device cannot be placed in ABBA order; "
                                     "an even count of at least 2 is needed")
        check_finger("w_um", self.w_um, (self.device,))
        check_length("l_um", self.l_um, (self.device,))


@dataclasses.dataclass(frozen=True)
class ResistorSpec(Fields):
    """Row of rppd units with a dummy at each end, joined in series or in parallel."""

    TABLE = "resistor_array"

    cell: str = "resistor_array"
    kit: str = facts.KIT
    units: int = 4
    w_um: float = 0.5
    l_um: float = 10.0
    bends: int = 0
    join: str = "series"

    def __post_init__(self):
        check_kit(self.kit)
        if self.units < 1:
            raise SpecError("units", f"must be at least 1, got {self.units}")
        for field, least in (("w_um", facts.RPPD["width_min_um"]), ("l_um", facts.RPPD["length_min_um"])):
            value = getattr(self, field)
            if value < least - 1e-9:
                raise SpecError(field, f"{value} um is under the {least} um least of rppd")
            if not facts.on_grid(value, facts.FINGER_GRID_UM):
                raise SpecError(field, f"{value} um is off the 10 nm grid")
        if self.bends < 0:
            raise SpecError("bends", f"must be 0 or more, got {self.bends}")
        if self.join not in ("series", "parallel"):
            raise SpecError("join", f"'{self.join}' is neither series nor parallel")


@dataclasses.dataclass(frozen=True)
class BitSpec(Fields):
    """ROM bit tiles: one sg13_lv_nmos per bit, rows of code are word lines."""

    TABLE = "rom_bit"

    cell: str = "rom_bit_1"
    kit: str = facts.KIT
    device: str = "sg13_lv_nmos"
    w_um: float = 0.5
    l_um: float = 0.13
    code: tuple = ("1",)

    def __post_init__(self):
        check_kit(self.kit)
        check_device("device", self.device, ("nmos",), ("sg13_lv_nmos",))
        check_finger("w_um", self.w_um, (self.device,))
        check_length("l_um", self.l_um, (self.device,))
        if not self.code or not all(self.code):
            raise SpecError("code", "needs at least one row of at least one bit")
        if len({len(row) for row in self.code}) != 1:
            raise SpecError("code", "rows differ in length")
        for index, row in enumerate(self.code):
            for bit in row:
                if bit not in "01":
                    raise SpecError("code", f"bit '{bit}' in row {index} is neither 0 nor 1")


def checkerboard_bit(word, bit):
    return (word + bit) % 2 == 0


def rom_code(rule):
    """Eight words of eight bits, bit c of word k set where rule(k, c) holds."""
    return tuple("".join("1" if rule(word, bit) else "0" for bit in range(ROM_BITS)) for word in range(ROM_WORDS))


ROM_WORDS = 8
ROM_BITS = 8


@dataclasses.dataclass(frozen=True)
class RomSpec(Fields):
    """8x8 via-programmed ROM read path with a half-cell reference from one mirror.

    Character c of word k is the bit that word line k reads on DOUTc. The
    read bench holds each word line high from word_rise_ns to word_fall_ns of
    its cycle and strobes DOUT at strobe_ns. The distribution's nMOS diode and
    copy are diode_w_um by diode_l_um, and the cascode on the diode and the
    nMOS diode that biases it cascode_w_um by cascode_l_um, each in as many
    fingers as floorplan.ring_fingers needs to fit the row of the sense
    column's ring. The pMOS that the copy draws from and the eight bit-line
    sources are source_w_um by source_l_um, in as many fingers as
    floorplan.source_fingers needs to fit the array's column.
    """

    TABLE = "rom"

    cell: str = "rom8x8_checkerboard"
    kit: str = facts.KIT
    code: tuple = rom_code(checkerboard_bit)
    cycle_ns: float = 50.0
    word_rise_ns: float = 1.0
    word_fall_ns: float = 49.0
    strobe_ns: float = 45.0
    edge_ns: float = 0.5
    tile_device: str = "sg13_lv_nmos"
    tile_w_um: float = 0.5
    tile_l_um: float = 0.13
    diode_w_um: float = 4.0
    diode_l_um: float = 1.25
    cascode_w_um: float = 4.0
    cascode_l_um: float = 1.0
    source_w_um: float = 4.0
    source_l_um: float = 1.0
    inverter_n_w_um: float = 0.5
    inverter_p_w_um: float = 1.0
    inverter_l_um: float = 0.13
    mirror: MirrorSpec = dataclasses.field(default_factory=MirrorSpec)

    # Least time from the word line rising to the strobe, in ns
    SETTLE_NS = 5.0

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.mirror, MirrorSpec):
            raise SpecError("mirror", "must be a mirror spec object")
        check_rom_code(self.code)
        for field in ("cycle_ns", "word_rise_ns", "word_fall_ns", "strobe_ns", "edge_ns"):
            if getattr(self, field) <= 0:
                raise SpecError(field, f"must be positive, got {getattr(self, field)}")
        if self.strobe_ns - self.word_rise_ns < self.SETTLE_NS - 1e-9:
            raise SpecError("strobe_ns", f"the strobe at {self.strobe_ns:g} ns leaves "
                                         f"{self.strobe_ns - self.word_rise_ns:g} ns after the word line rises at "
                                         f"{self.word_rise_ns:g} ns, under the {self.SETTLE_NS:g} ns needed")
        if not self.word_rise_ns + self.edge_ns <= self.strobe_ns < self.word_fall_ns:
            raise SpecError("word_fall_ns", f"the word line must still be high at the strobe ({self.strobe_ns:g} ns), "
                                            f"and it falls at {self.word_fall_ns:g} ns")
        if self.word_fall_ns + self.edge_ns > self.cycle_ns + 1e-9:
            raise SpecError("cycle_ns", f"the word line falls at {self.word_fall_ns:g} ns with a "
                                        f"{self.edge_ns:g} ns edge, past the end of the {self.cycle_ns:g} ns cycle")
        check_device("tile_device", self.tile_device, ("nmos",), ("sg13_lv_nmos",))
        for width, length, device in (("tile_w_um", "tile_l_um", self.tile_device),
                                      ("diode_w_um", "diode_l_um", "sg13_lv_nmos"),
                                      ("cascode_w_um", "cascode_l_um", "sg13_lv_nmos"),
                                      ("source_w_um", "source_l_um", "sg13_lv_pmos"),
                                      ("inverter_n_w_um", "inverter_l_um", "sg13_lv_nmos"),
                                      ("inverter_p_w_um", "inverter_l_um", "sg13_lv_pmos")):
            check_finger(width, getattr(self, width), (device,))
            check_length(length, getattr(self, length), (device,))

    @classmethod
    def checkerboard(cls, **fields):
        """Bit c of word k is set where k + c is even."""
        return cls(cell="rom8x8_checkerboard", code=rom_code(checkerboard_bit), **fields)

    @classmethod
    def diagonal(cls, **fields):
        """Word k has bit k set."""
        return cls(cell="rom8x8_diagonal", code=rom_code(lambda word, bit: word == bit), **fields)

    @classmethod
    def ones(cls, **fields):
        """Every bit is set."""
        return cls(cell="rom8x8_ones", code=rom_code(lambda word, bit: True), **fields)

    @classmethod
    def from_mapping(cls, data, where="rom"):
        """Build a ROM spec from a complete table, its mirror a complete [rom.mirror] table."""
        values = cls.values(data, [name for name in cls.fields() if name != "mirror"], where, ("mirror",))
        if "mirror" not in data:
            raise SpecError("mirror", f"is missing; write the mirror's fields in a [{where}.mirror] table")
        return cls(mirror=MirrorSpec.from_mapping(data["mirror"], where=f"{where}.mirror"), **values)

    def to_toml(self):
        """One [[rom]] table and its [rom.mirror] table."""
        lines = [line for line in Fields.to_toml(self).splitlines()[1:] if not line.startswith("mirror = ")]
        mirror = self.mirror.to_toml().splitlines()[1:]
        return "\n".join([f"[[{self.TABLE}]]"] + lines + ["", f"[{self.TABLE}.mirror]"] + mirror) + "\n"


def check_rom_code(code):
    """Refuse a code that is not eight words of eight bits of 0 or 1."""
    if not isinstance(code, tuple) or not all(isinstance(word, str) for word in code):
        raise SpecError("code", "must be a list of words, each a string of bits")
    if len(code) != ROM_WORDS:
        raise SpecError("code", f"holds {len(code)} words, not {ROM_WORDS}")
    for index, word in enumerate(code):
        if len(word) != ROM_BITS:
            raise SpecError("code", f"word {index} holds {len(word)} bits, not {ROM_BITS}")
        for bit in word:
            if bit not in "01":
                raise SpecError("code", f"bit '{bit}' in word {index} is neither 0 nor 1")


# The signed-off codes of the ROM read path
ROM_CODES = (RomSpec.checkerboard(), RomSpec.diagonal(), RomSpec.ones())


def load_rom(path=None):
    """ROM spec objects from a file of [[rom]] tables, or the three signed-off codes."""
    if path is None:
        return ROM_CODES
    data = read_toml(path, "spec")
    unknown = sorted(set(data) - {"rom"})
    if unknown:
        raise SpecError(unknown[0], f"is not a table of the ROM in {path}")
    tables = data.get("rom")
    if not isinstance(tables, list) or not tables:
        raise SpecError("rom", f"{path} must hold one or more [[rom]] tables")
    roms = tuple(RomSpec.from_mapping(table, where="rom") for table in tables)
    cells = [rom.cell for rom in roms]
    if len(set(cells)) != len(cells):
        raise SpecError("cell", "two ROM tables name the same cell")
    return roms


# Primitive cells at their default sizes
PRIMITIVES = (
    PairSpec(),
    ResistorSpec(),
    BitSpec(cell="rom_bit_0", code=("0",)),
    BitSpec(cell="rom_bit_1", code=("1",)),
    BitSpec(cell="rom_bit_2x2", code=("10", "01")),
)


def _coerce(name, value, default):
    """Check one field's type against its default and return it."""
    if isinstance(default, bool) or isinstance(value, bool):
        raise SpecError(name, f"garbled value {value!r}")
    if isinstance(default, str):
        if not isinstance(value, str):
            raise SpecError(name, f"garbled value {value!r}, a string is expected")
        return value
    if isinstance(default, tuple):
        if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
            raise SpecError(name, f"garbled value {value!r}, a list of names is expected")
        return tuple(value)
    if isinstance(default, int):
        if not isinstance(value, int):
            raise SpecError(name, f"garbled value {value!r}, an integer is expected")
        return value
    if isinstance(default, float):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(name, f"garbled value {value!r}, a number is expected")
        return float(value)
    raise SpecError(name, f"garbled value {value!r}")


def load_primitives(path=None):
    """Primitive spec objects from a file, or the defaults.

    The file holds complete [matched_pair] and [resistor_array] tables and
    [[rom_bit]] tables, any of which may be left out.
    """
    if path is None:
        return PRIMITIVES
    data = read_toml(path, "spec")
    unknown = sorted(set(data) - {"matched_pair", "resistor_array", "rom_bit"})
    if unknown:
        raise SpecError(unknown[0], f"is not a table of a primitive in {path}")
    primitives = []
    for kind in (PairSpec, ResistorSpec):
        if kind.TABLE in data:
            primitives.append(kind.from_mapping(data[kind.TABLE], where=kind.TABLE))
    bits = data.get("rom_bit", [])
    if not isinstance(bits, list):
        raise SpecError("rom_bit", "must be an array of tables, written [[rom_bit]]")
    primitives += [BitSpec.from_mapping(table, where="rom_bit") for table in bits]
    if not primitives:
        raise SpecError("spec", f"{path} holds no primitive")
    return tuple(primitives)


def load(path=None):
    """The spec from a file, or the default spec object."""
    return MirrorSpec() if path is None else MirrorSpec.from_toml(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m javelin_bias.spec", description="Check or print a mirror or "
                                                                                   "ROM spec.")
    parser.add_argument("spec", nargs="?", help="spec file with a [mirror] table (default: the default spec object)")
    parser.add_argument("--dump", action="store_true", help="print the spec as TOML")
    parser.add_argument("--rom", action="store_true", help="a ROM spec file of [[rom]] tables (default: the three "
                                                           "signed-off codes)")
    args = parser.parse_args(argv)
    try:
        objects = load_rom(args.spec) if args.rom else (load(args.spec),)
    except SpecError as error:
        print(f"spec error: {error}", file=sys.stderr)
        return 2
    if args.dump:
        sys.stdout.write("\n".join(spec.to_toml() for spec in objects))
    else:
        for spec in objects:
            print(f"{spec.cell}: spec is valid")
    return 0


if __name__ == "__main__":
    sys.exit(main())
