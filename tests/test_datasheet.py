import csv
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from capsiro import curves, datasheet, noise, noisebench

CASE = Path(__file__).parent / "cases" / "datasheet"


def git(tree, *words):
    subprocess.run(["git", "-C", str(tree), *words], check=True, capture_output=True)


def committed(tmp_path):
    tree = tmp_path / "tree"
    (tree / "circuits").mkdir(parents=True)
    (tree / "circuits" / "lna.spice").write_text("* lna\n")
    (tree / "doc").mkdir()
    (tree / "doc" / "datasheet.md").write_text("# Datasheet\n")
    git(tree, "init", "-q")
    git(tree, "add", ".")
    git(tree, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "tree")
    return tree


def arguments(tmp_path, **changes):
    tree = tmp_path / "tree"
    if not tree.exists():
        committed(tmp_path)
    twotone = tmp_path / "twotone.csv"
    twotone.write_text("frequency_hz,level_dbv\n2e6,-90\n10e6,-20\n12e6,-20\n14e6,-85\n22e6,-95\n")
    values = {"run": str(CASE / "run"), "config": str(CASE / "config.toml"), "curves": str(CASE / "curves"),
              "twotone": str(twotone), "core": "doc/mixer_core.png", "out": str(tmp_path / "datasheet.md"),
              "figures": str(tmp_path / "datasheet"), "tree": str(tree)}
    values.update(changes)
    return [item for key, value in values.items() for item in (f"--{key}", value)]


@pytest.fixture
def lines():
    specs = datasheet.read_config(CASE / "config.toml")
    return {line.name: line for line in datasheet.row_lines(specs, datasheet.read_run(CASE / "run"))}


# WORST CORNER

def test_worst_corner_is_nearest_the_limit(lines):
    assert (lines["conv_gain"].worst, lines["conv_gain"].where) == ("29.2", "ss_085C_1v70")
    assert (lines["s11"].worst, lines["s11"].where) == ("-15.5", "ss_085C_1v70")
    # 0.62 is 10 uA under the upper bound, nearer than 0.53 is to the lower one
    assert (lines["quad_current"].worst, lines["quad_current"].where) == ("0.62", "ff_m20C_1v90")
    assert lines["quad_current"].limit == "at least 0.49 and at most 0.63"


def test_sample_past_its_limit_is_missed(lines):
    line = lines["quad_current_mismatch"]
    assert (line.worst, line.where, line.status) == ("0.47", "tt_027C_1v80 sample 2", "missed, pending")
    assert lines["conv_gain"].status == "met"


def test_rows_without_figures_are_not_measured(lines):
    assert list(lines)[:5] == ["conv_gain", "s11", "nf_dsb", "iip3", "p1db"]
    assert (lines["iip3"].worst, lines["iip3"].status) == ("not measured", "not measured")
    assert lines["p1db"].status == "not measured, stretch"


# TAGS

def test_tags(lines):
    assert lines["conv_gain"].source == "extracted mixer_core, schematic rest"
    assert lines["nf_dsb"].source == "extracted mixer_core, schematic rest, estimate"
    assert lines["iip3"].source == "model"
    assert lines["iip3_model_difference"].source == "model, extracted mixer_core, schematic rest"
    spec = {"name": "gain", "figure": "chain.gain_db", "about": "gain (transistors)"}
    assert datasheet.source_of(spec, {"schematic"}, []) == "schematic"
    assert datasheet.source_of(spec, {"layout"}, ["mixer_core"]) == "extracted layout"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source_of(spec, {"netlist?"}, [])


def test_document_tags_every_figure(tmp_path):
    assert datasheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| `iip3` | input IP3 (model) | not measured |" in text
    assert "Source: model," in text
    named = f"Source: extracted mixer_core, schematic rest, tt_027C_1v80, {(CASE / 'curves').as_posix()}, commit 0123456789ab"
    assert text.count(named) >= 4
    assert "estimate" in text.split("### Output noise density")[1].split("###")[0]
    assert "RF 2340 MHz, LO 2140 MHz at 0 dBm: ngspice failed" in text
    for name in ("gain_if", "gain_band", "gain_lo", "noise", "s11", "twotone"):
        picture = tmp_path / "datasheet" / f"{name}.png"
        assert f"(datasheet/{name}.png)" in text
        assert 0 < picture.stat().st_size < datasheet.LARGEST_PNG


# FAILURES

def test_missing_twotone_fails_plainly(tmp_path, capsys):
    assert datasheet.main(arguments(tmp_path, twotone=str(tmp_path / "absent.csv"))) == 1
    assert "absent.csv is missing" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_run_and_missing_column_fail(tmp_path, capsys):
    assert datasheet.main(arguments(tmp_path, run="")) == 1
    assert datasheet.main(arguments(tmp_path, run=str(tmp_path / "nothing"))) == 1
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",netlist", ",source"))
    assert datasheet.main(arguments(tmp_path, run=str(run))) == 1
    assert "has no column netlist" in capsys.readouterr().err


