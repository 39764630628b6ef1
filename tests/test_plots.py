# ---------------------------------------------------------------------------
# test_plots.py  tests of the datasheet plots
# ---------------------------------------------------------------------------

import importlib.util
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

FLO = "300000000.0"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def two_tone_table(path, tones):
    """A record of 30 ns and one window, unevenly sampled, with the given tones on vi."""
    time = np.sort(np.concatenate((np.linspace(0, 30e-9 + 1 / 6e6, 3001),
                                   np.random.default_rng(1).uniform(0, 30e-9 + 1 / 6e6, 500))))
    signal = sum(peak * np.cos(2 * np.pi * freq * time + 0.3) for freq, peak in tones.items())
    write_table(path, {"time": time, "vi": signal, "lna": 0 * time, "nodes": 0 * time})


# the model bench's printout at 0.3 GHz LO, two-tone figures only
MODEL_LOG = """\
edge skew from pg_drv.xp1: rise 0.062 ps, fall 0.041 ps sigma
iip3_dbm = -13.08
gain_transistor_db = 25.7
iip3_transistor_lower_dbm = -10.6479
iip3_transistor_upper_dbm = -12.5509
iip3_transistor_dbm = -12.5509
"""


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A small run folder with the model's two-tone transient and the transistor benches' inputs."""
    monkeypatch.setattr(plots, "GDS", tmp_path / "no.gds")
    folder = tmp_path / "run"
    spec_folder = folder / "spec"
    spec_folder.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec_folder / "values.csv")
    names = [f"tt_flo_{FLO}_sample_{seed}" for seed in range(1, 6)] + [f"{c}_flo_{FLO}" for c in plots.CORNERS]
    for name in names:
        (spec_folder / "hr" / name).mkdir(parents=True)
        shutil.copy(CASES / "hr_post.log", spec_folder / "hr" / name / "post.log")
        shutil.copy(CASES / "cells.spice", spec_folder / "hr" / name / "cells.spice")
    gain = spec_folder / "gain" / f"tt_flo_{FLO}"
    gain.mkdir(parents=True)
    shutil.copy(CASES / "gain_post.log", gain / "post.log")
    chain = spec_folder / "model" / f"tt_flo_{FLO}" / "chain"
    chain.mkdir(parents=True)
    (chain.parent / "command.log").write_text(MODEL_LOG)
    two_tone_table(chain / "chain.txt", {12e6: 0.06, 18e6: 0.06, 6e6: 1e-4, 24e6: 2e-4})
    return folder


def model(run, name, corner="tt"):
    folder = run / "spec" / "model" / f"{corner}_flo_{FLO}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / name, folder / name)


def comment(path):
    """The tEXt comment of a PNG file."""
    data = path.read_bytes()
    position = 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt" and body.startswith(b"Comment\0"):
            return body[len(b"Comment\0"):].decode("latin-1")
        position += 12 + length
    return None


# ---------------------------------------------------------------------------
# Run folder and values.csv
# ---------------------------------------------------------------------------

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="run folder .*nowhere does not exist"):
        plots.main([str(tmp_path / "nowhere"), "--out", str(tmp_path)])


def test_missing_values_fails(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit, match="values.csv does not exist"):
        plots.main([str(tmp_path / "run"), "--out", str(tmp_path)])


def test_garbled_values_line_fails(run, tmp_path):
    shutil.copy(CASES / "values_garbled.csv", run / "spec" / "values.csv")
    with pytest.raises(plots.PlotError, match=r"values.csv:5: cannot read"):
        plots.read_values(run)
    with pytest.raises(SystemExit, match="gain"):
        plots.main([str(run), "--only", "gain", "--out", str(tmp_path)])


def test_values_are_read_with_their_place(run):
    values = plots.read_values(run)
    assert ("gain_db", "ss_cold", {"flo": 100e6}, None, 27.5975, "dB") in values
    assert ("hr_worst_db", "tt", {"flo": 300e6}, 1, 57.6679, "dB") in values
    assert ("phase_margin_deg", "tt", {}, None, 61.64, "deg") in values


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def test_noise_contributors():
    parts = plots.read_contributors(CASES / "gain_post.log")
    assert [share for _, share in parts["ahead"]] == [71.8, 10.1, 6.1, 5.1, 1.2]
    assert [share for _, share in parts["behind"]] == [25.9, 25.9, 12.4, 12.4, 3.3]
    assert parts["ahead"][0][0] == "rsource"
    assert plots.short_name(parts["ahead"][1][0]) == "xlna.xrf"
    assert plots.short_name(parts["behind"][0][0]) == "xtia_q.xmp_in_p"
    assert plots.read_figures(CASES / "gain_post.log")["nf_db"] == pytest.approx(4.63898)


def test_noise_contributors_missing(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("nf_db = 4.6\nahead 1: rsource 71.8 % of the ahead term\n")
    with pytest.raises(plots.PlotError, match="no contributor behind"):
        plots.read_contributors(path)


def test_spectrum_finds_a_known_tone(tmp_path):
    path = tmp_path / "iip3.txt"
    two_tone_table(path, {12e6: 0.05, 24e6: 0.002})
    freq, amplitude = plots.read_spectrum(path)
    assert freq[1] == pytest.approx(6e6)
    assert freq[-1] <= plots.SPECTRUM_TOP_HZ
    assert freq[np.argmax(amplitude)] == pytest.approx(12e6)
    assert amplitude[2] == pytest.approx(0.05, rel=0.01)
    assert amplitude[4] == pytest.approx(0.002, rel=0.01)
    assert amplitude[3] < 1e-5


def test_spectrum_of_a_short_record_fails(tmp_path):
    path = tmp_path / "iip3.txt"
    time = np.linspace(0, 100e-9, 1001)
    write_table(path, {"time": time, "vi": np.cos(2 * np.pi * 12e6 * time)})
    with pytest.raises(plots.PlotError):
        plots.read_spectrum(path)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def test_default_run_without_model(run, tmp_path, capsys):
    plots.main([str(run), "--run", "test run, commit 0000000", "--out", str(tmp_path / "doc")])
    printed = capsys.readouterr().out
    assert "transistor points are drawn alone" in printed
    assert "hr3_draws: skipped" in printed
    assert "hr_core: skipped" in printed
    for name in ("gain", "hr_seeds", "noise", "two_tone"):
        path = tmp_path / "doc" / f"{name}.png"
        assert path.stat().st_size < 80_000
        assert comment(path) == "Generated by doc/plots.py from test run, commit 0000000"
    assert not (tmp_path / "doc" / "hr3_draws.png").exists()


def test_model_inputs(run, tmp_path, capsys):
    model(run, "gain_sweep.csv")
    model(run, "draws.csv")
    plots.main([str(run), "--only", "gain", "--out", str(tmp_path)])
    assert "drawn alone" not in capsys.readouterr().out
    plots.main([str(run), "--only", "hr3_draws", "--out", str(tmp_path)])
    assert (tmp_path / "hr3_draws.png").is_file()
    sweep = plots.model_sweep(run, "tt")
    assert sweep[0][0] == 100e6 and sweep[1][-1] == 25.7
    assert plots.model_sweep(run, "ff_hot") is None


def test_two_tone_plot_reads_the_model_run(run, tmp_path):
    plots.main([str(run), "--only", "two_tone", "--out", str(tmp_path)])
    assert (tmp_path / "two_tone.png").is_file()
    log = run / "spec" / "model" / f"tt_flo_{FLO}" / "command.log"
    log.write_text(MODEL_LOG.replace("iip3_transistor_upper_dbm", "iip3_upper_dbm"))
    with pytest.raises(SystemExit, match="two_tone"):
        plots.main([str(run), "--only", "two_tone", "--out", str(tmp_path)])
    (log.parent / "chain" / "chain.txt").unlink()
    with pytest.raises(SystemExit, match="two_tone"):
        plots.main([str(run), "--only", "two_tone", "--out", str(tmp_path)])


def test_draws_asked_for_but_absent(run, tmp_path):
    with pytest.raises(SystemExit, match="hr3_draws"):
        plots.main([str(run), "--only", "hr3_draws", "--out", str(tmp_path)])


def test_core_asked_for_but_absent(run, tmp_path):
    with pytest.raises(SystemExit, match="hr_core"):
        plots.main([str(run), "--only", "hr_core", "--out", str(tmp_path)])


def test_core_kind(run):
    folders = sorted((run / "spec" / "hr").iterdir())
    assert plots.core_kind(folders) == "extracted"
    (folders[0] / "cells.spice").write_text(".subckt hr_core lo0 bb0 vss\nr1 lo0 bb0 1k\n.ends hr_core\n")
    assert plots.core_kind(folders) == "schematic in some runs"
    (folders[1] / "cells.spice").unlink()
    with pytest.raises(plots.PlotError, match="was not written"):
        plots.core_kind(folders)


def test_missing_bench_output_fails(run, tmp_path):
    (run / "spec" / "hr" / f"tt_flo_{FLO}_sample_3" / "post.log").unlink()
    with pytest.raises(SystemExit, match="hr_seeds"):
        plots.main([str(run), "--out", str(tmp_path)])
    assert (tmp_path / "gain.png").is_file()
