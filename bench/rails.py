# V(IBIAS) may sit this far past a rail before it counts as driven there
RAIL_MARGIN = 0.01


def rail_fault(ibias, vdd):
    """Empty when V(IBIAS) lies within the rails, else the reason."""
    if ibias < -RAIL_MARGIN or ibias > vdd + RAIL_MARGIN:
        return f"V(IBIAS) is {ibias:.4g} V with EN low, outside 0 to {vdd:.4g} V"
    return ""
