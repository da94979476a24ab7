from basalt_arrival.liberty.reader import (
    Cell,
    Library,
    OperatingConditions,
    PgPin,
    Pin,
    Sequential,
    TableTemplate,
    Thresholds,
    Timing,
    Units,
    read_liberty,
)
from basalt_arrival.liberty.table import LibertyError, Table

__all__ = [
    "Cell",
    "LibertyError",
    "Library",
    "OperatingConditions",
    "PgPin",
    "Pin",
    "Sequential",
    "Table",
    "TableTemplate",
    "Thresholds",
    "Timing",
    "Units",
    "read_liberty",
]
