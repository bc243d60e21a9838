from .power_stage import power_stage

__all__ = ["power_stage"]
