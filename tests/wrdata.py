def write_wrdata(path, columns):
    """Table in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "".join(f"{name:<16s}" for name in names).rstrip()]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value:.12e} " for value in row).rstrip())
    path.write_text("\n".join(lines) + "\n")
