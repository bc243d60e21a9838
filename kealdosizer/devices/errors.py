class TableError(ValueError):
    pass
