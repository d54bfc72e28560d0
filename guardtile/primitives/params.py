"""Checks of the parameters that every finger device shares, made before anything is drawn."""

from guardtile import tech

# Metal1 and Metal2 stripe over each contacted island
STRIPE = 210

# least finger whose Metal1 stripe holds a contact and a Via1 with their enclosures, and the area of M1.d
STRIPE_END = tech.CONT_ACTIV_ENCLOSE - tech.M1_ENDCAP
DRAWN_W_MIN = max(2 * STRIPE_END + tech.VIA1_SIZE + 2 * tech.VIA1_M1_ENDCAP,
                  2 * STRIPE_END + tech.snap_up(-(-tech.M1_AREA // STRIPE)))


def check_kit(kit):
    if kit != tech.KIT:
        raise ValueError(f"kit = {kit!r}: guardtile draws for {tech.KIT} only")


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name} = {value!r}: must be a whole number of at least {least}")


def finger_width(name, value_um):
    if value_um * 1000 < tech.NMOS_W_MIN - 1e-6:
        raise ValueError(f"{name} = {value_um} um is below the model's minimum of {tech.NMOS_W_MIN / 1000} um")
    nm = tech.to_nm(value_um, name)
    if nm < DRAWN_W_MIN:
        raise ValueError(f"{name} = {value_um} um is below {DRAWN_W_MIN / 1000} um, "
                         "the least finger whose Metal1 stripe holds a contact, a Via1 and the area of M1.d")
    return nm


def gate_length(value_um):
    if value_um * 1000 < tech.NMOS_L_MIN - 1e-6:
        raise ValueError(f"l = {value_um} um is below the minimum of {tech.NMOS_L_MIN / 1000} um")
    return tech.to_nm(value_um, "l")


def size_name(value_um):
    return f"{value_um:g}".replace(".", "p")
