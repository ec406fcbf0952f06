"""Characterisation setups on a kit cell's extracted netlist, for tests that run ngspice."""

from concurrent.futures import ThreadPoolExecutor

from threshager.kit import cells, cellset, kit, modelheader, netlist
from threshager.spice import transient


def extracted(cell, folder, workers=1):
    """A fresh Setup on the extracted netlist, yielded with its pool of workers and shut down after."""
    cellset.extract([cell])
    found = kit.find()
    path = cellset.extracted_path(cell)
    body = netlist.read(path, cell)
    pool = ThreadPoolExecutor(workers)
    yield transient.Setup(found, kit.read_header(found.liberty()), body, path, cells.describe(body), "tt_025C_1v80",
                          folder, pool, modelheader.header(found))
    pool.shutdown()
