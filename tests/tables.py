"""The whitespace table that ngspice's wrdata writes, with a header line, for the tests' inputs."""


def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(repr(float(value)) for value in row) + "\n")
