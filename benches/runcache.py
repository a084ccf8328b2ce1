import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

# A run folder holds every input of its ngspice run but the kit's files, which
# it names by absolute path. Two folders whose decks reach the same subcircuits
# with the same stimulus give the same waveforms, so one CI run simulates each
# of them once: the loop and model benches share their block runs at a corner,
# and a planted fault reruns only the decks that reach the patched cell. The
# key leaves out comment lines and the subcircuits that no deck line reaches.
# The cache lives as long as the folder that TETVANE_RUN_CACHE names; without
# it every run is simulated.
VARIABLE = "TETVANE_RUN_CACHE"
NAMED = re.compile(r"^\s*(?:\.include|\.inc|\.lib|osdi)\s+\"?(/[^\s\"]+)", re.IGNORECASE | re.MULTILINE)
RELATIVE = re.compile(r"^\s*(?:\.include|\.inc|\.lib)\s+\"?([^/\s\"][^\s\"]*)", re.IGNORECASE | re.MULTILINE)
DONE = ".done"

_digests = {}
_version = []
_lock = threading.Lock()


def root():
    folder = os.environ.get(VARIABLE)
    return Path(folder) if folder else None


def file_digest(path):
    """SHA-256 of a file, with the absolute files its text names folded in."""
    status = path.stat()
    mark = (str(path), status.st_size, status.st_mtime_ns)
    with _lock:
        if mark in _digests:
            return _digests[mark]
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    if path.suffix != ".osdi":
        for named in NAMED.findall(data.decode(errors="replace")):
            digest.update(f"{named}\0{file_digest(Path(named))}\0".encode())
    with _lock:
        _digests[mark] = digest.hexdigest()
    return _digests[mark]


def simulator_version():
    with _lock:
        if not _version:
            _version.append(subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout)
        return _version[0]


def netlist_lines(text):
    """A file's lines with continuations joined and comment lines left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_of(line):
    """The subcircuit that an X line places."""
    words = []
    for word in line.split()[1:]:
        if word.lower() == "params:":
            break
        if "=" not in word:
            words.append(word)
    return words[-1].lower() if words else None


def split_netlist(files):
    """Top-level lines of each file, and every subcircuit's definitions; None for a netlist this cannot
    follow (a nested subcircuit)."""
    tops, cells = {}, {}
    for name, text in files.items():
        top, inside = [], None
        for line in netlist_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                if inside is not None:
                    return None
                inside = [line]
            elif inside is not None:
                inside.append(line)
                if word == ".ends":
                    cells.setdefault(inside[0].split()[1].lower(), []).append(inside)
                    inside = None
            else:
                top.append(line)
        if inside is not None:
            return None
        tops[name] = top
    return tops, cells


def reached(tops, cells):
    """Names of the subcircuits that the top-level lines reach; None when a line places an unknown one."""
    found, waiting = set(), [line for top in tops.values() for line in top]
    while waiting:
        line = waiting.pop()
        if not line.lower().startswith("x"):
            continue
        name = instance_of(line)
        if name not in cells:
            return None
        if name not in found:
            found.add(name)
            waiting += [inner for definition in cells[name] for inner in definition[1:]]
    return found


def key(folder, leave_out=()):
    """The cache key of a run folder's inputs, or None when there is no cache."""
    if root() is None:
        return None
    files = {path.name: path.read_text(errors="replace") for path in sorted(folder.iterdir())
             if path.is_file() and path.name not in leave_out}
    digest = hashlib.sha256(simulator_version().encode())
    for named in sorted({named for text in files.values() for named in NAMED.findall(text)}):
        digest.update(f"{named}\0{file_digest(Path(named))}\0".encode())
    for named in sorted({named for text in files.values() for named in RELATIVE.findall(text)} - set(files)):
        digest.update(f"{named}\0{file_digest((folder / named).resolve())}\0".encode())
    split = split_netlist(files)
    names = reached(*split) if split else None
    if names is None:
        for name, text in files.items():
            digest.update(f"{name}\0{text}\0".encode())
        return "whole-" + digest.hexdigest()
    tops, cells = split
    for name, top in tops.items():
        digest.update(("file " + name + "\n" + "\n".join(top) + "\n").encode())
    for name in sorted(names):
        for definition in cells[name]:
            digest.update(("\n".join(definition) + "\n").encode())
    return digest.hexdigest()


def fetch(cache_key, folder, outputs):
    """Copy a stored run's files into the folder; False when there is none."""
    if cache_key is None:
        return False
    entry = root() / cache_key
    if not (entry / DONE).is_file():
        return False
    names = [path.name for path in entry.iterdir() if path.name != DONE]
    if not set(outputs) <= set(names):
        return False
    for name in names:
        shutil.copyfile(entry / name, folder / name)
    with open(folder / "ngspice.log", "a") as log:
        log.write(f"\nNot simulated again: the same inputs ran earlier in this CI run (run cache {cache_key}).\n")
    return True


def store(cache_key, folder, names):
    """Keep a finished run's files under its key."""
    if cache_key is None:
        return
    base = root()
    base.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=base, prefix=".staging"))
    for name in names:
        shutil.copyfile(folder / name, staging / name)
    (staging / DONE).write_text("")
    try:
        staging.rename(base / cache_key)
    except OSError:
        # another bench stored the same run first
        shutil.rmtree(staging)
