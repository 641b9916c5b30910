import subprocess

import pytest

from capsiro import chaindeck, ngspicelog

CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 401\n"
FALLBACKS = [
    "Warning: Dynamic gmin stepping failed",
    "Warning: True gmin stepping failed",
    "Warning: spice3 gmin stepping failed",
    "Warning: source stepping failed",
    "Note: Transient op started",
    "Error: Transient op failed, timestep too small",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
    "ngspice.c: simulation(s) aborted",
]


def test_clean_log_passes():
    assert ngspicelog.failure(CLEAN) is None


@pytest.mark.parametrize("message", FALLBACKS)
def test_each_fallback_fails(message):
    assert ngspicelog.failure(CLEAN + message + "\n") is not None


@pytest.mark.parametrize("message", FALLBACKS[:5])
def test_chain_decks_refuse_a_fallback(tmp_path, monkeypatch, message):
    decks = chaindeck.ChainDecks.__new__(chaindeck.ChainDecks)
    decks.work, decks.title = tmp_path, "test"

    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout=CLEAN + message + "\n", stderr="")

    monkeypatch.setattr(chaindeck.simulator.subprocess, "run", fake_run)
    with pytest.raises(chaindeck.BenchError, match="ngspice failed"):
        decks.run("op", "* body", "op")
    monkeypatch.setattr(chaindeck.simulator.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, stdout=CLEAN, stderr=""))
    assert decks.run("op", "* body", "op") == CLEAN
