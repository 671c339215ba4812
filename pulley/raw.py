# ngspice raw file reader

import logging
import os
import re

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


KINDS = {
    "transient analysis": "tran",
    "ac analysis": "ac",
    "dc transfer characteristic": "dc",
    "operating point": "op",
}


class Plot:
    def __init__(self, path, header, waves):
        self.path = path
        self.title = header["title"]
        self.plotname = header["plotname"]
        self.kind = KINDS.get(self.plotname.lower(), self.plotname.lower())
        self.complex = header["complex"]
        self.points = header["points"]
        self.names = list(header["names"])
        self._waves = waves
        self._index = {name.lower(): name for name in self.names}
        if self.kind == "op":
            self.axis = None
            self.axis_name = None
        else:
            self.axis_name = self.names[0]
            self.axis = waves[self.axis_name]

    def __contains__(self, name):
        return self._resolve(name) is not None

    def __repr__(self):
        return f"Plot({self.path!r}, {self.kind}, {self.points} points, {len(self.names)} traces)"

    def _resolve(self, name):
        key = name.strip().lower()
        candidates = [key]

        # accept the spellings ngspice uses for the same vector
        wrapped = re.fullmatch(r"([vi])\((.+)\)", key)
        if wrapped:
            inner = wrapped.group(2)
            candidates.append(inner)
            if wrapped.group(1) == "i":
                candidates.append(inner + "#branch")
        else:
            candidates += [f"v({key})", f"i({key})"]
            if key.endswith("#branch"):
                candidates.append(f"i({key[:-7]})")

        for candidate in candidates:
            if candidate in self._index:
                return self._index[candidate]
        return None

    def trace(self, name):
        found = self._resolve(name)
        if found is None:
            raise RawError(f"{self.path}: no trace {name!r} (has {', '.join(self.names)})")
        return self._waves[found].copy()

    def value(self, name):
        wave = self.trace(name)
        if len(wave) != 1:
            raise RawError(f"{self.path}: {name!r} has {len(wave)} points, expected one")
        return wave[0].item()


def _parse_headers(path, data):
    headers = []
    offset = 0
    while offset < len(data):
        # skip blank padding between plots
        rest = data[offset:]
        if not rest.strip():
            break

        header = {"title": "", "plotname": "", "complex": False, "names": []}
        declared = None
        section = None
        while True:
            end = data.find(b"\n", offset)
            if end < 0:
                raise RawError(f"{path}: header of plot {len(headers) + 1} is cut short")
            try:
                line = data[offset:end].decode("ascii").rstrip("\r")
            except UnicodeDecodeError:
                raise RawError(f"{path}: unreadable header in plot {len(headers) + 1}") from None
            offset = end + 1

            if section == "variables" and line[:1] in ("\t", " ") and line.strip():
                fields = line.split()
                if len(fields) < 3 or not fields[0].isdigit():
                    raise RawError(f"{path}: garbled variable line {line!r}")
                header["names"].append(fields[1])
                continue

            key, colon, value = line.partition(":")
            if not colon:
                raise RawError(f"{path}: garbled header line {line!r}")
            key = key.strip().lower()
            value = value.strip()
            section = None
            if key == "title":
                header["title"] = value
            elif key == "plotname":
                header["plotname"] = value
            elif key == "flags":
                header["complex"] = "complex" in value.lower().split()
            elif key in ("no. variables", "no. points"):
                if not value.isdigit():
                    raise RawError(f"{path}: garbled header line {line!r}")
                header["variables" if key == "no. variables" else "points"] = int(value)
            elif key == "variables":
                section = "variables"
            elif key in ("binary", "values"):
                declared = key
                break

        for field in ("variables", "points"):
            if field not in header:
                raise RawError(f"{path}: header has no 'No. {field.title()}' line")
        if not header["plotname"]:
            raise RawError(f"{path}: header has no plot name")
        if len(header["names"]) != header["variables"]:
            raise RawError(f"{path}: header lists {len(header['names'])} of {header['variables']} variables")
        if header["points"] < 1:
            raise RawError(f"{path}: plot {header['plotname']!r} holds no points")

        # find where this plot's data ends
        header["format"] = declared
        header["data_start"] = offset
        if declared == "binary":
            width = 16 if header["complex"] else 8
            size = header["points"] * header["variables"] * width
            available = len(data) - offset
            if available < size:
                whole = available // (header["variables"] * width)
                raise RawError(
                    f"{path}: truncated, {whole} of {header['points']} points present"
                    f" ({available} of {size} data bytes)")
            offset += size
        else:
            offset = _skip_ascii_values(path, data, offset, header)
        headers.append(header)

    if not headers:
        raise RawError(f"{path}: no plot found")
    return headers


