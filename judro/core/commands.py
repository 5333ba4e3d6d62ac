# ----------------------------------------------------------------------------
# commands.py  Command helpers that every stage shares, and judro extract
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from judro.core import config as config_module
from judro.core import deck, extract
from judro.core.text import read_text


def cells_named(config, names):
    if names:
        return [config.cell(name) for name in names]
    return [cell for cell in config.cells if cell.ring]


def corners_named(config, names):
    if names:
        return [config.corner(name) for name in names]
    return list(config.ring_corners())


def signoff_variable(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"judro: {name} is not set; this command runs under signoff")
    return value


def signoff_files(command):
    """The header, netlist and run folder that signoff gives a bench."""
    header = Path(signoff_variable("SIGNOFF_HEADER"))
    netlist = Path(signoff_variable("SIGNOFF_NETLIST"))
    folder = Path(signoff_variable("SIGNOFF_DIR"))
    for what, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path.is_file():
            raise SystemExit(f"judro {command}: {path} not found")
        read_text(path, what, config_module.ConfigError)
    return header, netlist, folder


def git_commit(root):
    found = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if found.returncode or dirty.returncode:
        raise SystemExit(f"judro: git cannot name the commit of {root}")
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def git_commit_or_copy(root):
    """The commit with the files changed since, or a plain statement for a
    copy outside git, such as the copy that signoff plants a fault in."""
    try:
        commit = git_commit(root)
    except SystemExit:
        return "a copy outside git"
    changed = subprocess.run(["git", "-C", str(root), "diff", "--name-only", "HEAD"], capture_output=True, text=True)
    files = changed.stdout.split()
    if not files:
        return "commit " + commit
    return "commit " + commit.split()[0] + " with uncommitted changes to " + ", ".join(files)


def replacements(config, paths, cells=None):
    """Cell name to replacement netlist for the cells that a run measures
    (default: every cell of judro.toml). A file that replaces none of them,
    or a cell that two files replace, is an error, because the committed
    netlist or the other file would run unannounced."""
    measured = list(cells) if cells is not None else [cell.name for cell in config.cells]
    measuring = "the run measures" if cells is not None else "judro.toml lists"
    netlists, sources = {}, {}
    for path in paths:
        try:
            subcircuits = list(deck.Netlists([path]))
        except deck.BenchError as error:
            raise config_module.ConfigError(f"--netlist: {error}") from None
        if not subcircuits:
            empty = " (the file is empty)" if Path(path).stat().st_size == 0 else ""
            raise config_module.ConfigError(f"--netlist {path}: holds no .subckt line{empty}")
        found = [name for name in subcircuits if name in measured]
        if not found:
            raise config_module.ConfigError(
                f"--netlist {path}: replaces no cell of the run; it holds the subcircuits "
                f"{_listed(subcircuits)}, and {measuring} {_listed(measured)}")
        for name in found:
            resolved = str(Path(path).resolve())
            if netlists.get(name, resolved) != resolved:
                raise config_module.ConfigError(f"--netlist {sources[name]} and --netlist {path} both replace {name}")
            sources[name] = path
            netlists[name] = resolved
    return netlists


def _listed(names, shown=8):
    names = list(names)
    if len(names) <= shown:
        return ", ".join(names)
    return ", ".join(names[:shown]) + f" and {len(names) - shown} more"


# ----------------------------------------------------------------------------
# extract
# ----------------------------------------------------------------------------

def command_extract(arguments):
    config = config_module.load(arguments.root)
    cells = [cell.name for cell in config.cells]
    work = config.root / "build" / "mag"
    differences = extract.extract(config, cells, config.root / "netlists" / "extracted", work,
                                  check=arguments.check)
    if arguments.check:
        for difference in differences:
            print(difference)
        if differences:
            print(f"extraction differs from the committed netlists in {len(differences)} cells")
            return 1
        print(f"extraction of {len(cells)} cells equals the committed netlists")
    else:
        print(f"extracted {len(cells)} cells into netlists/extracted/")
    return 0
