# ============================================================================
# register_map.py
# Test register fields, frame words and their values
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAP = ROOT / "rtl" / "register_map.toml"

NAME = re.compile(r"^[a-z][a-z0-9_]*$")
FIELD_KEYS = {"name", "msb", "lsb", "reset", "function", "signed"}
NEEDED_KEYS = {"name", "msb", "lsb", "reset", "function"}


class MapError(Exception):
    pass


@dataclass(frozen=True)
class Field:
    name:     str
    msb:      int
    lsb:      int
    reset:    int
    function: str
    signed:   bool = False

    @property
    def width(self):
        return self.msb - self.lsb + 1

    @property
    def least(self):
        return -(1 << (self.width - 1)) if self.signed else 0

    @property
    def most(self):
        return (1 << (self.width - 1)) - 1 if self.signed else (1 << self.width) - 1

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb

    def bits(self, value):
        """The field's bits of value, two's complement when signed."""
        return value & ((1 << self.width) - 1)

    def value(self, bits):
        if self.signed and bits >> (self.width - 1):
            return bits - (1 << self.width)
        return bits


@dataclass(frozen=True)
class RegisterMap:
    width:  int
    fields: tuple

    def field(self, name):
        for field in self.fields:
            if field.name == name:
                return field
        raise MapError(f"no field {name!r} in the register (it holds {', '.join(self.names())})")

    def names(self):
        return [field.name for field in self.fields]

    def encode(self, values):
        """The frame word of {field: value}; a field not named keeps its reset value."""
        word = 0
        for name in values:
            self.field(name)
        for field in self.fields:
            value = values.get(field.name, field.reset)
            if isinstance(value, bool) or not isinstance(value, int):
                raise MapError(f"{field.name} must be a whole number, not {value!r}")
            if not field.least <= value <= field.most:
                raise MapError(f"{field.name} {value} lies outside {field.least} to {field.most}")
            word |= field.bits(value) << field.lsb
        return word

    def decode(self, word):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << self.width:
            raise MapError(f"word {word!r} is not a whole number of {self.width} bits")
        return {field.name: field.value((word & field.mask) >> field.lsb) for field in self.fields}

    def word_text(self, word):
        return f"0x{word:0{math.ceil(self.width / 4)}X}"


# ---------------------------------------------------------------- reading

def read_field(index, entry):
    where = f"field {index + 1}"
    if not isinstance(entry, dict):
        raise MapError(f"{where}: not a table")
    if "name" in entry and isinstance(entry["name"], str):
        where = f"field {entry['name']}"
    missing, unknown = NEEDED_KEYS - set(entry), set(entry) - FIELD_KEYS
    if missing:
        raise MapError(f"{where}: lacks {', '.join(sorted(missing))}")
    if unknown:
        raise MapError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise MapError(f"{where}: name {name!r} is not a lower-case identifier")
    for key in ("msb", "lsb", "reset"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], int):
            raise MapError(f"{where}: {key} is not a whole number")
    if not isinstance(entry["function"], str) or not entry["function"].strip():
        raise MapError(f"{where}: no function")
    signed = entry.get("signed", False)
    if not isinstance(signed, bool):
        raise MapError(f"{where}: signed must be true or false")
    if entry["lsb"] < 0 or entry["msb"] < entry["lsb"]:
        raise MapError(f"{where}: bits {entry['msb']}:{entry['lsb']} do not run down to a bit 0 or above")

    # rst_n clears the whole register
    if entry["reset"] != 0:
        raise MapError(f"{where}: reset {entry['reset']}, but rst_n clears every field")
    return Field(name, entry["msb"], entry["lsb"], 0, entry["function"].strip(), signed)


def parse(text, source="register map"):
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MapError(f"{source}: {error}") from None
    try:
        return from_table(table)
    except MapError as error:
        raise MapError(f"{source}: {error}") from None


def from_table(table):
    unknown = set(table) - {"width", "field"}
    if unknown:
        raise MapError(f"unknown keys {', '.join(sorted(unknown))}")
    width = table.get("width")
    if isinstance(width, bool) or not isinstance(width, int) or not 1 <= width <= 32:
        raise MapError("width must be a whole number of bits from 1 to 32")
    entries = table.get("field")
    if not isinstance(entries, list) or not entries:
        raise MapError("no fields")
    fields = [read_field(index, entry) for index, entry in enumerate(entries)]

    # Names, order and cover
    names = [field.name for field in fields]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MapError(f"field {', '.join(twice)} is named twice")
    expected_msb = width - 1
    for field in fields:
        if field.msb >= width:
            raise MapError(f"field {field.name} at {field.msb}:{field.lsb} lies outside the {width} bits")
        if field.msb != expected_msb:
            raise MapError(f"field {field.name} at {field.msb}:{field.lsb} should start at bit {expected_msb}; "
                           "the fields cover the word from its MSB down, in order, without gap or overlap")
        expected_msb = field.lsb - 1
    if expected_msb != -1:
        raise MapError(f"bits {expected_msb}:0 belong to no field")
    return RegisterMap(width, tuple(fields))


def load(path=MAP):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MapError(f"{path}: no such file") from None
    except UnicodeDecodeError as error:
        raise MapError(f"{path}: {error}") from None
    return parse(text, str(path))
