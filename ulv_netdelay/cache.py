import functools
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

from .kit import pdk_root


class CacheError(RuntimeError):
    pass


class NetlistError(CacheError):
    pass


# the dot commands that a project netlist may hold inside a subcircuit
SUBCIRCUIT_COMMANDS = (".model", ".param")


def ngspice_lines(text):
    """The lines of a file as ngspice reads them: split at line feeds only, every carriage return dropped."""
    return text.replace("\r", "").split("\n")


def check_netlist(path, text):
    """A project netlist that a deck includes holds subcircuits only: comments, .subckt, its elements, .model and
    .param lines and .ends. A control block, a shell or exec line, or any other line is refused, so an included
    file cannot run commands or change the deck."""
    inside = None
    for number, line in enumerate(ngspice_lines(text), 1):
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


# blanks inside a line, as C's isspace() has them
BLANKS = " \t\v\f"
QUOTES = "'\""


def _word_end(line, start, stops):
    end = start
    while end < len(line) and line[end] not in stops:
        end += 1
    return end


def included_file(line):
    """The span of the file name that a line makes ngspice read, or None.

    ngspice skips the spaces and tabs that open a line (versions after 46 a byte order mark too), and reads a file
    for every line that then starts with .inc in any case (.include, .inc, .incpslt) or with .lib followed by a
    file and a section. A .lib with one word opens a section."""
    start = len(line) - len(line.lstrip(" \t"))
    if line.startswith("\ufeff", start):
        start += 1
    keyword = line[start:start + 4].lower()
    if keyword not in (".inc", ".lib"):
        return None
    position = _word_end(line, start, BLANKS)
    if keyword == ".inc":
        while position < len(line) and line[position] in BLANKS:
            position += 1
        if position == len(line):
            return None
        if line[position] in QUOTES:
            end = line.find(line[position], position + 1)
            return position, len(line) if end < 0 else end + 1
        return position, _word_end(line, position, BLANKS)
    while position < len(line) and line[position] in BLANKS + QUOTES:
        position += 1
    end = _word_end(line, position, BLANKS + QUOTES)
    section = end
    while section < len(line) and line[section] in BLANKS + QUOTES:
        section += 1
    return (position, end) if end > position and section < len(line) else None


def _read(path):
    # bytes that are not UTF-8 stay distinct, so two files that differ anywhere never share a digest
    return Path(path).read_bytes().decode("utf-8", errors="surrogateescape")


def _file_digest(path, stack=(), kit=False):
    """Digest of a file with its own includes expanded. Project files are read every time, because a coarse
    file clock can give an edited file its old modification time; the kit's files are read once a process. A file
    that a kit file includes is the kit's too."""
    path = Path(path)
    real = str(path.resolve())
    if real in stack:
        raise CacheError(f"include loop through {path}")
    if kit or _in_kit(path):
        return _kit_digest(str(path), stack + (real,))
    return _digest(path, stack + (real,), project=True)


def _in_kit(path):
    """A file named below the kit's folder, or one that lies there once links are followed. The name is taken as
    written too, so a kit reached through links (cp -rs) is still the kit."""
    named, real = _kit_roots(str(pdk_root()))
    return os.path.abspath(path).startswith(named) or str(Path(path).resolve()).startswith(real)


@functools.lru_cache(maxsize=None)
def _kit_roots(root):
    return os.path.abspath(root) + os.sep, str(Path(root).resolve()) + os.sep


def _digest(path, stack, project=True):
    text = _read(path)
    if project:
        check_netlist(path, text)
    return hashlib.sha256(_expand(text, Path(path).parent, stack, kit=not project).encode(
        errors="surrogateescape")).hexdigest()


@functools.lru_cache(maxsize=None)
def _kit_digest(path, stack):
    return _digest(path, stack, project=False)


def _expand(text, directory, stack=(), kit=False):
    """The text as ngspice reads it, with the name of each file it reads replaced by the digest of that file's own
    expansion, so a deck keys the same wherever the project and the kit lie."""
    lines = ngspice_lines(text)
    for number, line in enumerate(lines):
        span = included_file(line)
        if span is None:
            continue
        start, end = span
        name = line[start:end].strip(QUOTES)
        target = Path(name)
        if not target.is_absolute():
            target = directory / target
        if not target.is_file():
            raise CacheError(f"included file missing: {target}")
        lines[number] = f"{line[:start]}sha256:{_file_digest(target, stack, kit)}{line[end:]}"
    return "\n".join(lines)


def text_digest(text, directory):
    """Digest of a text with every file it reads, followed to the end."""
    return hashlib.sha256(_expand(text, Path(directory)).encode(errors="surrogateescape")).hexdigest()


def deck_key(text, directory, spiceinit):
    digest = hashlib.sha256()
    digest.update(_expand(text, Path(directory)).encode(errors="surrogateescape"))
    digest.update(b"\0spiceinit\0" + spiceinit.encode())
    digest.update(b"\0version\0" + ngspice_version().encode())
    return digest.hexdigest()


def content_digest(results):
    return hashlib.sha256(json.dumps(results, sort_keys=True).encode()).hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        """The stored results, or None. An entry that cannot be read, or whose content no longer matches the
        digest stored with it, is moved aside, so its deck runs again."""
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
            if (not isinstance(entry, dict) or set(entry) != {"sha256", "results"}
                    or not isinstance(entry["results"], dict) or "_stats" not in entry["results"]):
                raise ValueError("not a result record")
            if content_digest(entry["results"]) != entry["sha256"]:
                raise ValueError("edited, its content does not match its digest")
            return entry["results"]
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
        temporary.write_text(json.dumps({"sha256": content_digest(value), "results": value}))
        temporary.replace(path)
