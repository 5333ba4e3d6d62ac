# ----------------------------------------------------------------------------
# text.py  Text files that a command reads, checked as text
# ----------------------------------------------------------------------------

from pathlib import Path


def read_text(path, what, error):
    """The text of a file that must be UTF-8 text. A file that can't be read,
    or that holds a NUL byte or a byte sequence that is not UTF-8, raises
    error with what (such as "netlist"), the path and the reason."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as failure:
        raise error(f"{what} {path} can't be read: {failure.strerror or failure}") from None

    # A NUL decodes as UTF-8, so it is looked for first
    nul = data.find(b"\0")
    if nul >= 0:
        raise error(f"{what} {path} is not a text file: a NUL byte at offset {nul}")
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as failure:
        raise error(f"{what} {path} is not a text file: byte 0x{data[failure.start]:02x} at offset "
                    f"{failure.start} is not UTF-8") from None

    # Line ends as Path.read_text gives them
    return text.replace("\r\n", "\n").replace("\r", "\n")