def test_missing_curve_file_fails(tmp_path, capsys):
    folder = tmp_path / "curves"
    shutil.copytree(CASE / "curves", folder)
    (folder / "noise_density.csv").unlink()
    assert datasheet.main(arguments(tmp_path, curves=str(folder))) == 1
    assert "noise_density.csv is missing" in capsys.readouterr().err


def test_row_unknown_to_the_configuration_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("power,tt_027C_1v80,20.7,mW,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="power"):
        datasheet.row_lines(datasheet.read_config(CASE / "config.toml"), datasheet.read_run(run))


# RECORDED CURVES

def test_records_hold_whole_if_periods():
    for _, _, condition in curves.sweeps():
        periods = condition.if_mhz * 1e6 * condition.record
        assert periods >= curves.LEAST_IF_PERIODS and periods == pytest.approx(round(periods))
        assert condition.lo_mhz * 1e6 * condition.record == pytest.approx(round(condition.lo_mhz * 1e6 * condition.record))
    spot = [condition for sweep, _, condition in curves.sweeps() if sweep == "lo_drive" and condition.lo_dbm == 0]
    assert spot[0] in [condition for sweep, _, condition in curves.sweeps() if sweep == "if"]


def test_density_marks_the_rise_points(tmp_path):
    narrow = np.array([100e3, 1e6, 2e6])
    wide = np.array([10e3, 100e3 * (1 + 1e-12), 1e6, 10e6])
    path = tmp_path / "density.csv"
    noisebench.write_density(path, [(narrow, narrow * 0 + 2.0, narrow * 0 + 1.0),
                                    (wide, wide * 0 + 3.0, wide * 0 + 1.0)])
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [float(row["frequency_hz"]) for row in rows] == [10e3, 100e3, 1e6, 2e6, 10e6]
    assert [row["mark"] for row in rows] == ["", "rise_low", "spot", "rise_high", ""]
    # where the sweeps meet, the first sweep's point is kept
    assert [float(row["density_v2_per_hz"]) for row in rows] == [3.0, 2.0, 2.0, 2.0, 3.0]
    assert noise.RISE_LOW == 100e3 and noise.RISE_HIGH == 2e6


def fake_sim(folder, bench, files, netlists=("mixer_core.spice", "lna.schematic.spice")):
    (folder / "netlists").mkdir(parents=True)
    for name in netlists:
        (folder / "netlists" / name).write_text("")
    run = folder / "spec" / bench / "tt_027C_1v80"
    run.mkdir(parents=True)
    for name in files:
        shutil.copyfile(CASE / "curves" / name, run / name)
    return folder


def test_netlist_words(tmp_path):
    assert curves.netlist_of(fake_sim(tmp_path / "a", "x", [])) == "extracted mixer_core, schematic rest"
    assert curves.netlist_of(fake_sim(tmp_path / "b", "x", [], ["lna.schematic.spice"])) == "schematic"
    assert curves.netlist_of(fake_sim(tmp_path / "c", "x", [], ["mixer_core.spice"])) == "extracted layout"
    (tmp_path / "d" / "netlists").mkdir(parents=True)
    with pytest.raises(curves.BenchError):
        curves.netlist_of(tmp_path / "d")


def test_record_names_a_missing_csv(tmp_path, capsys):
    runs = {"curves": fake_sim(tmp_path / "curves", "curves", ["curves.csv", "s11_gain_pin.csv"]),
            "noise_density": fake_sim(tmp_path / "noise", "noise_density", []),
            "noise_low": fake_sim(tmp_path / "noise_low", "noise_low", []),
            "sparam": fake_sim(tmp_path / "sparam", "sparam", ["s11.csv"])}
    out = tmp_path / "out"
    out.mkdir()
    (out / "noise_density.csv").write_text("older\n")
    assert curves.record(runs, out, tmp_path / "note.md", "tt_027C_1v80") == 1
    assert not (out / "noise_density.csv").exists()
    with open(out / "record.csv", newline="") as stream:
        assert [row["file"] for row in csv.DictReader(stream)] == ["curves.csv", "s11_gain_pin.csv", "s11.csv"]
    assert "noise_density.csv" in (tmp_path / "note.md").read_text()
    assert "noise_density.csv is missing" in capsys.readouterr().err


# COMMITTED TREE

def test_writer_refuses_a_changed_tree(tmp_path, capsys):
    tree = committed(tmp_path)
    (tree / "circuits" / "lna.spice").write_text("* lna, changed\n")
    assert datasheet.main(arguments(tmp_path)) == 1
    assert "uncommitted changes (circuits/lna.spice)" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_writer_ignores_its_own_files(tmp_path):
    tree = committed(tmp_path)
    (tree / "doc" / "datasheet.md").write_text("# Datasheet, earlier draft\n")
    datasheet.committed_tree(tree, (tree / "doc" / "datasheet.md", tree / "doc" / "datasheet"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.committed_tree(tree, (tree / "doc" / "other.md",))


def test_writer_fails_outside_a_work_tree(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="git status failed"):
        datasheet.committed_tree(tmp_path / "nowhere", ())
