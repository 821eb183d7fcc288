# ============================================================================
# test_register_map.py
# Register map, its generated include and its readers
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from eurygain import register_map
from eurygain.register_map import MapError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "rtl" / "eurygain_ctrl_map.svh"
GENERATOR = ROOT / "scripts" / "ctrl_map.py"
STANDIN = ROOT / "tests" / "cases" / "standin_register.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import frames  # noqa: E402

MAP = register_map.load()

# The register as the lowpass interface fixes it, MSB first
KNOWN = [("fast", 11, 11), ("ovr_code", 10, 9), ("ovr_en", 8, 8), ("bus_sel", 7, 6),
         ("short", 5, 5), ("lp", 4, 3), ("lp_trim", 2, 0)]

GOOD = """width = 4
[[field]]
name = "high"
msb = 3
lsb = 2
reset = 0
function = "upper pair"
[[field]]
name = "low"
msb = 1
lsb = 0
reset = 0
signed = true
function = "lower pair"
"""


# ---------------------------------------------------------------- the map

def test_map_is_the_interface():
    assert MAP.width == 12
    assert [(field.name, field.msb, field.lsb) for field in MAP.fields] == KNOWN
    assert all(field.reset == 0 for field in MAP.fields)
    assert [field.name for field in MAP.fields if field.signed] == ["lp_trim"]


@pytest.mark.parametrize("old", [0x00, 0x96, 0x16, 0x7E, 0xF0, 0xB6, 0x04, 0xFE])
def test_old_byte_is_the_new_word_shifted_by_four(old):
    fields = {"fast": old >> 7 & 1, "ovr_code": old >> 5 & 3, "ovr_en": old >> 4 & 1,
              "bus_sel": old >> 2 & 3, "short": old >> 1 & 1}
    assert MAP.encode(fields) == old << 4
    assert MAP.decode(old << 4) == {**fields, "lp": 0, "lp_trim": 0}


@pytest.mark.parametrize("trim, bits", [(0, 0b000), (1, 0b001), (3, 0b011), (-1, 0b111),
                                        (-2, 0b110), (-4, 0b100)])
def test_trim_is_twos_complement(trim, bits):
    assert MAP.encode({"lp_trim": trim}) == bits
    assert MAP.decode(bits)["lp_trim"] == trim


def test_lp_and_trim_in_both_orders():
    assert MAP.encode({"lp": 2, "lp_trim": 1}) == 0x011
    assert MAP.encode({"lp_trim": 1, "lp": 2}) == 0x011
    assert MAP.encode({"lp": 1, "lp_trim": 2}) == 0x00A
    assert MAP.decode(0x011)["lp"] == 2 and MAP.decode(0x00A)["lp"] == 1


@pytest.mark.parametrize("values, message", [
    ({"spare": 1}, "no field 'spare'"),
    ({"bus_sel": 4}, "bus_sel 4 lies outside 0 to 3"),
    ({"lp_trim": 4}, "lp_trim 4 lies outside -4 to 3"),
    ({"lp_trim": -5}, "lp_trim -5 lies outside -4 to 3"),
    ({"fast": True}, "fast must be a whole number"),
    ({"short": "1"}, "short must be a whole number"),
])
def test_encode_refuses(values, message):
    with pytest.raises(MapError, match=message):
        MAP.encode(values)


@pytest.mark.parametrize("word", [-1, 0x1000, 1.0, True, None])
def test_decode_refuses(word):
    with pytest.raises(MapError, match="12 bits"):
        MAP.decode(word)


def test_small_map_reads():
    small = register_map.parse(GOOD)
    assert small.width == 4 and small.names() == ["high", "low"]
    assert small.encode({"high": 2, "low": -1}) == 0b1011
    assert small.decode(0b1011) == {"high": 2, "low": -1}
    assert small.word_text(0b1011) == "0xB"


