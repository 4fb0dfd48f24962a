"""Figures printed as 'name = number' lines."""


def printed_figures(stdout):
    printed = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed
