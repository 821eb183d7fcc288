# ============================================================================
# test_frames.py
# Register frames and step pacing written from the table
# ============================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TABLE = BENCHES / "frames.toml"
SCRIPT = ROOT / "scripts" / "frames.py"
sys.path.insert(0, str(SCRIPT.parent))

import frames  # noqa: E402

VDD = 1.8
EDGE_S = 20e-9
BITS = 12
PACE_POINTS = 61
PWL = re.compile(r"(?ms)^(v\w+)\s+(\w+)\s+0\s+pwl\((.*?)^\+ \)")
SERIES = re.compile(r"(?m)^r(\w+)\s+(\w+src)\s+(\w+)\s+(\S+)$")


# ---------------------------------------------------------------- helpers

def write(tmp_path, bench, table=TABLE):
    out = tmp_path / f"{bench}.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), bench, str(out), "--table", str(table)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return out.read_text()


def fails(tmp_path, table_text, bench="bench", message=""):
    table = tmp_path / "frames.toml"
    table.write_text(table_text)
    done = subprocess.run([sys.executable, str(SCRIPT), bench, str(tmp_path / "out.spice"),
                           "--table", str(table)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr, done.stderr
    assert not (tmp_path / "out.spice").exists()


def sources(text, scale=1.0):
    """PWL sources as {name: (times in s, levels in V)}."""
    found = {}
    for name, _, body in PWL.findall(text):
        fields = body.replace("+", " ").split()
        times, levels = [], []
        for time, level in zip(fields[0::2], fields[1::2]):
            assert time.endswith("n"), time
            times.append(float(time[:-1]) * 1e-9)
            level = level.replace("{vdd*fastsettle}", str(VDD * scale)).replace("{vdd}", str(VDD))
            levels.append(float(level))
        assert len(fields) % 2 == 0, name
        found[name] = (np.array(times), np.array(levels))
    return found


def crossings(wave, rising):
    """Times where the wave crosses VDD/2, rising or falling."""
    times, levels = wave
    found = []
    for index in range(len(times) - 1):
        low, high = levels[index], levels[index + 1]
        if (low < VDD / 2 <= high) if rising else (low >= VDD / 2 > high):
            fraction = (VDD / 2 - low) / (high - low)
            found.append(times[index] + fraction * (times[index + 1] - times[index]))
    return found


def level_at(wave, time):
    return float(np.interp(time, *wave))


def decode(text, scale=1.0):
    """Frames as (csn falling start in us, word) from the written sources."""
    waves = sources(text, scale)
    csn, sclk, sdi = waves["vcsn"], waves["vsclk"], waves["vsdi"]
    found = []
    for low, high in zip(crossings(csn, False), crossings(csn, True)):
        clocks = [time for time in crossings(sclk, True) if low < time < high]
        assert len(clocks) == BITS, f"{len(clocks)} rising sclk edges in the frame at {low:.9g} s"
        word = 0
        for clock in clocks:
            word = (word << 1) | (level_at(sdi, clock) > VDD / 2)
        found.append((round((low - EDGE_S / 2) * 1e6, 6), word))
    return found


def table():
    return tomllib.loads(TABLE.read_text())


def expected(bench):
    return [(frame.start_us, frame.word) for frame in frames.load(TABLE)[bench].frames]


# ---------------------------------------------------------------- frames from the table

def test_table_benches_listed():
    done = subprocess.run([sys.executable, str(SCRIPT), "--list"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == list(table())
    assert set(table()) == {"tran18", "tbuf", "codestep", "tester"}


def test_tran18_frames_known():
    assert expected("tran18") == [(5, 0xF00), (2005, 0x700)]
    assert expected("tbuf") == [(5, 0x040)]
    assert expected("codestep") == [(500, 0x800), (3500, 0x000)]
    tester = expected("tester")
    assert len(tester) == 23
    assert tester[:7] == [(10, 0x960), (3010, 0x160), (104110, 0x1A0), (105710, 0x180), (112010, 0x140),
                          (118010, 0x180), (119060, 0x140)]
    assert tester[17] == (356110, 0xF60) and tester[-1] == (474110, 0x7E0)


def test_flow_clocks_follow_the_frame_timing():
    sdc = (ROOT / "flow" / "eurygain_ctrl.sdc").read_text()
    csn = re.search(r"(?m)^create_clock -name csn\s+-period (\d+)\s+-waveform \{0 (\d+)\}", sdc)
    sclk = re.search(r"(?m)^create_clock -name sclk\s+-period (\d+)\s+-waveform \{(\d+) (\d+)\}", sdc)
    assert csn and sclk
    assert int(csn.group(2)) == 1e3 * frames.FRAME_GAP_US
    assert int(csn.group(1)) == 1e3 * (frames.FRAME_GAP_US + frames.CSN_HIGH_US) == 14000
    assert int(sclk.group(1)) == 1e3 * frames.SCLK_PERIOD_US
    assert int(sclk.group(2)) == 1e3 * frames.SCLK_DELAY_US


def test_every_frame_keeps_the_lowpass_fields_at_reset():
    for bench in table():
        for frame in frames.load(TABLE)[bench].frames:
            assert frame.fields()["lp"] == 0 and frame.fields()["lp_trim"] == 0, bench


def test_frame_timing_fits_twelve_bits():
    assert frames.BITS == BITS
    assert frames.CSN_HIGH_US == 13.0
    last_falling = frames.sclk_edges(frames.Frame(5.0, 0))[-1][1]
    assert last_falling == pytest.approx(5.0 + BITS)
    assert frames.Frame(5.0, 0).end_us() == pytest.approx(5.0 + 13.02)


CELL_BENCHES = ["tran18", "tbuf", "codestep"]


@pytest.mark.parametrize("bench", CELL_BENCHES)
def test_frames_decode_to_table(tmp_path, bench):
    assert decode(write(tmp_path, bench)) == expected(bench)


def test_scaled_data_sends_zeros(tmp_path):
    text = write(tmp_path, "codestep")
    assert "{vdd*fastsettle}" in text
    assert decode(text, scale=0.0) == [(500, 0x000), (3500, 0x000)]


@pytest.mark.parametrize("bench", CELL_BENCHES)
def test_data_changes_on_falling_sclk(tmp_path, bench):
    waves = sources(write(tmp_path, bench))
    sdi_changes = crossings(waves["vsdi"], True) + crossings(waves["vsdi"], False)
    rising = crossings(waves["vsclk"], True)
    falling = crossings(waves["vsclk"], False)
    csn_falls = crossings(waves["vcsn"], False)
    assert sdi_changes
    for change in sdi_changes:
        assert min(abs(change - edge) for edge in falling + csn_falls) < 1e-12
        assert min(abs(change - edge) for edge in rising) >= 490e-9


@pytest.mark.parametrize("bench", CELL_BENCHES)
def test_edges_and_series_resistors(tmp_path, bench):
    text = write(tmp_path, bench)
    waves = sources(text)
    assert set(waves) == {"vrst", "vcsn", "vsclk", "vsdi", "vpace"}
    for name in ("vrst", "vcsn", "vsclk", "vsdi"):
        times, levels = waves[name]
        assert np.all(np.diff(times) > 0), name
        moving = np.flatnonzero(np.diff(levels) != 0)
        assert np.allclose(np.diff(times)[moving], EDGE_S, rtol=0, atol=1e-13), name
    series = {source: (pin, value) for _, source, pin, value in SERIES.findall(text)}
    assert series == {f"{pin}src": (node, "100") for pin, node in
                      (("rst", "rst_n"), ("csn", "csn"), ("sclk", "sclk"), ("sdi", "sdi"))}

    # rst_n is released at 2 us, before the first frame, and csn idles high
    assert crossings(waves["vrst"], True) == [pytest.approx(2.01e-6, abs=1e-12)]
    assert waves["vcsn"][1][0] == VDD and waves["vsclk"][1][0] == 0


def test_sclk_one_megahertz(tmp_path):
    rising = crossings(sources(write(tmp_path, "tbuf"))["vsclk"], True)
    assert np.allclose(np.diff(rising), 1e-6, rtol=0, atol=1e-12)
    assert rising[0] == pytest.approx(5.51e-6, abs=1e-12)


# ---------------------------------------------------------------- pacing

def pace_times_ns(text):
    times, _ = sources(text)["vpace"]
    return times * 1e9


@pytest.mark.parametrize("bench, step, points", [
    ("tran18", 1.0, 21), ("tbuf", 1.0, 21), ("codestep", 0.5, PACE_POINTS)])
def test_pace_points_rise_strictly(tmp_path, bench, step, points):
    times = pace_times_ns(write(tmp_path, bench))
    assert np.all(np.diff(times) > 0)
    assert np.allclose(np.diff(times)[:points - 1], step, rtol=0, atol=1e-6)
    assert np.diff(times)[points - 1] > 400


def test_each_edge_is_paced(tmp_path):
    times = pace_times_ns(write(tmp_path, "tbuf"))
    starts = [time for index, time in enumerate(times) if index == 0 or time - times[index - 1] > 1.1]
    sclk = [5500.0 + 500.0 * half for half in range(2 * BITS)]
    assert starts == pytest.approx([2000.0, 5000.0] + sclk + [18000.0], abs=1e-6)
    assert len(times) == 21 * len(starts)


def test_pacing_comb_from_the_table(tmp_path):
    table = tmp_path / "frames.toml"
    table.write_text("[bench]\npace_step_ns = 1\npace_window_ns = 20\n"
                     "frames = [{start_us = 5, lp_trim = 1}, {start_us = 20, lp_trim = 2}]\n")
    text = write(tmp_path, "bench", table)
    times = pace_times_ns(text)
    starts = [time for index, time in enumerate(times) if index == 0 or time - times[index - 1] > 1.1]
    assert len(starts) == 1 + 2 * 26
    assert len(times) == 21 * len(starts)
    assert times[-1] == pytest.approx(20e3 + 13000 + 20, abs=1e-6)
    assert "1 ns apart for 20 ns after each edge" in text


def test_late_frame_keeps_resolution(tmp_path):
    times = pace_times_ns(write(tmp_path, "codestep"))
    late = [time for time in times if 3500000 - 1e-3 <= time <= 3500030 + 1e-3]
    assert len(late) == PACE_POINTS
    assert late[1] - late[0] == pytest.approx(0.5)
    times = pace_times_ns(write(tmp_path, "tran18"))
    late = [time for time in times if 2005000 - 1e-3 <= time <= 2005020 + 1e-3]
    assert len(late) == 21
    assert late[1] - late[0] == pytest.approx(1.0)


# ---------------------------------------------------------------- decks

@pytest.mark.parametrize("bench", ["tran18", "tbuf", "codestep"])
def test_deck_includes_its_frames(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert f'.include "../build/frames/{bench}.spice"' in text
    # The kit's flops switch less charge than the default chgtol of 1e-14 C
    found = re.search(r"(?m)^\.option\s+chgtol=(\S+)(\s+klu)?\s*$", text)
    assert found and float(found.group(1)) <= 1e-15


def test_every_frame_include_is_in_table():
    for deck in BENCHES.glob("*.sp"):
        for name in re.findall(r"build/frames/(\w+)\.spice", deck.read_text()):
            assert name == deck.stem and name in table(), deck.name


def test_codestep_scales_data_by_its_parameter():
    assert table()["codestep"]["data_scale"] == "fastsettle"
    text = (BENCHES / "codestep.sp").read_text()
    assert re.search(r"(?m)^\.param\s+fastsettle\s*=", text)
    assert re.search(r"(?m)^\.tran\b.*\{[^}]*fastsettle[^}]*\}", text)


# ---------------------------------------------------------------- table errors

def test_missing_table(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "tbuf", str(tmp_path / "out.spice"),
                           "--table", str(tmp_path / "absent.toml")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_unknown_bench(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "absent", str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no bench 'absent'" in done.stderr


def test_missing_output_argument():
    done = subprocess.run([sys.executable, str(SCRIPT), "tbuf"], capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("text, message", [
    ("[bench]\nframes = [{start_us = 5, byte = 1}]\n", "no field 'byte'"),
    ("[bench]\nframes = [{start_us = 5, spare = 1}]\n", "no field 'spare'"),
    ("[bench]\nframes = [{start_us = 5, bus_sel = 4}]\n", "bus_sel 4 lies outside 0 to 3"),
    ("[bench]\nframes = [{start_us = 5, fast = 2}]\n", "fast 2 lies outside 0 to 1"),
    ("[bench]\nframes = [{start_us = 5, short = -1}]\n", "short -1 lies outside 0 to 1"),
    ("[bench]\nframes = [{start_us = 5, lp = 4}]\n", "lp 4 lies outside 0 to 3"),
    ("[bench]\nframes = [{start_us = 5, lp_trim = 4}]\n", "lp_trim 4 lies outside -4 to 3"),
    ("[bench]\nframes = [{start_us = 5, lp_trim = -5}]\n", "lp_trim -5 lies outside -4 to 3"),
    ("[bench]\nframes = [{start_us = 5, ovr_code = 1.0}]\n", "ovr_code must be a whole number"),
    ("[bench]\nframes = [{start_us = 5, ovr_en = true}]\n", "ovr_en must be a whole number"),
    ("[bench]\nframes = [{short = 1}]\n", "needs start_us"),
    ("[bench]\nframes = [5]\n", "needs start_us"),
    ("[bench]\nframes = [{start_us = 2, short = 1}]\n", "before rst_n is released"),
    ("[bench]\nframes = [{start_us = 5, short = 1}, {start_us = 14, short = 0}]\n", "frame 2 starts"),
    ("[bench]\nframes = [{start_us = 5, short = 1}, {start_us = 19, short = 0}]\n", "frame 2 starts"),
    ("[bench]\nframes = [{start_us = 50, short = 1}, {start_us = 5, short = 0}]\n", "frame 2 starts"),
    ("[bench]\nframes = [{start_us = 5.00001, short = 1}]\n", "0.1 ns"),
    ("[bench]\nframes = [{start_us = \"5\", short = 1}]\n", "not a number"),
    ("[bench]\nframes = []\n", "no frames"),
    ("[bench]\nframe = [{start_us = 5, short = 1}]\n", "unknown keys"),
    ("[bench]\ndata_scale = \"2x\"\nframes = [{start_us = 5, short = 1}]\n", "data_scale"),
    ("[bench]\nframes = [{start_us = 5, short = 1}\n", "frames.toml"),
    ("", "no benches"),
    ("[bench]\npace_step_ns = 2\nframes = [{start_us = 5, short = 1}]\n", "longer than 1 ns"),
    ("[bench]\npace_step_ns = 0\nframes = [{start_us = 5, short = 1}]\n", "positive"),
    ("[bench]\npace_step_ns = 0.25\nframes = [{start_us = 5, short = 1}]\n", "0.1 ns"),
    ("[bench]\npace_window_ns = 10\nframes = [{start_us = 5, short = 1}]\n", "cover the 20 ns edge"),
    ("[bench]\npace_window_ns = 200\nframes = [{start_us = 5, short = 1}]\n", "within 100 ns"),
    ("[bench]\npace_step_ns = 0.7\nframes = [{start_us = 5, short = 1}]\n", "whole number of steps"),
    ("[bench]\npace_step_ns = \"1\"\nframes = [{start_us = 5, short = 1}]\n", "not a number"),
    ("[bench]\nregister = \"gates\"\nframes = [{start_us = 5, short = 1}]\n", "register must be one of"),
    ("[bench]\nregister = \"event\"\npace_step_ns = 1\nframes = [{start_us = 5, short = 1}]\n",
     "takes no pacing"),
    ("[bench]\nregister = \"event\"\ndata_scale = \"x\"\nframes = [{start_us = 5, short = 1}]\n",
     "no level to scale"),
])
def test_bad_table(tmp_path, text, message):
    fails(tmp_path, text, message=message)


def test_frames_far_enough_apart(tmp_path):
    table = tmp_path / "frames.toml"
    table.write_text("[bench]\nframes = [{start_us = 5, lp_trim = 1}, {start_us = 19.02, lp_trim = -2}]\n")
    assert decode(write(tmp_path, "bench", table)) == [(5, 0x001), (19.02, 0x006)]


@pytest.mark.parametrize("values, word", [
    ({"fast": 1}, 0x800), ({"ovr_code": 3}, 0x600), ({"ovr_code": 1}, 0x200), ({"ovr_en": 1}, 0x100),
    ({"bus_sel": 2}, 0x080), ({"short": 1}, 0x020), ({"lp": 3}, 0x018), ({"lp": 1}, 0x008),
    ({"lp_trim": 3}, 0x003), ({"lp_trim": -1}, 0x007), ({"lp_trim": -4}, 0x004), ({}, 0x000),
])
def test_fields_by_name_give_known_words(tmp_path, values, word):
    entry = ", ".join(["start_us = 5"] + [f"{name} = {value}" for name, value in values.items()])
    table = tmp_path / "frames.toml"
    table.write_text(f"[bench]\nframes = [{{{entry}}}]\n")
    assert decode(write(tmp_path, "bench", table)) == [(5, word)]


# ---------------------------------------------------------------- event-driven register

STATE = re.compile(r"^([01])s$")


def vector_waves(text):
    """{pin: [(time in s, level)]} of a d_source file, each pin's changes only."""
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    pins = ("rst_n", "sclk", "csn", "sdi")
    waves = {pin: [] for pin in pins}
    last = None
    for row in rows:
        assert len(row) == 1 + len(pins), row
        time = float(row[0])
        assert last is None or time > last
        last = time
        for pin, state in zip(pins, row[1:]):
            level = int(STATE.match(state).group(1))
            if not waves[pin] or waves[pin][-1][1] != level:
                waves[pin].append((time, level))
    return waves


def decode_vectors(text):
    """Frames as (csn falling start in us, word) from the vector file."""
    waves = vector_waves(text)
    falls = [time for time, level in waves["csn"] if level == 0]
    rises = [time for time, level in waves["csn"][1:] if level == 1]
    clocks = [time for time, level in waves["sclk"] if level == 1]
    found = []
    for low, high in zip(falls, rises):
        inside = [time for time in clocks if low < time < high]
        assert len(inside) == BITS
        word = 0
        for clock in inside:
            level = [value for time, value in waves["sdi"] if time <= clock][-1]
            word = (word << 1) | level
        found.append((round((low - EDGE_S / 2) * 1e6, 6), word))
    return found


def test_tester_register_is_event_driven(tmp_path):
    text = write(tmp_path, "tester")
    assert table()["tester"]["register"] == "event"
    assert "pwl(" not in text and "vpace" not in text
    assert "aframes [rst_n sclk csn sdi] framepins" in text
    stimulus = tmp_path / "tester.vec"
    assert f'input_file="{stimulus.resolve()}"' in text
    assert decode_vectors(stimulus.read_text()) == expected("tester")


def test_vector_events_sit_at_the_half_supply_crossings(tmp_path):
    table = tmp_path / "frames.toml"
    pair = ("frames = [{start_us = 5, fast = 1, ovr_en = 1, bus_sel = 1, short = 1},"
            " {start_us = 20, ovr_code = 2, lp = 1, lp_trim = -3}]\n")
    table.write_text(f"[cells]\n{pair}[event]\nregister = \"event\"\n{pair}")
    analog = sources(write(tmp_path, "cells", table))
    write(tmp_path, "event", table)
    events = vector_waves((tmp_path / "event.vec").read_text())
    for pin, source in (("rst_n", "vrst"), ("sclk", "vsclk"), ("csn", "vcsn"), ("sdi", "vsdi")):
        crossing = sorted(crossings(analog[source], True) + crossings(analog[source], False))
        assert [time for time, _ in events[pin][1:]] == pytest.approx(crossing, abs=1e-12), pin
    assert events["rst_n"] == [(0.0, 0), (pytest.approx(2.01e-6, abs=1e-12), 1)]
    assert events["csn"][0] == (0.0, 1)
    assert decode_vectors((tmp_path / "event.vec").read_text()) == [(5, 0x960), (20, 0x40D)]


def test_event_render_needs_its_vector_file():
    bench = frames.load(TABLE)["tester"]
    with pytest.raises(frames.FrameError, match="needs its vector file"):
        frames.render(bench)
