"""Records and printed figures shared by the tests of the post scripts."""
import numpy as np

# the supply of the synthetic records
VDD = 1.8


def write_wrdata(path, columns):
    """A table as ngspice's wrdata writes it with wr_vecnames and wr_singlescale."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments="")
    return path


def printed(capsys):
    """The 'name = value' lines that a post script printed."""
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
