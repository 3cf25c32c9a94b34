import functools
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(\s+\S+)?\s*$", re.I)


class CacheError(RuntimeError):
    pass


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


def _digest(path, stack):
    return hashlib.sha256(_expand(Path(path).read_text(errors="replace"),
                                  Path(path).parent, stack + (path,)).encode()).hexdigest()


@functools.lru_cache(maxsize=None)
def _kit_digest(path, stack):
    return _digest(path, stack)


@functools.lru_cache(maxsize=1)
def _kit_root():
    from .kit import pdk_root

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
        path = self._path(key)
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, key, value):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value))
        temporary.replace(path)
