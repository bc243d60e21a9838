class FomError(ValueError):
    pass


def fom_seconds(total_capacitance_f, droop_v, quiescent_a, load_step_a):
    """C_total times droop times I_Q over the squared load step, in seconds."""
    values = {"total capacitance": total_capacitance_f, "droop": droop_v, "quiescent current": quiescent_a,
              "load step": load_step_a}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise FomError(f"the {name} must be a positive number, not {value!r}")
    return total_capacitance_f * droop_v * quiescent_a / load_step_a ** 2


def fom_fs(total_capacitance_f, droop_v, quiescent_a, load_step_a):
    return fom_seconds(total_capacitance_f, droop_v, quiescent_a, load_step_a) * 1e15
