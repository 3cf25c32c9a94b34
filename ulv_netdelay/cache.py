import functools
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import pdk_root

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?\s*$", re.I)


class CacheError(RuntimeError):
    pass


class NetlistError(CacheError):
    pass


# the dot commands that a project netlist may hold inside a subcircuit
SUBCIRCUIT_COMMANDS = (".model", ".param")


def check_netlist(path, text):
    """A project netlist that a deck includes holds subcircuits only: comments, .subckt, its elements, .model and
    .param lines and .ends. A control block, a shell or exec line, or any other line is refused, so an included
    file cannot run commands or change the deck."""
    inside = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and inside is None and len(words) >= 2:
            inside = number
        elif first == ".ends" and inside is not None:
            inside = None
        elif inside is not None and (first.startswith("+") or first in SUBCIRCUIT_COMMANDS
                                     or (first[0].isalpha() and first not in ("shell", "exec"))):
            continue
        else:
            where = "inside" if inside is not None else "outside"
            raise NetlistError(f"{path} line {number}: {line.strip()!r} is not part of a subcircuit definition "
                               f"({where} .subckt)")
    if inside is not None:
        raise NetlistError(f"{path} line {inside}: .subckt is never closed by .ends")


@functools.lru_cache(maxsize=1)
def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, check=False).stdout
    except FileNotFoundError as error:
        raise CacheError("ngspice not found on PATH") from error
    for line in output.splitlines():
        if "ngspice-" in line:
            return line.strip()
    raise CacheError(f"ngspice -v printed no version line: {output!r}")


def _file_digest(path, stack=()):
    """Digest of a file with its own includes expanded. Project files are read every time, because a coarse
    file clock can give an edited file its old modification time; the kit's files are read once a process."""
    path = str(Path(path).resolve())
    if path in stack:
        raise CacheError(f"include loop through {path}")
    if path.startswith(_kit_root()):
        return _kit_digest(path, stack)
    return _digest(path, stack)


def _digest(path, stack, project=True):
    text = Path(path).read_text(errors="replace")
    if project:
        check_netlist(path, text)
    return hashlib.sha256(_expand(text, Path(path).parent, stack + (path,)).encode()).hexdigest()


@functools.lru_cache(maxsize=None)
def _kit_digest(path, stack):
    return _digest(path, stack, project=False)


@functools.lru_cache(maxsize=1)
def _kit_root():
    return str(pdk_root().resolve()) + os.sep


def _expand(text, directory, stack=()):
    """The text with each reached file replaced by the digest of its own expansion."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(2).strip("'\""))
            if not target.is_absolute():
                target = directory / target
            if not target.is_file():
                raise CacheError(f"included file missing: {target}")
            section = (match.group(3) or "").strip()
            line = f".{match.group(1).lower()} sha256:{_file_digest(target, stack)} {section}"
        lines.append(line)
    return "\n".join(lines)


def deck_key(text, directory, spiceinit):
    digest = hashlib.sha256()
    digest.update(_expand(text, Path(directory)).encode())
    digest.update(b"\0spiceinit\0" + spiceinit.encode())
    digest.update(b"\0version\0" + ngspice_version().encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        """The stored results, or None. An entry that cannot be read is moved aside, so its deck runs again."""
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            value = json.loads(path.read_text())
            if not isinstance(value, dict) or "_stats" not in value:
                raise ValueError("not a result record")
            return value
        except (ValueError, UnicodeDecodeError) as error:
            aside = path.with_suffix(".unreadable")
            try:
                path.replace(aside)
            except FileNotFoundError:
                pass
            print(f"cache: {path} unreadable ({error}), moved to {aside.name} and run again", file=sys.stderr,
                  flush=True)
            return None

    def put(self, key, value):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value))
        temporary.replace(path)
