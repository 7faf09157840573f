import numpy as np

KINDS = {"frequency": "frequency", "time": "time"}


def write_raw(path, plotname, vectors, is_complex=False):
    """Write one plot as ngspice writes it in binary; a shorter vector, such as a scalar made by
    let, is padded with zeros and marked with dims=length."""
    dtype = "<c16" if is_complex else "<f8"
    names = list(vectors)
    columns = [np.atleast_1d(np.asarray(vectors[name])) for name in names]
    points = max(column.size for column in columns)
    data = np.zeros((points, len(names)), dtype=dtype)
    for index, column in enumerate(columns):
        data[:column.size, index] = column

    lines = [
        "Title: synthetic record",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, (name, column) in enumerate(zip(names, columns)):
        dims = f" dims={column.size}" if column.size < points else ""
        lines.append(f"\t{index}\t{name}\t{KINDS.get(name, 'voltage')}{dims}")
    lines.append("Binary:")
    with open(path, "wb") as stream:
        stream.write(("\n".join(lines) + "\n").encode())
        stream.write(data.tobytes())


def operating_point(common_mode, reference=1.2, supply=3.3):
    """The operating point an open-loop run writes beside its response: inputs at the common mode, OUT at REF."""
    return {"dc_ap": common_mode, "dc_am": common_mode, "dc_out": reference,
            "dc_shunt": (11 * common_mode - reference) / 10, "dc_ref": reference, "dc_vdd": supply}
