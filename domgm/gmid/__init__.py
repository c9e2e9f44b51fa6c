# ----------------------------------------------------------------------------
# __init__.py  gm/ID tables of the sg13g2 low-voltage devices
# ----------------------------------------------------------------------------
from domgm.gmid.build import FULL_GRID, BuildError, Grid, build_tables, table_key
from domgm.gmid.lookup import Table, TableError, load

__all__ = ["FULL_GRID", "BuildError", "Grid", "Table", "TableError", "build_tables", "load",
           "table_key"]
