"""Checked reading of simulator output."""

import os


def read_text(path, error, unit):
    """Return the whole text of path, or raise error when it is missing, empty or cut."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path}: cannot read it ({problem})") from problem
    if not text.strip():
        raise error(f"{path}: file is empty")

    # Refuse text without a final newline, because a cut inside the last number still parses
    if not text.endswith("\n"):
        raise error(f"{path}: file ends inside a {unit}")
    return text


def run_file(path, name, error):
    """Return path, or the file name in the signoff run folder when no path is given."""
    if path is not None:
        return path
    if not os.environ.get("SIGNOFF_DIR"):
        raise error("no file given and SIGNOFF_DIR is not set")
    return os.path.join(os.environ["SIGNOFF_DIR"], name)
