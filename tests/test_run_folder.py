"""Every command bench reads and writes inside its own run folder, apart from the project's sources."""

import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "capsiro.toml"
CELLS = ("coil", "rf_pad", "lna", "balun", "mixer_core", "mixer_load", "lo_buffer", "bias")
SOURCES = ("capsiro", "circuits", "model", "benches")
WRITE_FLAGS = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_APPEND | os.O_TRUNC

ACCESSES = []
WATCHING = []


def audit(event, arguments):
    if not WATCHING:
        return
    if event == "open" and isinstance(arguments[0], (str, bytes, os.PathLike)):
        path, mode, flags = arguments
        writing = bool(flags & WRITE_FLAGS) or (mode is not None and any(letter in mode for letter in "wax+"))
        ACCESSES.append(("write" if writing else "read", os.fsdecode(path)))
    elif event in ("os.mkdir", "os.rename", "os.replace", "os.remove", "os.rmdir", "shutil.rmtree"):
        ACCESSES.append(("write", os.fsdecode(arguments[0])))


sys.addaudithook(audit)


def command_benches():
    benches = tomllib.loads(CONFIG.read_text())["bench"]
    return [(bench["name"], shlex.split(bench["command"])) for bench in benches if "command" in bench]


def inside(path, folder):
    return Path(path).resolve().is_relative_to(folder.resolve())


def allowed_read(path, work):
    places = [work] + [ROOT / name for name in SOURCES] + [Path(sys.prefix), Path(sys.base_prefix)]
    resolved = Path(path).resolve()
    return any(resolved.is_relative_to(place.resolve()) for place in places) or str(resolved).startswith(
        ("/usr/", "/dev/", "/proc/", "/etc/", "/sys/"))


@pytest.mark.parametrize("name,command", command_benches(), ids=[name for name, _ in command_benches()])
def test_bench_stays_in_its_run_folder(name, command, tmp_path, monkeypatch):
    assert command[:2] == [".venv/bin/python", "-m"], f"{name} is not a module of the project"
    module, argv = command[2], command[3:]

    work = tmp_path / "run"
    work.mkdir()
    (work / "header.spice").write_text("* tt_027C_1v80\n.param vdd=1.8\n")
    (work / "cells.spice").write_text("\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS))
    for variable, value in {"SIGNOFF_DIR": work, "SIGNOFF_HEADER": work / "header.spice",
                            "SIGNOFF_NETLIST": work / "cells.spice", "SIGNOFF_CORNER": "tt_027C_1v80",
                            "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}.items():
        monkeypatch.setenv(variable, str(value))
    monkeypatch.chdir(ROOT)

    # every simulator or compiler call fails at once, after its folder is noted
    calls = []

    def refused(arguments, cwd=None, **_):
        calls.append(Path(cwd or os.getcwd()))
        return subprocess.CompletedProcess(arguments, 1, "", "refused by the test")

    monkeypatch.setattr(subprocess, "run", refused)
    monkeypatch.setattr(sys, "argv", [module] + argv)
    bench = __import__(module, fromlist=["main"])

    ACCESSES.clear()
    WATCHING.append(True)
    try:
        bench.main(argv) if bench.main.__code__.co_argcount else bench.main()
    except (Exception, SystemExit):
        pass
    finally:
        WATCHING.clear()

    assert calls, f"{name} reached no simulation"
    assert all(inside(folder, work) for folder in calls), f"{name} ran a simulation outside {work}: {calls}"
    written = [path for kind, path in ACCESSES if kind == "write" and not inside(path, work) and path != os.devnull]
    assert not written, f"{name} wrote outside its run folder: {written}"
    read = [path for kind, path in ACCESSES if kind == "read" and not allowed_read(path, work)]
    assert not read, f"{name} read outside its run folder and the sources: {read}"


def test_a_cache_outside_the_run_folder_is_caught(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    work = tmp_path / "run"
    work.mkdir()
    ACCESSES.clear()
    WATCHING.append(True)
    try:
        (tmp_path / "build" / "shared").mkdir(parents=True)
        (tmp_path / "build" / "shared" / "figures.json").write_text("{}")
    finally:
        WATCHING.clear()
    written = [path for kind, path in ACCESSES if kind == "write" and not inside(path, work)]
    assert len(written) >= 2
