from .ct_comparator import ct_comparator
from .power_stage import power_stage

# Every cell of dldo10m that has a netlist writer. Adding a cell means adding its module here.
CELLS = {
    "power_stage": power_stage,
    "ct_comparator": ct_comparator,
}

__all__ = ["CELLS", "ct_comparator", "power_stage"]
