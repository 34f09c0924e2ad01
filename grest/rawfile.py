"""ngspice raw files through spicelib's RawRead, each plot as {lower-case name: array}."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(Exception):
    pass


def read_plots(path):
    """Every plot in the file, in order, as (plotname, {name: array})."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(2, "No such file", str(path))
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    # RawRead raises its own and plain exceptions for a bad header or short data
    except Exception as error:
        raise RawError(f"{path}: {error}") from None
    plots = []
    for plot in raw.plots:
        names = plot.get_trace_names()
        if not names or plot.nPoints < 1:
            raise RawError(f"{path}: a plot without vectors or points")
        vectors = {name.lower(): np.asarray(plot.get_trace(name).get_wave()) for name in names}
        if any(len(values) != plot.nPoints for values in vectors.values()):
            raise RawError(f"{path}: vectors of unequal length")
        plots.append((plot.get_plot_name(), vectors))
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def read_raw(path, plotname=None):
    """The first plot (or the first whose name holds plotname) as {lower-case name: array}."""
    for name, vectors in read_plots(path):
        if plotname is None or plotname.lower() in name.lower():
            return vectors
    raise RawError(f"{path}: no plot named like '{plotname}'")


def vector(vectors, name):
    """A vector by its ngspice name, with or without v( ), case-blind."""
    wanted = name.lower()
    for candidate in (wanted, f"v({wanted})", re.sub(r"^v\((.*)\)$", r"\1", wanted)):
        if candidate in vectors:
            return vectors[candidate]
    raise RawError(f"no vector '{name}' in the raw file")
