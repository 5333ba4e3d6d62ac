# ----------------------------------------------------------------------------
# cache.py  Result cache keyed by resolved deck text and commands
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shlex
from pathlib import Path


class CacheError(Exception):
    pass


INCLUDE = re.compile(r"^\s*\.(include|inc)\s+(.+?)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
SECTION_END = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


def _unquote(word):
    return shlex.split(word)[0] if word[:1] in "\"'" else word


def _section_lines(path, section):
    lines = []
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        if not inside:
            found = SECTION.match(line)
            if found and found.group(1).lower() == section.lower():
                inside = True
            continue
        if SECTION_END.match(line):
            return lines
        lines.append(line)
    raise CacheError(f"section {section} not found or not closed in {path}")


def resolved_digest(path, section=None, stack=()):
    """SHA-256 of a deck file with every .include and .lib replaced by the
    digest of what it reads, followed recursively."""
    path = Path(path).resolve()
    if not path.is_file():
        raise CacheError(f"{path} not found")
    if (path, section) in stack:
        raise CacheError(f"{path} includes itself")

    if section is None:
        lines = path.read_text(errors="replace").splitlines()
    else:
        lines = _section_lines(path, section)

    digest = hashlib.sha256()
    for line in lines:
        include = INCLUDE.match(line)
        library = LIBRARY.match(line)
        if include:
            target = path.parent / _unquote(include.group(2))
            line = "include " + resolved_digest(target, None, stack + ((path, section),))
        elif library:
            target = path.parent / _unquote(library.group(1))
            line = "lib " + resolved_digest(target, library.group(2), stack + ((path, section),))
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def key(parts):
    text = json.dumps(parts, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


# ----------------------------------------------------------------------------
# Store
# ----------------------------------------------------------------------------

# An entry that can't be read whole, with the fields that its kind needs, is
# damaged. It is run again, and its name goes into DAMAGE_LOG in the cache
# folder, which every worker appends to, so that the command can name it.
DAMAGE_LOG = "damaged.log"


def damage(value, fields):
    """None when value is an object holding every key of one of the field
    sets in fields; else the reason."""
    if not isinstance(value, dict):
        return f"holds a {type(value).__name__}, not an object"
    if not fields:
        return None if value else "is empty"
    missing = []
    for keys in fields:
        lacking = [key for key in keys if key not in value]
        if not lacking:
            return None
        missing.append(lacking)
    return "lacks " + " or ".join(", ".join(lacking) for lacking in missing)


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.json"

    def get(self, digest, fields=None):
        """The entry, or None when there is none or it is damaged; fields
        holds the field sets of which the entry's kind needs one."""
        path = self.path(digest)
        if not path.is_file():
            return None
        try:
            value = json.loads(path.read_bytes().decode("utf-8"))
            reason = damage(value, fields)
        except UnicodeDecodeError:
            reason = "is not UTF-8 text"
        except json.JSONDecodeError as error:
            reason = f"is not whole JSON ({error.msg} at line {error.lineno})"
        except OSError as error:
            reason = f"can't be read ({error.strerror})"
        if reason is None:
            return value
        self.note_damage(path, reason)
        return None

    def note_damage(self, path, reason):
        self.folder.mkdir(parents=True, exist_ok=True)
        line = f"{path.relative_to(self.folder)}\t{reason}\n".encode()
        descriptor = os.open(self.folder / DAMAGE_LOG, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
        try:
            os.write(descriptor, line)
        finally:
            os.close(descriptor)

    def put(self, digest, value):
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value, indent=1, sort_keys=True))
        os.replace(temporary, path)


def damage_mark(folder):
    """Where the damage log of a cache folder ends now."""
    log = Path(folder) / DAMAGE_LOG
    return log.stat().st_size if log.is_file() else 0


def damaged_since(folder, mark):
    """(entry, reason) of every damaged entry noted after mark."""
    log = Path(folder) / DAMAGE_LOG
    if not log.is_file():
        return []
    with open(log, "rb") as handle:
        handle.seek(mark)
        text = handle.read().decode("utf-8", errors="replace")
    found = []
    for line in text.splitlines():
        entry, _, reason = line.partition("\t")
        found.append((entry, reason))
    return found
