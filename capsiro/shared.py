"""Figures computed once for each set of inputs and read by every bench that needs them.

The model benches of one corner and seed sweep the same decks, and the drive benches hold their
runs to the chain bench's run at 0 dBm of LO. The first bench to start computes under a lock, and
the others wait and read its figures. The key holds the decks' inputs: the corner's header, the
cells, the top, the project's Python sources, the supply, the seed and the run's own settings.
"""

import fcntl
import hashlib
import json
import os
import sys
from pathlib import Path

FOLDER = Path("build") / "shared"


class SharedError(RuntimeError):
    pass


def spice_text(path):
    # comment lines are left out: signoff names the bench in the netlist's first line
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.startswith("*"))


TOP = Path("circuits") / "capsiro_i.spice"


def inputs_key(root, header, netlist, settings):
    """Hash of the corner's header, the cells and the top, the project's sources, the settings and the seed."""
    digest = hashlib.sha256()
    for path in (header, netlist, Path(root) / TOP):
        digest.update(Path(path).name.encode() + b"\0" + spice_text(path).encode() + b"\0")
    for path in sorted((Path(root) / "capsiro").glob("*.py")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    digest.update(repr(sorted(settings.items())).encode())
    digest.update(os.environ.get("SIGNOFF_SEED", "").encode())
    return digest.hexdigest()[:24]


def once(root, kind, key, names, compute, work):
    """compute() once for this key; every caller gets its figures, and its folder says where they came from."""
    folder = Path(root) / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / f"{kind}_{key}.json"
    note = Path(work) / f"{kind}_source.txt"
    with open(folder / f"{kind}_{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            record = json.loads(stored.read_text())
            missing = [name for name in names if name not in record["figures"]]
            if missing:
                raise SharedError(f"{stored} holds no value for {', '.join(missing)}")
            message = f"{kind} figures read from {stored}, computed in {record['computed_in']}"
            note.write_text(message + "\n")
            print(message, file=sys.stderr)
            return {name: float(record["figures"][name]) for name in names}
        figures = compute()
        missing = [name for name in names if name not in figures]
        if missing:
            raise SharedError(f"the {kind} run gave no value for {', '.join(missing)}")
        figures = {name: float(figures[name]) for name in names}
        scratch = stored.with_suffix(".tmp")
        scratch.write_text(json.dumps({"computed_in": str(work), "figures": figures}, indent=1))
        scratch.replace(stored)
        note.write_text(f"{kind} figures computed here, stored in {stored}\n")
        return figures
