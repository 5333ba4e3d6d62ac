# ----------------------------------------------------------------------------
# files.py  Whole-file writes of libraries, reports and baselines
# ----------------------------------------------------------------------------

import os
from pathlib import Path


def _replace(path, write):
    """Call write on a temporary file beside path and rename it into place,
    so that an interrupt leaves the old file or the new one, never part."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def write_whole(path, text):
    """Write a text file whole or not at all."""
    return _replace(path, lambda temporary: temporary.write_text(text))


def save_figure(figure, path, **options):
    """Save a matplotlib figure as PNG whole or not at all."""
    return _replace(path, lambda temporary: figure.savefig(temporary, format="png", **options))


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
