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

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def path(self, digest):
        return self.folder / digest[:2] / f"{digest}.json"

    def get(self, digest):
        path = self.path(digest)
        if not path.is_file():
            return None
        try:
            return json.loads(path.read_text())
        except json.JSONDecodeError:
            return None

    def put(self, digest, value):
        path = self.path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(value, indent=1, sort_keys=True))
        os.replace(temporary, path)