def _skip_ascii_values(path, data, offset, header):
    expected = header["points"] * header["variables"]
    count = 0
    point = 0
    while count < expected:
        end = data.find(b"\n", offset)
        if end < 0:
            # the final value must be closed by a newline, or it may be cut short
            raise RawError(f"{path}: truncated, {point} of {header['points']} points present")
        line = data[offset:end].strip()
        offset = end + 1
        if not line:
            continue
        fields = line.split()
        if count % header["variables"] == 0:
            if len(fields) != 2 or not fields[0].isdigit():
                raise RawError(f"{path}: garbled value line {line[:60]!r}")
            point = int(fields[0])
        elif len(fields) != 1:
            raise RawError(f"{path}: garbled value line {line[:60]!r}")
        count += 1
    return offset


def _finite(path, name, wave):
    if not np.all(np.isfinite(wave)):
        bad = int(np.count_nonzero(~np.isfinite(wave)))
        raise RawError(f"{path}: trace {name!r} holds {bad} NaN or inf values")


def read_all(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise RawError(f"{path}: no such raw file")
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    headers = _parse_headers(path, data)

    # read through spicelib with its own logging muted, because errors are raised here
    logger = logging.getLogger("spicelib")
    level = logger.level
    logger.setLevel(logging.CRITICAL)
    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        raise RawError(f"{path}: spicelib cannot read it ({error})") from error
    finally:
        logger.setLevel(level)

    if len(raw.plots) != len(headers):
        raise RawError(f"{path}: spicelib found {len(raw.plots)} plots, the headers declare {len(headers)}")

    plots = []
    for header, spice_plot in zip(headers, raw.plots):
        waves = {}
        for name in header["names"]:
            try:
                wave = np.asarray(spice_plot.get_trace(name).get_wave(0))
            except Exception as error:
                raise RawError(f"{path}: cannot read trace {name!r} ({error})") from error
            if len(wave) != header["points"]:
                raise RawError(f"{path}: trace {name!r} has {len(wave)} of {header['points']} points")
            _finite(path, name, wave)
            waves[name] = wave

        # make the axis real and check its order
        plot = Plot(path, header, waves)
        if plot.axis is not None:
            axis = plot.axis
            if np.iscomplexobj(axis):
                if np.any(axis.imag != 0):
                    raise RawError(f"{path}: axis {plot.axis_name!r} has an imaginary part")
                axis = axis.real.copy()
            axis = axis.astype(float)
            steps = np.diff(axis)
            if plot.kind == "tran" and (axis[0] < 0 or np.any(steps <= 0)):
                raise RawError(f"{path}: time axis is not increasing")
            if plot.kind == "ac" and (axis[0] <= 0 or np.any(steps <= 0)):
                raise RawError(f"{path}: frequency axis is not increasing")
            waves[plot.axis_name] = axis
            plot.axis = axis
        plots.append(plot)
    return plots


def read(path, plot=None):
    plots = read_all(path)
    if plot is None:
        if len(plots) > 1:
            names = ", ".join(repr(item.plotname) for item in plots)
            raise RawError(f"{path}: holds {len(plots)} plots ({names}), choose one with plot=")
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawError(f"{path}: has no plot {plot}")
        return plots[plot]
    matches = [item for item in plots if item.kind == plot or item.plotname.lower() == plot.lower()]
    if len(matches) != 1:
        raise RawError(f"{path}: {len(matches)} plots match {plot!r}")
    return matches[0]
