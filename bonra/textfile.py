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
