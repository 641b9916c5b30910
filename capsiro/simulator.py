import os
import subprocess
import threading

# signoff run already keeps every core busy with benches, so a bench runs one simulation at a time.
# More at once only oversubscribes the machine and inflates every run's processor time. For a
# single bench at one corner, CAPSIRO_SIMULATIONS=3 lets its decks run side by side.
VARIABLE = "CAPSIRO_SIMULATIONS"


def slots():
    text = os.environ.get(VARIABLE, "1")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{VARIABLE} is {text!r}, not a whole number") from None
    if count < 1:
        raise ValueError(f"{VARIABLE} is {count}, fewer than one")
    return count


SLOTS = threading.BoundedSemaphore(slots())


def run(arguments, **options):
    """subprocess.run for a simulator or compiler, with at most SLOTS of them running in this bench."""
    with SLOTS:
        return subprocess.run(arguments, **options)
