"""Checks of the parameters that every finger device shares, made before anything is drawn."""

import math

from guardtile import tech

# Metal1 stripe over a contact column
STRIPE = 210

# the range of every finger device, which the sizing also keeps to
FINGER_W_MIN = 1000
FINGER_W_MAX = 8000
FINGERS_MAX = 32


def check_kit(kit):
    if kit != tech.KIT:
        raise ValueError(f"kit = {kit!r}: guardtile draws for {tech.KIT} only")


def check_count(name, value, least=1, most=None):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name} = {value!r}: must be a whole number of at least {least}")
    if most is not None and value > most:
        raise ValueError(f"{name} = {value!r}: must be a whole number from {least} to {most}")


def check_fingers(name, value):
    """A finger count of a finger device: 1 to FINGERS_MAX."""
    check_count(name, value, 1, FINGERS_MAX)


def finger_width(name, value_um, least_nm=FINGER_W_MIN, most_nm=FINGER_W_MAX):
    """A finger width in um, on the grid and from least_nm to most_nm (1 to 8 um unless a primitive narrows it)."""
    span = f"{least_nm / 1000:g} to {most_nm / 1000:g} um"
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"{name} = {value_um!r}: must be a finite length from {span}")
    if not least_nm - 1e-6 <= value_um * 1000 <= most_nm + 1e-6:
        raise ValueError(f"{name} = {value_um} um is outside {span}, the range of the finger devices")
    return tech.to_nm(value_um, name)


def gate_length(value_um):
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"l = {value_um!r}: must be a finite length of at least {tech.NMOS_L_MIN / 1000} um")
    if value_um * 1000 < tech.NMOS_L_MIN - 1e-6:
        raise ValueError(f"l = {value_um} um is below the minimum of {tech.NMOS_L_MIN / 1000} um")
    return tech.to_nm(value_um, "l")


def size_name(value_um):
    return f"{value_um:g}".replace(".", "p")
