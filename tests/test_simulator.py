import threading
import time

import pytest

from capsiro import simulator


def test_slots_default_to_one(monkeypatch):
    monkeypatch.delenv(simulator.VARIABLE, raising=False)
    assert simulator.slots() == 1
    monkeypatch.setenv(simulator.VARIABLE, "3")
    assert simulator.slots() == 3


@pytest.mark.parametrize("text", ["0", "-2", "two", ""])
def test_slots_refuse_a_bad_count(monkeypatch, text):
    monkeypatch.setenv(simulator.VARIABLE, text)
    with pytest.raises(ValueError):
        simulator.slots()


def test_runs_wait_for_a_free_slot(monkeypatch):
    monkeypatch.setattr(simulator, "SLOTS", threading.BoundedSemaphore(1))
    running, most = [0], [0]
    lock = threading.Lock()

    def fake(arguments, **options):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return arguments

    monkeypatch.setattr(simulator.subprocess, "run", fake)
    threads = [threading.Thread(target=simulator.run, args=(["ngspice"],)) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 1
