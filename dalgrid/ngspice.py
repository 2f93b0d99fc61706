"""ngspice runs of the project's own studies: the kit's .spiceinit beside the deck, one thread."""

import math
import os
import shutil
import subprocess
from pathlib import Path


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run(folder, deck_text, name, error=RuntimeError):
    """Write the deck into folder, run it and return the log's path; anything amiss raises error."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on the PATH")
    spiceinit = kit() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise error(f"no {spiceinit}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    (folder / name).write_text(deck_text)

    environment = dict(os.environ, PDK_ROOT=str(kit().parent), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment, capture_output=True, text=True)
    log = folder / Path(name).with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"ngspice stopped with status {result.returncode}, see {log}")
    return log


def read_values(path, names, error=RuntimeError):
    """{name: float} of the `name = value` lines that ngspice printed, every name present and
    finite. Names are matched without regard to case, as ngspice prints them in lower case."""
    path = Path(path)
    if not path.is_file():
        raise error(f"ngspice wrote no {path}")
    values = {}
    for count, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise error(f"{path}:{count}: cannot read {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise error(f"{path}:{count}: cannot read {line!r}") from None
        if not math.isfinite(value):
            raise error(f"{path}:{count}: {words[0]} is {words[2]}")
        values[words[0].lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise error(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}
