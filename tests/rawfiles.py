"""Hand-made ngspice ASCII raw files for the measurement tests."""


def ascii_raw(vectors: dict[str, list[float]]) -> str:
    """An ngspice ASCII raw file of one DC plot, the vectors in their given order."""
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: hand-made", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{float(vectors[names[0]][point])!r}")
        lines += [f"\t{float(vectors[name][point])!r}" for name in names[1:]]
    return "\n".join(lines) + "\n"
