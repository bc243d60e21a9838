from .errors import TableError
from .sweep import Plan, read_plan
from .tables import Table, Tables

__all__ = ["Plan", "Table", "TableError", "Tables", "read_plan"]
