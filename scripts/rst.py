"""reStructuredText tables for the generated documents."""


def list_table(header, rows):
    """A list-table with one header row, every cell given as text."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for fields in [header] + rows:
        lines.append("   * - " + "\n     - ".join(str(field) for field in fields))
    return "\n".join(lines) + "\n"