@pytest.mark.parametrize("change, message", [
    (("msb = 1\nlsb = 0\nreset = 0\nsigned", "msb = 1\nlsb = 1\nreset = 0\nsigned"), "bits 0:0 belong to no field"),
    (("msb = 3\nlsb = 2", "msb = 3\nlsb = 1"), "should start at bit 0"),
    (("msb = 3\nlsb = 2", "msb = 2\nlsb = 2"), "should start at bit 3"),
    (("msb = 3\nlsb = 2", "msb = 4\nlsb = 2"), "lies outside the 4 bits"),
    (("msb = 3\nlsb = 2", "msb = 2\nlsb = 3"), "do not run down"),
    (("name = \"low\"", "name = \"high\""), "named twice"),
    (("name = \"low\"", "name = \"Low bits\""), "not a lower-case identifier"),
    (("reset = 0\nsigned", "reset = 1\nsigned"), "rst_n clears every field"),
    (("signed = true", "signed = 1"), "true or false"),
    (("function = \"upper pair\"", "function = \"\""), "no function"),
    (("function = \"upper pair\"", "rank = 1\nfunction = \"upper pair\""), "unknown keys rank"),
    (("function = \"upper pair\"\n", ""), "lacks function"),
    (("width = 4", "width = 40"), "from 1 to 32"),
    (("width = 4", "width = 4\nwords = 1"), "unknown keys words"),
    (("msb = 3", "msb = 3.0"), "msb is not a whole number"),
    (("width = 4", "width = [4"), "register map"),
])
def test_broken_map_fails(change, message):
    old, new = change
    assert GOOD.count(old) == 1
    with pytest.raises(MapError, match=message):
        register_map.parse(GOOD.replace(old, new))


def test_map_without_fields_or_file_fails(tmp_path):
    with pytest.raises(MapError, match="no fields"):
        register_map.parse("width = 4\n")
    with pytest.raises(MapError, match="no such file"):
        register_map.load(tmp_path / "absent.toml")


# ---------------------------------------------------------------- generated include

