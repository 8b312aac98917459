"""Supply currents and power from ngspice ammeters"""

# ngspice gives a voltage source's current flowing into its positive terminal, so a supply that
# delivers current reads negative.
LEAKAGE_SLACK_A = 1e-9


def drawn_amps(reading, name):
    """Current that a supply delivers, from its source's reading; a supply that takes in more
    than leakage is a wiring or sign fault."""
    drawn = -reading
    if drawn < -LEAKAGE_SLACK_A:
        raise ValueError(f"{name} takes in {-drawn:.3g} A instead of delivering it")
    return drawn


def power_watts(readings, volts):
    """Power that a set of supplies delivers, from their readings and voltages by name."""
    missing = sorted(set(readings) ^ set(volts))
    if missing:
        raise ValueError(f"supplies without both a reading and a voltage: {', '.join(missing)}")
    return {name: drawn_amps(readings[name], name) * volts[name] for name in readings}
