import pytest

from capsiro import cputime


def write_run(root, group, bench, run, text, log="command.log"):
    folder = root / group / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    return folder


def test_sums_by_bench(tmp_path):
    write_run(tmp_path, "spec", "chain", "tt", "gain_db = 30\ncpu_s = 120.0\n")
    write_run(tmp_path, "spec", "chain", "ss", "cpu_s = 60.0\n")
    write_run(tmp_path, "spec", "sparam", "tt", "s11_db = -20\ncpu_s = 1.5\n", log="post.log")
    runs, missing = cputime.collect(tmp_path)
    assert missing == []
    assert sorted(runs[("spec", "chain")]) == [60.0, 120.0]
    assert runs[("spec", "sparam")] == [1.5]
    assert "| spec | chain | 2 | 3.0 | 1.50 |" in cputime.table(runs)


def test_run_without_figure_is_missing(tmp_path):
    write_run(tmp_path, "spec", "chain", "tt", "cpu_s = 6\n")
    silent = write_run(tmp_path, "spec", "noise", "tt", "nf_dsb_db = 5\n")
    _, missing = cputime.collect(tmp_path)
    assert missing == [silent]
    assert cputime.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cputime.CostError):
        cputime.collect(tmp_path)


def test_analysis_time_summed_and_required():
    log = "Total analysis time (seconds) = 1.25\nother\nTotal analysis time (seconds) = 0.75\n"
    assert cputime.analysis_seconds(log) == pytest.approx(2.0)
    with pytest.raises(cputime.CostError):
        cputime.analysis_seconds("No. of Data Rows : 1\n")


def test_run_prints_time_after_failure(capsys):
    def failing():
        raise RuntimeError("bench failed")

    with pytest.raises(RuntimeError):
        cputime.run(failing)
    assert cputime.FIGURE_LINE.search(capsys.readouterr().out)
