"""reStructuredText pieces of the pages: headings and list tables."""


def heading(title, mark):
    return [title, mark * len(title), ""]


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {item}".rstrip() for item in row[1:]]
    return lines + [""]
