# ----------------------------------------------------------------------------
# files.py  Whole-file writes, run folders and write checks
# ----------------------------------------------------------------------------

import os
import tempfile
from pathlib import Path


class WriteError(OSError):
    """A file or folder that can't be written, named with the reason."""


def _blocked(path, error, folder=True):
    """WriteError naming path and why it can't be written. A file in the
    way of a folder is named, because the bare reason ("Not a directory")
    would not say which."""
    path = Path(path)
    places = ([path] if folder else []) + list(path.parents)
    for place in places:
        if place.exists() and not place.is_dir():
            where = "it is" if place == path else f"{place} is"
            return WriteError(f"{path} can't be written: {where} a file, not a folder")
    return WriteError(f"{path} can't be written: {error.strerror or error}")


def _replace(path, write):
    """Call write on a temporary file beside path and rename it into place,
    so that an interrupt leaves the old file or the new one, never part."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, path)
    except WriteError:
        raise
    except OSError as error:
        raise _blocked(path, error, folder=False) from error
    finally:
        # Under a file there is no temporary to remove
        try:
            temporary.unlink(missing_ok=True)
        except NotADirectoryError:
            pass
    return path


def write_whole(path, text):
    """Write a text file whole or not at all."""
    return _replace(path, lambda temporary: temporary.write_text(text))


def save_figure(figure, path, **options):
    """Save a matplotlib figure as PNG whole or not at all."""
    return _replace(path, lambda temporary: figure.savefig(temporary, format="png", **options))


# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------

def _probe(folder):
    folder.mkdir(parents=True, exist_ok=True)
    descriptor, probe = tempfile.mkstemp(prefix=".write-check-", dir=folder)
    os.close(descriptor)
    os.unlink(probe)


def writable_folder(path):
    """Make the folder if it is missing, and write a file in it and remove
    it, so that a command can refuse the folder before its runs. The write
    itself is the test, because a read-only mount or a full disk shows in no
    mode bits, and root passes them all."""
    path = Path(path)
    try:
        _probe(path)
    except OSError as error:
        raise _blocked(path, error) from None
    return path


def writable_file(path):
    """Refuse a file that write_whole could not replace, because its folder
    can't be written or the path is a folder. The file is not touched."""
    path = Path(path)
    if path.is_dir():
        raise WriteError(f"{path} can't be written: it is a folder")
    try:
        _probe(path.parent)
    except OSError as error:
        raise _blocked(path, error, folder=False) from None
    return path


def new_folder(parent, name):
    """A new folder in parent named NAME-XXXXXXXX, which no other process
    is given."""
    parent = Path(parent)
    try:
        parent.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=f"{name}-", dir=parent))
    except OSError as error:
        raise _blocked(parent, error) from None


def run_folder(root, name):
    """A new folder under build/runs of root for the deck and the ngspice
    log of one worker."""
    return new_folder(Path(root) / "build" / "runs", name)


def writable(root, cache=None, folders=(), files=()):
    """Refuse, before any run, a command whose output files or folders, run
    folders or cache (build/cache of root unless given) can't be written. A
    file of None is skipped."""
    root = Path(root)
    for path in files:
        if path is not None:
            writable_file(path)
    for folder in [*folders, root / "build" / "runs", Path(cache) if cache else root / "build" / "cache"]:
        writable_folder(folder)


# ----------------------------------------------------------------------------
# Deck templates
# ----------------------------------------------------------------------------

class TemplateError(Exception):
    pass


def fill_template(path, **fields):
    """The text of a deck template with its ${name} placeholders filled. A
    placeholder without a field, a field without a placeholder and a stray
    $ each fail with the template and the name."""
    import string

    from judro.core.text import read_text

    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"deck template {path} not found")
    template = string.Template(read_text(path, "deck template", TemplateError))
    if not template.is_valid():
        bad = next(match for match in template.pattern.finditer(template.template) if match.group("invalid") is not None)
        line = template.template.count("\n", 0, bad.start()) + 1
        raise TemplateError(f"deck template {path} line {line}: a $ that starts no placeholder")
    used = template.get_identifiers()
    unknown = [name for name in used if name not in fields]
    if unknown:
        raise TemplateError(f"deck template {path} has placeholders that no field fills: "
                            + ", ".join(f"${{{name}}}" for name in unknown))
    unused = [name for name in fields if name not in used]
    if unused:
        raise TemplateError(f"deck template {path} lacks the placeholders "
                            + ", ".join(f"${{{name}}}" for name in unused))
    return template.substitute(fields)
