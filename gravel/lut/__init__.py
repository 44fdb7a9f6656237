"""gm/ID tables and device characterisation"""

from .table import QUANTITIES, TableError, lookup, table, vgs_for, width_for

__all__ = ["QUANTITIES", "TableError", "lookup", "table", "vgs_for", "width_for"]
