import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from capsiro.rawfile import Plot, RawFileError, find_plot, read_raw, vector, write_raw

DECK = Path(__file__).parent / "cases" / "rawfile_deck.sp"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rawfile_deck")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def damaged_copy(source, target, edit):
    data = source.read_bytes()
    target.write_bytes(edit(data))
    return target


def binary_block_start(data):
    return data.index(b"Binary:\n", data.index(b"Transient")) + len(b"Binary:\n")


# NGSPICE FILES

@pytest.mark.parametrize("name", ["deck_binary.raw", "deck_ascii.raw"])
def test_transient_names_and_values(deck_run, name):
    transient = find_plot(read_raw(deck_run / name), "transient")
    assert transient.scale == "time"
    time = vector(transient, "time")
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(6e-9)

    # hierarchical node, inner source current, top source current
    assert vector(transient, "v(xdut.mid)") == pytest.approx(1.8)
    assert vector(transient, "i(v.xdut.vsense)") == pytest.approx(1.8e-4)
    assert vector(transient, "i(vdd)") == pytest.approx(-1.8e-4)

    # RC step, tau 1 ns, edge starts at 1 ns
    output = np.interp([2e-9, 3e-9, 5e-9], time, vector(transient, "v(out)"))
    expected = 1 - np.exp(-(np.array([2e-9, 3e-9, 5e-9]) - 1.005e-9) / 1e-9)
    assert output == pytest.approx(expected, abs=5e-3)


@pytest.mark.parametrize("name", ["deck_binary.raw", "deck_ascii.raw"])
def test_ac_is_complex_with_lagging_phase(deck_run, name):
    ac = find_plot(read_raw(deck_run / name), "ac")
    assert ac.is_complex and ac.scale == "frequency"
    frequency = vector(ac, "frequency")
    assert not np.iscomplexobj(frequency)
    assert frequency == pytest.approx([1e7, 1e8, 1e9])
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert vector(ac, "V(OUT)") == pytest.approx(expected, rel=1e-6)


def test_several_plots_in_one_binary_file(deck_run):
    plots = read_raw(deck_run / "deck_binary.raw")
    assert [plot.name for plot in plots] == [
        "Operating Point", "Transient Analysis", "AC Analysis",
        "Noise Spectral Density Curves"]

    operating_point = find_plot(plots, "operating")
    assert len(operating_point) == 1
    assert vector(operating_point, "v(vdd)") == pytest.approx([1.8])

    # resistor thermal noise at 27 C
    noise = find_plot(plots, "noise spectral")
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * 1e3)
    assert vector(noise, "onoise_spectrum") == pytest.approx(expected, rel=1e-3)


def test_binary_and_ascii_agree(deck_run):
    binary = read_raw(deck_run / "deck_binary.raw")
    ascii = read_raw(deck_run / "deck_ascii.raw")
    for prefix in ("transient", "ac"):
        left, right = find_plot(binary, prefix), find_plot(ascii, prefix)
        assert list(left.vectors) == list(right.vectors)
        for name in left.vectors:
            np.testing.assert_allclose(left.vectors[name], right.vectors[name],
                                       rtol=1e-13, atol=1e-25)


# LOOKUP

def test_find_plot_and_vector_raise_when_absent(deck_run):
    plots = read_raw(deck_run / "deck_binary.raw")
    with pytest.raises(RawFileError, match="no plot"):
        find_plot(plots, "dc transfer")
    with pytest.raises(RawFileError, match="no vector"):
        vector(find_plot(plots, "transient"), "v(xdut.rfp)")


def test_find_plot_refuses_an_ambiguous_prefix():
    time = np.linspace(0, 1, 5)
    plots = [Plot("Transient Analysis", "time", {"time": time, "v(a)": time + index})
             for index in range(2)]
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot(plots, "transient")
    assert vector(find_plot(plots, "transient", index=1), "v(a)")[0] == 1.0
    with pytest.raises(RawFileError, match="absent"):
        find_plot(plots, "transient", index=2)


# DAMAGED FILES

