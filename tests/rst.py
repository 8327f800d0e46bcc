def list_rows(text):
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * -"):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
        else:
            current = None
    return rows
