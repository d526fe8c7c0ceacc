"""ngspice runs in a folder of their own, with the kit's OSDI model loaded."""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from rxlane.corners import OSDI


class SimulationError(RuntimeError):
    pass


SPICEINIT = f"""set num_threads=1
osdi {OSDI}
"""

# ngspice on this kit can stop with exit code 0, so the log is read too
FATAL = re.compile(
    r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
    r"no such vector|could not find|simulation\(s\) aborted|fatal).*$")
HARMLESS = re.compile(r"(?i)(unrecognized parameter|warning)")


def run(deck_text, folder, name="deck", timeout=3600):
    """Run one deck; return the log text. Raise SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from exc
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [m.group(0) for m in FATAL.finditer(text) if not HARMLESS.search(m.group(0))]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:3]) or f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return text


# SHARED DECKS
# Benches at one corner run some identical decks (the lane and model benches
# characterise the same blocks). A deck's outputs are kept under the digest of
# everything that bears on the run, so the second bench to ask takes the first
# one's files. A bench that asks while the deck is running waits on its lock.
INCLUDE = re.compile(r"(?im)^\s*\.(?:include|inc|lib)\s+(\S+)")
COMPLETE = ".complete"
_digests = {}
_digest_lock = threading.Lock()


def file_digest(path):
    path = Path(path)
    try:
        stat = path.stat()
    except OSError:
        raise SimulationError(f"{path}: included file is missing") from None
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size)
    with _digest_lock:
        if key not in _digests:
            _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
        return _digests[key]


def deck_key(deck_text, version):
    """Digest of a deck's simulated lines, its included files and the simulator.
    Comment lines, the title among them, do not bear on the run and are left out."""
    lines = [line.rstrip() for line in deck_text.splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    digest = hashlib.sha256()
    for part in [SPICEINIT, version, *lines]:
        digest.update(part.encode())
        digest.update(b"\n")
    for included in INCLUDE.findall(deck_text):
        path = Path(included.strip("'\""))
        if not path.is_absolute():
            raise SimulationError(f"{included}: a shared deck may include absolute paths only")
        digest.update(f"{path}={file_digest(path)}\n".encode())
    return digest.hexdigest()


_version = None


def ngspice_version():
    global _version
    if _version is None:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        found = re.search(r"ngspice-\S+", result.stdout + result.stderr)
        if result.returncode != 0 or not found:
            raise SimulationError("ngspice -v printed no version")
        _version = found.group(0)
    return _version


def run_shared(deck_text, folder, name, store, timeout=3600):
    """run(), with the outputs kept in store and taken from there when the same
    deck has run before. Returns the log and whether the deck was simulated here."""
    folder = Path(folder)
    store = Path(store)
    key = deck_key(deck_text, ngspice_version())
    entry = store / key[:2] / key
    entry.parent.mkdir(parents=True, exist_ok=True)
    with open(entry.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / COMPLETE).is_file():
            log = entry / f"{name}.log"
            if not log.is_file():
                raise SimulationError(f"{entry}: stored deck has no {name}.log")
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(entry, folder, ignore=shutil.ignore_patterns(COMPLETE))
            return log.read_text(), False
        text = run(deck_text, folder, name, timeout)
        partial = entry.with_name(f"{key}.partial.{os.getpid()}")
        shutil.rmtree(partial, ignore_errors=True)
        shutil.copytree(folder, partial)
        (partial / COMPLETE).write_text(key + "\n")
        shutil.rmtree(entry, ignore_errors=True)
        partial.rename(entry)
        return text, True


def read_table(path):
    """Read a wrdata file: columns of time and value pairs, as one array."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no output written")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimulationError(f"{path}: output is empty")
    return data


def wrdata_columns(path, count):
    """wrdata writes x,y pairs for each vector: return x and the count y columns."""
    data = read_table(path)
    if data.shape[1] != 2 * count:
        raise SimulationError(
            f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]
