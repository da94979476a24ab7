import numpy as np

from basalt_arrival.characterise.cells import cell_spec
from basalt_arrival.characterise.library import build_library
from basalt_arrival.characterise.run import ArcTables, CellResult
from basalt_arrival.config import Corner
from basalt_arrival.liberty.reader import read_liberty

CORNER = Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def result(name, slews, loads):
    spec = cell_spec(name)
    arc = spec.arcs[0]
    shape = (len(slews), len(loads))
    delay = np.add.outer(np.array(slews), 1e3 * np.array(loads)) + 10e-12
    tables = [ArcTables(arc, edge, slews, loads, delay * factor, delay * factor * 0.8)
              for edge, factor in (("rise", 1.0), ("fall", 1.1))]
    assert delay.shape == shape
    return CellResult(spec, CORNER, loads[-1], {"rise": 1.5e-9, "fall": 1.4e-9},
                      {"A": {"rise_cap": 2e-15, "fall_cap": 2e-15}}, {}, tables)


def test_each_table_matches_its_template(tmp_path):
    # ABC asserts when a table's index size differs from its template's
    results = [result("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", [5e-12, 1e-10, 1.5e-9], [1e-15, 1e-13]),
               result("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", [5e-12, 1.5e-9], [1e-15, 1e-14, 2e-13])]
    path = tmp_path / "test.lib"
    path.write_text(build_library(CORNER, results, "test"))
    library = read_liberty(path)
    assert len(library.templates) == 2
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timings:
                for table in (timing.cell_rise, timing.cell_fall, timing.rise_transition, timing.fall_transition):
                    template = next(t for t in library.templates.values()
                                    if all(len(a) == len(b) and np.allclose(a, b)
                                           for a, b in zip(t.indices, table.indices)))
                    assert template.variables == table.variables
