"""Tables in the layout that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""


def write_table(path, columns):
    """Write a header of column names, then one row a point."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