def test_committed_include_is_the_generators(tmp_path):
    out = tmp_path / "map.svh"
    done = subprocess.run([sys.executable, str(GENERATOR), str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert INCLUDE.read_text() == out.read_text(), "rtl/eurygain_ctrl_map.svh is stale: run make logic"


def test_include_holds_every_field():
    text = INCLUDE.read_text()
    assert "Generated by scripts/ctrl_map.py from rtl/register_map.toml" in text
    values = dict(re.findall(r"(?m)^localparam int (\w+)\s+= (\d+);$", text))
    assert values.pop("ControlBits") == "12"
    expected = {}
    for name, msb, lsb in KNOWN:
        camel = "".join(word.capitalize() for word in name.split("_"))
        expected[f"{camel}Msb"], expected[f"{camel}Lsb"] = str(msb), str(lsb)
    assert values == expected


def test_generator_fails_on_a_broken_map(tmp_path):
    broken = tmp_path / "map.toml"
    broken.write_text(GOOD.replace("reset = 0\nsigned", "reset = 1\nsigned"))
    out = tmp_path / "map.svh"
    done = subprocess.run([sys.executable, str(GENERATOR), str(out), "--map", str(broken)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "rst_n clears every field" in done.stderr
    assert not out.exists()


def test_rtl_takes_its_positions_from_the_include():
    rtl = (ROOT / "rtl" / "eurygain_ctrl.sv").read_text()
    assert '`include "eurygain_ctrl_map.svh"' in rtl
    assert not re.search(r"control\[\d", rtl), "a field position is written as a number"
    bench = (ROOT / "tests" / "logic" / "tb_eurygain_ctrl.sv").read_text()
    assert '`include "eurygain_ctrl_map.svh"' in bench


# ---------------------------------------------------------------- readers of the map

def test_frames_use_the_map_width():
    assert frames.BITS == MAP.width
    assert frames.CSN_HIGH_US >= frames.SCLK_DELAY_US + MAP.width * frames.SCLK_PERIOD_US


def test_standin_register_follows_the_map():
    text = STANDIN.read_text()
    shift = re.findall(r"(?m)^as(\d+)\s", text)
    assert [int(index) for index in shift] == list(range(MAP.width))
    for index, source in re.findall(r"(?m)^ac(\d+)\s+s(\d+)\s", text):
        assert index == source
    outputs = re.search(r"(?m)^aout\s+\[([^\]]+)\]\s+\[([^\]]+)\]", text)
    flops = [int(name[1:]) for name in outputs.group(1).split()]
    pins = outputs.group(2).split()
    bit_of = {"fast": MAP.field("fast").msb, "ovr1": MAP.field("ovr_code").msb,
              "ovr0": MAP.field("ovr_code").lsb, "ovr_en": MAP.field("ovr_en").msb,
              "bus1": MAP.field("bus_sel").msb, "bus0": MAP.field("bus_sel").lsb,
              "short": MAP.field("short").msb}
    assert dict(zip(pins, flops)) == bit_of


# ---------------------------------------------------------------- documents

def tables(path, header):
    """Rows of every markdown table in path whose header line starts with header."""
    lines = path.read_text().splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith(header):
            rows = []
            for row in lines[index + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([cell.strip() for cell in row.strip("|").split("|")])
            found.append(rows)
    return found


@pytest.mark.parametrize("document", ["README.md", "doc/datasheet.md"])
def test_register_tables_follow_the_map(document):
    found = tables(ROOT / document, "| Bit | Name | Function |")
    assert len(found) == 1, document
    rows = [(name, bits) for bits, name, _ in found[0]]
    assert rows == [(name, f"{msb}" if msb == lsb else f"{msb}:{lsb}") for name, msb, lsb in KNOWN]


def frame_table_words(document):
    found = tables(ROOT / document, "| Frame | Time | Word |")
    assert len(found) == 1, document
    rows = []
    for number, time, word, *_ in found[0]:
        match = re.fullmatch(r"(0x[0-9A-F]{3}) \+ (\d+)k", word)
        assert match, word
        assert time == "0" or time.endswith(" ms"), time
        offset_us = 0.0 if time == "0" else 1e3 * float(time[:-3])
        rows.append((int(number), offset_us, int(match.group(1), 16), int(match.group(2))))
    return rows


@pytest.mark.parametrize("document", ["doc/production_test.md", "doc/datasheet.md"])
def test_frame_tables_follow_the_tester_entry(document):
    entry = frames.load()["tester"].frames
    sequence = [frame for frame in entry if frame.tone_hz is None]
    rows = frame_table_words(document)
    assert [number for number, *_ in rows] == [1, 2, 3, 4, 5]
    for code in range(4):
        first = sequence[5 * code]
        for number, offset_us, base, step in rows:
            frame = sequence[5 * code + number - 1]
            assert frame.word == base + step * code, (document, code, number)
            assert frame.start_us - first.start_us == pytest.approx(offset_us, abs=0.01)
    assert all(step == 1 << MAP.field("ovr_code").lsb for *_, step in rows)
    calibration = MAP.word_text(sequence[-1].word)
    assert calibration == "0x7E0" and calibration in (ROOT / document).read_text()

    # Code 0's edge frames, numbered on from frame 5
    edge = [frame for frame in entry if frame.tone_hz is not None]
    found = tables(ROOT / document, "| Edge frame | Time | Word |")
    assert len(found) == 1, document
    shown = [(int(number), 1e3 * float(time[:-3]), int(word, 16)) for number, time, word, *_ in found[0]]
    assert shown == [(6 + index, pytest.approx(frame.start_us - entry[0].start_us, abs=0.01), frame.word)
                     for index, frame in enumerate(edge)]
    assert entry.index(edge[0]) == 5 and entry.index(edge[1]) == 6
