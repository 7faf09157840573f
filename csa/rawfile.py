import numpy as np


class RawFileError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


class Plot:
    def __init__(self, path, title, name, is_complex, names, types, lengths, data):
        self.path = path
        self.title = title
        self.name = name
        self.is_complex = is_complex
        self.names = names
        self.types = types
        self.lengths = lengths
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def column(self, name):
        # ngspice writes node voltages as v(node); asking for the bare node name finds them
        for candidate in (name, f"v({name})"):
            for index, known in enumerate(self.names):
                if known.lower() == candidate.lower():
                    return index
        listed = ", ".join(self.names)
        raise RawFileError(self.path, f"plot '{self.name}' has no vector '{name}' (it has {listed})")

    def vector(self, name):
        index = self.column(name)
        return self.data[:self.lengths[index], index]

    def real_vector(self, name):
        values = self.vector(name)
        if not self.is_complex:
            return values
        scale = np.max(np.abs(values.real), initial=0.0)
        if np.any(np.abs(values.imag) > 1e-12 * scale + 1e-300):
            raise RawFileError(self.path, f"vector '{name}' of plot '{self.name}' is complex, a real one is expected")
        return values.real.copy()


def read(path):
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not content.strip():
        raise RawFileError(path, "is empty")

    plots = []
    offset = 0
    while offset < len(content):
        plot, offset = _read_plot(path, content, offset, len(plots) + 1)
        plots.append(plot)
        while offset < len(content) and content[offset:offset + 1] in b"\r\n \t":
            offset += 1
    return plots


def read_one(path, analysis):
    plots = read(path)
    if len(plots) != 1:
        raise RawFileError(path, f"holds {len(plots)} plots, one is expected")
    plot = plots[0]
    if not plot.name.lower().startswith(analysis.lower()):
        raise RawFileError(path, f"holds a plot '{plot.name}', an {analysis} plot is expected")
    return plot


def _read_plot(path, content, offset, number):
    header = {}
    variables = []
    where = f"plot {number}"

    # header
    first = True
    while True:
        line, offset = _next_line(content, offset)
        if line is None:
            raise RawFileError(path, f"{where}: header ends before its data")
        text = line.decode("latin-1").rstrip("\r")
        if first and not text.startswith("Title:"):
            raise RawFileError(path, f"{where}: header starts with '{text[:40]}', not 'Title:'")
        first = False
        if text in ("Binary:", "Values:"):
            data_format = text[:-1].lower()
            break
        if text == "Variables:":
            count = _header_count(path, where, header, "No. Variables")
            for index in range(count):
                line, offset = _next_line(content, offset)
                if line is None:
                    raise RawFileError(path, f"{where}: variable list ends after {index} of {count}")
                variables.append(_variable(path, where, index, line.decode("latin-1"), header))
            continue
        key, colon, value = text.partition(":")
        if not colon or not key.strip():
            raise RawFileError(path, f"{where}: garbled header line '{text[:60]}'")
        header[key.strip()] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise RawFileError(path, f"{where}: header has no '{key}:' line")
    count = _header_count(path, where, header, "No. Variables")
    points = _header_count(path, where, header, "No. Points")
    if count < 1 or len(variables) != count:
        raise RawFileError(path, f"{where}: header lists {len(variables)} variables, 'No. Variables' says {count}")
    if "Dimensions" in header:
        raise RawFileError(path, f"{where}: has dimensions {header['Dimensions']}; nested sweeps are not read")
    flags = header["Flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(path, f"{where}: is unpadded, which this reader does not read (unset nopadding)")
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(path, f"{where}: flags '{header['Flags']}' say neither real nor complex")

    # data
    if data_format == "binary":
        data, offset = _binary_data(path, where, content, offset, points, count, is_complex)
    else:
        data, offset = _ascii_data(path, where, content, offset, points, count, is_complex)
    if not np.all(np.isfinite(data)):
        raise RawFileError(path, f"{where}: data holds a value that is not a finite number")

    names = [name for name, _, _ in variables]
    types = [kind for _, kind, _ in variables]
    lengths = [points if length is None else min(length, points) for _, _, length in variables]
    plot = Plot(path, header.get("Title", ""), header["Plotname"], is_complex, names, types, lengths, data)
    return plot, offset


def _next_line(content, offset):
    if offset >= len(content):
        return None, offset
    end = content.find(b"\n", offset)
    if end < 0:
        return content[offset:], len(content)
    return content[offset:end], end + 1


def _header_count(path, where, header, key):
    text = header.get(key, "")
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(path, f"{where}: '{key}: {text}' is not a whole number") from None
    if value < 0:
        raise RawFileError(path, f"{where}: '{key}: {text}' is negative")
    return value


def _variable(path, where, index, text, header):
    fields = text.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise RawFileError(path, f"{where}: garbled variable line '{text.strip()[:60]}', variable {index} expected")
    # ngspice marks a vector shorter than the plot, such as a scalar made by let, with dims=length
    # and pads it with zeros to the plot's length
    length = None
    for option in fields[3:]:
        if option.lower().startswith("dims="):
            if not option[5:].isdigit():
                raise RawFileError(path, f"{where}: vector '{fields[1]}' has {option}; multidimensional plots are not read")
            length = int(option[5:])
    return fields[1], fields[2], length


def _binary_data(path, where, content, offset, points, count, is_complex):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(content) - offset
    if available < size:
        whole = available // (count * width)
        raise RawFileError(path, f"{where}: binary data holds {whole} of {points} points ({available} of {size} bytes), file truncated")
    block = content[offset:offset + size]
    offset += size
    rest = content[offset:].lstrip(b"\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(path, f"{where}: {len(rest)} bytes after the binary data are not a further plot")
    values = np.frombuffer(block, dtype="<f8")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, count), offset


def _ascii_data(path, where, content, offset, points, count, is_complex):
    end = content.find(b"\nTitle:", offset)
    end = len(content) if end < 0 else end + 1
    tokens = content[offset:end].decode("latin-1").split()

    per_point = count + 1
    if len(tokens) < points * per_point:
        whole = len(tokens) // per_point
        raise RawFileError(path, f"{where}: ascii data holds {whole} of {points} points, file truncated")
    if len(tokens) > points * per_point:
        raise RawFileError(path, f"{where}: ascii data holds {len(tokens)} values, {points * per_point} expected")

    dtype = complex if is_complex else float
    data = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(path, f"{where}: point {point} is numbered '{row[0]}'")
        for column, token in enumerate(row[1:]):
            data[point, column] = _number(path, where, point, token, is_complex)
    return data, end


def _number(path, where, point, token, is_complex):
    try:
        if is_complex:
            real, comma, imaginary = token.partition(",")
            if not comma:
                raise ValueError
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(path, f"{where}: point {point} has a value '{token[:40]}' that is not a number") from None

