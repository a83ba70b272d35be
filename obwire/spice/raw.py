import os
import re
from dataclasses import dataclass

import numpy


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    kinds: list[str]
    data: numpy.ndarray

    def __getitem__(self, name: str) -> numpy.ndarray:
        # ngspice can write the same vector twice (write f.raw v(y) v(y)), so the first one wins
        wanted = name.lower()
        for column, candidate in enumerate(self.names):
            if candidate.lower() == wanted:
                return self.data[:, column]
        raise KeyError(f"{name!r} is not in plot {self.plotname!r}, which has {', '.join(self.names)}")


# HEADER SYNTAX
SINGLE_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions", "offset"}
REPEATED_KEYS = {"command", "option"}
REQUIRED_KEYS = {"plotname": "Plotname", "flags": "Flags", "no. variables": "No. Variables", "no. points": "No. Points"}
KEY_LINE = re.compile(r"([A-Za-z][A-Za-z0-9 .]*):(.*)")
VARIABLE_LINE = re.compile(r"\s*([0-9]+)\s+(\S+)\s+(\S+)(?:\s+.*)?")
WHOLE_NUMBER = re.compile(r"[0-9]+")
TITLE = b"Title:"


def read_raw(path) -> list[Plot]:
    path = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror or error})") from error

    if not content:
        raise RawError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(content):
        if not content.startswith(TITLE, offset):
            if plots:
                raise RawError(
                    f"{path}: {len(content) - offset} bytes after the data of plot {len(plots)} "
                    f"do not start a Title: header, so its No. Points does not fit the file"
                )
            raise RawError(f"{path}: file does not start with a Title: line")
        plot, offset = _read_plot(path, content, offset, len(plots) + 1)
        plots.append(plot)
    return plots


def read_single(path) -> Plot:
    plots = read_raw(path)
    if len(plots) != 1:
        names = ", ".join(plot.plotname for plot in plots)
        raise RawError(f"{os.fspath(path)}: expected exactly one plot, found {len(plots)} ({names})")
    return plots[0]


def _read_plot(path, content, offset, number):
    where = f"{path}: plot {number}"
    header = {}
    names = []
    kinds = []
    in_variables = False

    # header lines up to Binary:
    while True:
        end = content.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{where}: file ends inside the header, before a Binary: line (truncated or garbled)")
        line = content[offset:end].decode("utf-8", errors="replace").rstrip("\r")
        offset = end + 1

        if line == "Binary:":
            break
        if line.strip().lower() == "values:":
            raise RawError(f"{where}: ASCII raw file (Values:), write it with set filetype=binary")

        if in_variables:
            match = VARIABLE_LINE.fullmatch(line)
            if not match:
                raise RawError(f"{where}: bad variable line {line!r}")
            index, name, kind = match.groups()
            if int(index) != len(names):
                raise RawError(f"{where}: variable index {index} out of order, expected {len(names)} ({line.strip()!r})")
            names.append(name)
            kinds.append(kind)
            continue

        match = KEY_LINE.fullmatch(line)
        if not match:
            raise RawError(f"{where}: unrecognised header line {line!r}")
        key = match.group(1).strip().lower()
        value = match.group(2).strip()
        if key == "variables":
            if value:
                raise RawError(f"{where}: unexpected text after Variables: ({value!r})")
            in_variables = True
        elif key in SINGLE_KEYS:
            if key in header:
                raise RawError(f"{where}: header line {match.group(1)}: given twice")
            header[key] = value
        elif key in REPEATED_KEYS:
            header.setdefault(key, []).append(value)
        # other Key: value lines carry nothing the reader needs

    # header contents
    if not in_variables:
        raise RawError(f"{where}: no Variables: line before Binary:")
    for key, label in REQUIRED_KEYS.items():
        if key not in header:
            raise RawError(f"{where}: header has no {label}: line")

    variables = _count(where, header, "no. variables")
    points = _count(where, header, "no. points")
    if len(names) != variables:
        raise RawError(f"{where}: No. Variables is {variables} but {len(names)} variable lines follow")

    flags = header["flags"]
    words = flags.lower().split()
    if ("real" in words) == ("complex" in words):
        raise RawError(f"{where}: Flags: {flags!r} must name exactly one of real or complex")
    dtype = numpy.dtype("<c16" if "complex" in words else "<f8")

    # data block
    size = points * variables * dtype.itemsize
    available = len(content) - offset
    if size > available:
        hint = ", or the plot is unpadded and has short vectors" if "unpadded" in words else ""
        raise RawError(
            f"{where}: truncated, {points} points x {variables} variables need {size} bytes "
            f"but {available} remain{hint}"
        )
    values = numpy.frombuffer(content, dtype=dtype, count=points * variables, offset=offset)
    data = values.reshape(points, variables).astype(dtype.newbyteorder("="))

    plot = Plot(
        title=header.get("title", ""),
        plotname=header["plotname"],
        flags=flags,
        names=names,
        kinds=kinds,
        data=data,
    )
    return plot, offset + size


def _count(where, header, key):
    text = header[key]
    label = REQUIRED_KEYS[key]
    if not WHOLE_NUMBER.fullmatch(text):
        raise RawError(f"{where}: {label}: {text!r} is not a whole number")
    count = int(text)
    if count == 0:
        raise RawError(f"{where}: {label} is 0, the plot holds no data")
    return count