def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(tmp_path / "empty.raw")


def test_cut_binary_block(deck_run, tmp_path):
    def cut(data):
        start = binary_block_start(data)
        return data[:start + 8 * 8 * 100 + 13]
    path = damaged_copy(deck_run / "deck_binary.raw", tmp_path / "cut.raw", cut)
    with pytest.raises(RawFileError, match="cut, 100 of 614 points"):
        read_raw(path)


def test_binary_with_more_points_declared(deck_run, tmp_path):
    def declare_more(data):
        head, tail = data.split(b"No. Points: 614", 1)
        return head + b"No. Points: 615" + tail.split(b"Title:", 1)[0]
    path = damaged_copy(deck_run / "deck_binary.raw", tmp_path / "more.raw", declare_more)
    with pytest.raises(RawFileError, match="614 of 615"):
        read_raw(path)


def test_cut_ascii_values(deck_run, tmp_path):
    def cut(data):
        first_plot = data.split(b"Title:", 2)
        return b"Title:" + first_plot[1][:-2000]
    path = damaged_copy(deck_run / "deck_ascii.raw", tmp_path / "cut.raw", cut)
    with pytest.raises(RawFileError, match="values end after"):
        read_raw(path)


def test_ascii_with_more_points_declared(deck_run, tmp_path):
    def declare_more(data):
        return data.replace(b"No. Points: 614", b"No. Points: 700", 1)
    path = damaged_copy(deck_run / "deck_ascii.raw", tmp_path / "more.raw", declare_more)
    with pytest.raises(RawFileError, match="values end after 614 of 700"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Variables: 8", b"No. Variables: eight", "not a count"),
    (b"Flags: real", b"Flags: padded", "neither real nor complex"),
    (b"Plotname: Transient Analysis", b"Transient Analysis", "garbled header"),
    (b"\t2\tv(out)\tvoltage", b"\t5\tv(out)\tvoltage", "garbled variable"),
    (b"No. Points: 614\n", b"", "no 'no. points'"),
])
@pytest.mark.parametrize("name", ["deck_binary.raw", "deck_ascii.raw"])
def test_garbled_header(deck_run, tmp_path, name, old, new, message):
    path = damaged_copy(deck_run / name, tmp_path / "garbled.raw",
                        lambda data: data.replace(old, new, 1))
    assert path.read_bytes() != (deck_run / name).read_bytes()
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_unparsable_ascii_value(deck_run, tmp_path):
    def garble(data):
        start = data.index(b"Values:\n") + 200
        end = data.index(b"e", start)
        return data[:end] + b"x" + data[end + 1:]
    path = damaged_copy(deck_run / "deck_ascii.raw", tmp_path / "value.raw", garble)
    with pytest.raises(RawFileError, match="unparsable value"):
        read_raw(path)


def test_header_cut_before_values(deck_run, tmp_path):
    path = damaged_copy(deck_run / "deck_binary.raw", tmp_path / "header.raw",
                        lambda data: data[:data.index(b"\nVariables:") + 1])
    with pytest.raises(RawFileError, match="header ends"):
        read_raw(path)


# WRITER

@pytest.mark.parametrize("binary", [True, False])
def test_written_file_reads_back(tmp_path, binary):
    time = np.linspace(0, 1e-9, 7)
    frequency = np.array([1e6, 1e7])
    plots = [Plot("Transient Analysis", "time", {"time": time, "v(xdut.rfp)": np.sin(time * 1e9)}),
             Plot("AC Analysis", "frequency", {"frequency": frequency, "v(ifp)": frequency * (1 - 2j)})]
    write_raw(tmp_path / "written.raw", plots, binary=binary)
    back = read_raw(tmp_path / "written.raw")
    assert [plot.name for plot in back] == ["Transient Analysis", "AC Analysis"]
    np.testing.assert_array_equal(vector(back[0], "v(xdut.rfp)"), np.sin(time * 1e9))
    np.testing.assert_array_equal(vector(back[1], "v(ifp)"), frequency * (1 - 2j))
