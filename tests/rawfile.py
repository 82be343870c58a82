import numpy as np


def write(path, columns, complex_values=False, plotname="Transient Analysis", cut=0, values_text=None):
    """Write columns {name: array} as an ngspice binary raw file (the first column is the scale)."""
    names = list(columns)
    points = len(columns[names[0]])
    kind = "complex" if complex_values else "real"
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", f"Flags: {kind}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if values_text is not None:
        data = ("\n".join(lines) + "\nValues:\n" + values_text).encode()
    else:
        table = np.stack([np.asarray(columns[name], dtype=complex if complex_values else float) for name in names], axis=1)
        if complex_values:
            table = np.stack([table.real, table.imag], axis=2)
        body = table.astype("<f8").tobytes()
        data = ("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut]
    with open(path, "wb") as handle:
        handle.write(data)
