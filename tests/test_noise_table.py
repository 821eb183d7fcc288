# ============================================================================
# test_noise_table.py
# Tester noise density table from known run folders
# ============================================================================

import pytest

from tester import noise_table, procedure
from tester.noise_table import TableError

CONDITIONS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C, res high, cap high",
              "ff_hot": "ff, 1.98 V, 85 C, res low, cap low",
              "ss_hot_1v62": "ss, 1.62 V, 85 C, res high, cap high"}


# ---------------------------------------------------------------- run folders

def channel_figures(corner, code):
    """Distinct known densities: corner index in the thousands, code in the hundreds."""
    base = 1000 * (1 + noise_table.CORNERS.index(corner)) + 100 * code
    return {"outp_nv": base + 1, "outn_nv": base + 2, "diff_nv": base + 3, "input_nv": base + 4}


def write_run(folder, corner, figures, core="* gm_core, extracted by Magic", extra=""):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {CONDITIONS[corner]}\n.end\n")
    (folder / "cells.spice").write_text(f"* The cells of bench bus_noise\n{core}\n")
    lines = [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n" + extra)


def runs(tmp_path, skip=None, change=None):
    """make bus_noise's folders; change(corner, code, kwargs) edits one run's contents."""
    for corner in noise_table.CORNERS:
        for code in noise_table.CODES:
            if (corner, code) == skip:
                continue
            options = {"figures": channel_figures(corner, code)}
            if change:
                change(corner, code, options)
            write_run(tmp_path / "channel" / "spec" / "bus_noise" / f"{corner}_code_{code}.0",
                      corner, **options)
        index = noise_table.CORNERS.index(corner)
        write_run(tmp_path / "buffer" / "spec" / "tbuf_noise" / corner, corner,
                  {"tbuf_outp_nv": 100 + index, "tbuf_outn_nv": 110 + index})
    return tmp_path


# ---------------------------------------------------------------- known answers

def test_table_round_trip(tmp_path):
    table, date = noise_table.collect(runs(tmp_path / "runs"))
    assert len(date) == 10 and date[4] == "-"
    text = noise_table.render(table, date)
    assert "make bus_noise" in text and "extracted by Magic" in text
    path = tmp_path / "noise_density.toml"
    path.write_text(text)
    densities = procedure.load_densities(path)
    assert set(densities) == set(noise_table.CORNERS)
    outp, outn = densities["ff_hot"][2]
    assert outp == pytest.approx(1e-18 * (3201 ** 2 + 102 ** 2), rel=1e-9)
    assert outn == pytest.approx(1e-18 * (3202 ** 2 + 112 ** 2), rel=1e-9)
    assert table["ss_cold"]["conditions"] == CONDITIONS["ss_cold"]
    assert table["tt"]["input_nv"] == [1004, 1104, 1204, 1304]


def test_command_line(tmp_path):
    out = tmp_path / "table.toml"
    assert noise_table.main([str(runs(tmp_path / "runs")), "--out", str(out)]) == 0
    assert procedure.load_densities(out)["tt"][0][0] == pytest.approx(1e-18 * (1001 ** 2 + 100 ** 2))
    assert noise_table.main([str(tmp_path / "absent"), "--out", str(tmp_path / "no.toml")]) == 1
    assert not (tmp_path / "no.toml").exists()


# ---------------------------------------------------------------- missing and garbled runs

def test_missing_run_fails(tmp_path):
    with pytest.raises(TableError, match="no run at ss_hot_1v62, code 2"):
        noise_table.collect(runs(tmp_path, skip=("ss_hot_1v62", 2)))


def edit(corner, code, **options):
    def change(at_corner, at_code, current):
        if (at_corner, at_code) == (corner, code):
            for key, value in options.items():
                current[key] = value(current[key]) if callable(value) else value
    return change


@pytest.mark.parametrize("change, message", [
    (edit("ff_hot", 1, extra="Error: no such vector\n"), "Error: no such vector"),
    (edit("ff_hot", 1, extra="error: bus_noise: vdd - vbp is 0.1 V, the bias is dead\n"), "bias is dead"),
    (edit("tt", 3, extra="Note: Transient op started\n"), "transient"),
    (edit("tt", 0, core="* gm_core"), "not the extracted core"),
    (edit("ss_cold", 2, figures=lambda found: {key: value for key, value in found.items()
                                               if key != "outn_nv"}), "no outn_nv"),
    (edit("ss_cold", 2, figures=lambda found: {**found, "outp_nv": "nan"}), "not a positive density"),
    (edit("ss_cold", 2, figures=lambda found: {**found, "outp_nv": "-5"}), "not a positive density"),
    (edit("ss_cold", 2, figures=lambda found: {**found, "outp_nv": "3k"}), "not a number"),
    (edit("tt", 1, extra="outp_nv = 12\n"), "printed twice"),
])
def test_garbled_run_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        noise_table.collect(runs(tmp_path, change=change))


def test_conditions_must_agree(tmp_path):
    folder = runs(tmp_path)
    deck = folder / "buffer" / "spec" / "tbuf_noise" / "tt" / "run.sp"
    deck.write_text("* run at tt, 1.62 V, 27 C\n.end\n")
    with pytest.raises(TableError, match="differ from the channel's"):
        noise_table.collect(folder)
    deck.write_text("* tbuf_noise\n.end\n")
    with pytest.raises(TableError, match="does not give the run's conditions"):
        noise_table.collect(folder)
