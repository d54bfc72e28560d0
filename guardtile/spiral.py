"""Spiral inductor geometry, as the kit's LVS deck reads it, and its lumped pi model.

The spiral is a symmetric octagon: every turn is split at the top and bottom
into two halves, and crossovers swap the halves of neighbouring turns, so LA
and LB both sit at the bottom of the outer turn. Each crossover keeps one path
on TopMetal2 and passes the other under it on TopMetal1. Lengths of the
outline are integer nanometres, and every vertex lies on the 5 nm grid,
because the 45 degree edges are offset by whole grid steps instead of by w
times root 2. The pi model's formulas are written twice, as Python in PiModel
and as the .param lines of models/inductor2.spice, and the tests hold the two
together.
"""

import cmath
import math
from dataclasses import dataclass
from functools import cached_property

from guardtile import tech
from guardtile.primitives import params
from guardtile.tech import TM2_SPACE, TV2_ENCLOSE, TV2_SIZE, TV2_SPACE

# Metal wider than this needs slits (Slt.c), which the spiral does not draw.
WIDTH_MAX = tech.SLIT_FREE_WIDTH

# The current-sheet expression spreads the turns' current over one sheet, which holds while the space
# stays comparable to the width, so the space is kept to three widths at most.
SPACE_PER_WIDTH_MAX = 3

# The cell set's 2.2 nH spiral has four turns, and twice that leaves room for any spiral the sizing may ask for.
TURNS_MAX = 8

# about four times the widest opening of the cell set's spirals (76 um)
OPENING_MAX = 300000

# The model lumps the leads into its series branch, so a longer feed is a shield_line, whose ladder keeps each
# section to a twentieth of a wavelength at 60 GHz (123 um on TopMetal2).
LEAD_MAX = 120000

# The IND marker and the no-fill layers reach this far past the outer turn,
# which keeps fill and other circuits out of the spiral's near field.
MARGIN = 10000

SYMMETRY_GRID = 2 * tech.GRID


def snap_up_even(value):
    """The least multiple of 10 nm at or above value, so its half is on the grid."""
    return -(-math.ceil(value) // SYMMETRY_GRID) * SYMMETRY_GRID


def vias_across(width_nm):
    """TopVia2 cuts that fit across a width with their TopMetal1 and TopMetal2 enclosure."""
    return max(1, (width_nm - 2 * TV2_ENCLOSE + TV2_SPACE) // (TV2_SIZE + TV2_SPACE))


def landing_cuts(w_nm):
    """TopVia2 cuts on each w by w landing of an underpass, the full array that the model assumes."""
    return vias_across(w_nm) ** 2


def octagon(a, b):
    """The octagon |x| <= a, |y| <= a, |x| + |y| <= b, as its vertices counter-clockwise."""
    f = b - a
    return [(f, -a), (a, -f), (a, f), (f, a), (-f, a), (-a, f), (-a, -f), (-f, -a)]


@dataclass(frozen=True)
class Track:
    """One turn: the ring between octagon(a, b) and octagon(a + w, b + diagonal width)."""
    a: int
    b: int

    @property
    def flat(self):
        """Half-length of the straight top and bottom edges, on the inner boundary."""
        return self.b - self.a


@dataclass(frozen=True)
class Crossover:
    """Where the outer turn `outer` swaps halves with the turn inside it, on side +1 (top) or -1 (bottom)."""
    outer: int
    side: int


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Outline:
    """The drawn geometry of a spiral, in nm, centred on the origin with its leads running down."""
    w: int
    s: int
    d: int
    turns: int
    lead: int

    @classmethod
    def from_um(cls, w, s, d, turns, lead):
        turns = params.count("turns", turns, 1, TURNS_MAX, error=SpiralError)
        w_nm = params.length("w", w, tech.TM2_WIDTH, WIDTH_MAX, below="below the least TopMetal2 width (TM2.a)",
                             above="above the widest TopMetal2 line without slits (Slt.c)", error=SpiralError)
        s_nm = params.length("s", s, TM2_SPACE, SPACE_PER_WIDTH_MAX * w_nm,
                             below="below the least TopMetal2 space (TM2.b)",
                             above=f"above {SPACE_PER_WIDTH_MAX} w, the widest space that the current-sheet model "
                                   "is used for",
                             error=SpiralError)
        for name, value, nm in (("w", w, w_nm), ("s", s, s_nm)):
            symmetric(name, value, nm)
        port = pin_length_for(w_nm)
        lead_nm = params.length("lead", lead, MARGIN + port, LEAD_MAX,
                                below=f"too short to cross the {MARGIN / 1000:g} um margin inside the IND marker "
                                      f"and hold a {port / 1000:g} um port beyond it", error=SpiralError)

        # the least opening depends on w, s and turns alone, so an outline without one gives it
        least = cls(w_nm, s_nm, 0, turns, lead_nm).least_d()
        room = "the crossovers" if turns > 1 else "the two leads"
        if least > OPENING_MAX:
            raise SpiralError(f"w = {w} um and s = {s} um need an opening of at least {least / 1000} um for {room}, "
                              f"more than the largest of {OPENING_MAX / 1000:g} um")
        d_nm = params.length("d", d, least, OPENING_MAX, below=f"too small to hold {room} for w = {w} um and "
                             f"s = {s} um", error=SpiralError)
        symmetric("d", d, d_nm)

        outline = cls(w_nm, s_nm, d_nm, turns, lead_nm)
        outline.check()
        return outline

    def check(self):
        if self.w > tech.TM2_WIDE and self.lead - MARGIN > tech.TM2_WIDE_RUN and self.s < tech.TM2_WIDE_SPACE:
            raise SpiralError(f"lead = {self.lead / 1000} um: leads wider than {tech.TM2_WIDE / 1000} um that run "
                              f"more than {tech.TM2_WIDE_RUN / 1000} um beside each other outside the marker need "
                              f"{tech.TM2_WIDE_SPACE / 1000} um between them (TM2.bR), and s = {self.s / 1000} um")

    def least_d(self):
        """The least inner diameter, in nm, whose inner turn's straight edges hold the crossover zones or, with one
        turn, whose bottom edge holds the two leads."""
        if self.turns > 1:
            need = self.zone
        else:
            need = self.s // 2 + max(0, 2 * self.w - self.diagonal_width)
        a = int(need / (math.sqrt(2) - 1)) // SYMMETRY_GRID * SYMMETRY_GRID - 10 * SYMMETRY_GRID
        while snap_grid(a * math.sqrt(2)) - a < need:
            a += tech.GRID
        return 2 * a

    @property
    def pitch(self):
        return self.w + self.s

    @cached_property
    def diagonal_width(self):
        """The width of a turn along a 45 degree edge, times root 2, rounded up to 10 nm."""
        return snap_up_even(self.w * math.sqrt(2))

    @cached_property
    def diagonal_space(self):
        return tech.snap_up(math.ceil(self.s * math.sqrt(2)))

    @cached_property
    def tracks(self):
        """The turns from the outside in, each by the inner octagon of its ring."""
        a0 = self.d // 2
        b0 = snap_grid(a0 * math.sqrt(2))
        inward = [Track(a0 + k * self.pitch, b0 + k * (self.diagonal_width + self.diagonal_space))
                  for k in range(self.turns)]
        return inward[::-1]

    @cached_property
    def crossovers(self):
        """Turns t and t + 1 swap halves at the top for even t and at the bottom for odd t."""
        return [Crossover(t, +1 if t % 2 == 0 else -1) for t in range(self.turns - 1)]

    @property
    def landing(self):
        """Length of track over which TopMetal1 and TopMetal2 overlap at each end of an underpass."""
        return self.w

    @cached_property
    def zone(self):
        """Half-width of a crossover: its TopMetal2 cut, the space to the crossing path and the landing."""
        return self.diagonal_width // 2 + self.diagonal_space - self.s // 2 + self.landing

    @property
    def pin_length(self):
        return pin_length_for(self.w)

    @property
    def outer_half(self):
        """Half the outer extent of the outer turn."""
        return self.tracks[0].a + self.w

    @property
    def outer_diameter(self):
        return 2 * self.outer_half

    # ---- shapes

    def rings(self):
        """Each turn's ring as (outer vertices, inner vertices)."""
        return [(octagon(t.a + self.w, t.b + self.diagonal_width), octagon(t.a, t.b)) for t in self.tracks]

    def windows(self):
        """Boxes cut out of the rings: the port gap of the outer turn and each crossover's zone."""
        boxes = []
        bottom = self.tracks[0].a
        boxes.append((-(self.s // 2), -bottom - self.w, self.s // 2, -bottom))
        for crossing in self.crossovers:
            outer, inner = self.tracks[crossing.outer], self.tracks[crossing.outer + 1]
            low, high = inner.a, outer.a + self.w
            if crossing.side < 0:
                low, high = -high, -low
            boxes.append((-self.zone, low, self.zone, high))
        return boxes

    def crossing_shapes(self, crossing):
        """The TopMetal2 path, the TopMetal2 stubs, the TopMetal1 underpass and the via landings of one crossover.

        Drawn for the top and mirrored for the bottom. The TopMetal2 path runs
        from the outer turn's left half to the inner turn's right half; the
        other path runs under it on TopMetal1, from the inner left stub to the
        outer right stub.
        """
        w, s, big, space, x = self.w, self.s, self.diagonal_width, self.diagonal_space, self.zone
        a_o = self.tracks[crossing.outer].a
        a_i = a_o - self.pitch
        c = a_o - (s + big) // 2
        centre2 = a_i + a_o + w

        over = [(-x, a_o), (c - a_o, a_o), (c - a_i, a_i), (x, a_i), (x, a_i + w),
                (c + big - a_i - w, a_i + w), (c + big - a_o - w, a_o + w), (-x, a_o + w)]
        end = c - space - a_i - w
        stub = [(-x, a_i), (end, a_i), (end, a_i + w), (-x, a_i + w)]
        stubs = [stub, [(-px, centre2 - py) for px, py in stub]]
        under = [(-px, py) for px, py in over]
        landings = [(-x, a_i, -x + self.landing, a_i + w), (x - self.landing, a_o, x, a_o + w)]

        if crossing.side < 0:
            over, stubs, under = flip(over), [flip(p) for p in stubs], flip(under)
            landings = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in landings]
        return over, stubs, under, landings

    def vias(self, landing):
        """TopVia2 cuts centred in a landing box, with their enclosure on every side."""
        x0, y0, x1, y1 = landing
        along, n = vias_across(x1 - x0), vias_across(y1 - y0)
        span_x = along * TV2_SIZE + (along - 1) * TV2_SPACE
        span_y = n * TV2_SIZE + (n - 1) * TV2_SPACE
        left = x0 + (x1 - x0 - span_x) // 2 // tech.GRID * tech.GRID
        bottom = y0 + (y1 - y0 - span_y) // 2 // tech.GRID * tech.GRID
        return [(left + i * (TV2_SIZE + TV2_SPACE), bottom + j * (TV2_SIZE + TV2_SPACE),
                 left + i * (TV2_SIZE + TV2_SPACE) + TV2_SIZE, bottom + j * (TV2_SIZE + TV2_SPACE) + TV2_SIZE)
                for i in range(along) for j in range(n)]

    def leads(self):
        """LA (left) and LB (right) from the outer turn's bottom edge down to their ports."""
        top = -self.outer_half
        bottom = top - self.lead
        half = self.s // 2
        return {"LA": (-half - self.w, bottom, -half, top), "LB": (half, bottom, half + self.w, top)}

    def marker(self):
        """The IND marker: the outer octagon grown by MARGIN."""
        outer = self.tracks[0]
        return octagon(outer.a + self.w + MARGIN, outer.b + self.diagonal_width + snap_grid(MARGIN * math.sqrt(2)))

    @property
    def marker_bottom(self):
        return -(self.outer_half + MARGIN)


def pin_length_for(w):
    return min(w, 2000)


def symmetric(name, value, nm):
    if nm % SYMMETRY_GRID:
        raise SpiralError(f"{name} = {value} um must be a multiple of 0.01 um, "
                          "so the spiral stays on the 5 nm grid and symmetric about its axis")


def flip(points):
    return [(px, -py) for px, py in points][::-1]


def snap_grid(value):
    return int(round(value / tech.GRID)) * tech.GRID


# ---- the pi model

# Aluminium's temperature coefficient, from the kit's ngspice library, where
# its parasitic metal resistor (Rparasitic in resistors_mod.lib) carries
# TC1 = 0.00353 per K about 27 C. The interconnect file gives none.
ALPHA_AL = 3.53e-3
TNOM_C = 27.0

# The kit gives no substrate resistivity. This is an assumption, as is the
# silicon permittivity, which is common knowledge.
RHO_SUBSTRATE = 0.5        # ohm m, that is 50 ohm cm
EPS_SILICON = 11.9

# current-sheet coefficients for an octagon, from "Simple Accurate Expressions
# for Planar Spiral Inductances" (Mohan, del Mar Hershenson, Boyd and Lee),
# section II-C, table II
SHEET_C1, SHEET_C2, SHEET_C3, SHEET_C4 = 1.07, 2.29, 0.0, 0.19

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
OCTAGON_PERIMETER = 8 * (math.sqrt(2) - 1)  # perimeter over the distance across flats
ROOT2 = math.sqrt(2)


@dataclass(frozen=True)
class Metal:
    sheet_ohm: float
    thickness_m: float

    def rho(self, temp_c):
        return self.sheet_ohm * self.thickness_m * (1 + ALPHA_AL * (temp_c - TNOM_C))

    def corner_hz(self, temp_c):
        """The frequency at which the skin depth is the thickness: rho / (pi mu0 t^2)."""
        return self.rho(temp_c) / (math.pi * MU0 * self.thickness_m ** 2)


@dataclass(frozen=True)
class Technology:
    """What the model takes from the interconnect file, in SI units."""
    top2: Metal
    top1: Metal
    via_ohm: float
    height_m: float          # TopMetal2's bottom over the substrate
    permittivity: float      # of the oxide below TopMetal2
    gap_m: float             # from TopMetal1's top to TopMetal2's bottom
    gap_permittivity: float

    @classmethod
    def read(cls, interconnect=None):
        from guardtile import stack
        interconnect = interconnect or stack.read()
        height, permittivity = interconnect.over_substrate("TopMetal2")
        gap, gap_permittivity = interconnect.gap("TopMetal2", "TopMetal1")
        return cls(Metal(interconnect.sheet_resistance("TopMetal2"), interconnect.thickness("TopMetal2") * 1e-6),
                   Metal(interconnect.sheet_resistance("TopMetal1"), interconnect.thickness("TopMetal1") * 1e-6),
                   interconnect.via_resistance("TopVia2"), height * 1e-6, permittivity, gap * 1e-6, gap_permittivity)


def internal(x):
    """u coth u for u = (1 + j) sqrt(x): a conductor's internal impedance over its DC resistance.

    The current enters one face of a slab (x = f / f_c, the skin depth equal
    to the thickness at x = 1), as in a spiral over a lossy substrate.
    """
    u = (1 + 1j) * math.sqrt(x)
    if abs(u) < 1e-3:
        return 1 + u * u / 3
    return u / cmath.tanh(u) if abs(u) < 20 else u


def bar_inductance(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Grover's and Ruehli's expression)."""
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5
                                          + 0.2235 * (width + thickness) / length)


def mutual_inductance(length, distance):
    """Partial mutual inductance of two parallel filaments of equal length, side by side."""
    ratio = length / distance
    return MU0 * length / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                          - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


@dataclass(frozen=True)
class PiModel:
    """The spiral's pi model: a series inductance and skin-effect ladder, a crossover capacitance, and at
    each port its oxide capacitance over a substrate R and C. Lengths in m."""
    w: float
    s: float
    d: float
    turns: int
    lead: float
    tech: Technology
    ladder: tuple = ()

    @classmethod
    def of(cls, w_um, s_um, d_um, turns, lead_um, technology=None, ladder=None):
        """Takes lengths from one 5 nm grid step, below what the spiral draws, so schematic studies can use it,
        up to the drawn spiral's upper ends; every formula divides by a length, so none may be zero."""
        params.count("turns", turns, 1, TURNS_MAX, error=SpiralError)
        params.check_range("w", w_um, tech.GRID, WIDTH_MAX, error=SpiralError)
        for name, value, most in (("s", s_um, SPACE_PER_WIDTH_MAX * w_um * 1000), ("d", d_um, OPENING_MAX),
                                  ("lead", lead_um, LEAD_MAX)):
            params.check_range(name, value, tech.GRID, most, error=SpiralError)
        return cls(w_um * 1e-6, s_um * 1e-6, d_um * 1e-6, turns, lead_um * 1e-6,
                   technology or Technology.read(), tuple(ladder if ladder is not None else LADDER))

    # geometry
    @property
    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * self.s

    @property
    def mean_diameter(self):
        return (self.d + self.outer) / 2

    @property
    def crossing_length(self):
        """TopMetal1 length of one underpass between its landings."""
        return self.w * (2 * ROOT2 - 1) + self.s * (3 * ROOT2 - 2)

    @property
    def length_top2(self):
        """TopMetal2 length along the centre line: the turns, less the port gap and the underpasses, and both leads."""
        jogs = 2 * (ROOT2 - 1) * (self.w + self.s) - self.crossing_length
        return (OCTAGON_PERIMETER * self.turns * self.mean_diameter - self.s
                + (self.turns - 1) * jogs + 2 * self.lead)

    @property
    def length_top1(self):
        return (self.turns - 1) * self.crossing_length

    @property
    def vias(self):
        return landing_cuts(round(self.w * 1e9))

    # inductance
    @property
    def inductance_spiral(self):
        fill = (self.outer - self.d) / (self.outer + self.d)
        return (MU0 * self.turns ** 2 * self.mean_diameter * SHEET_C1 / 2
                * (math.log(SHEET_C2 / fill) + SHEET_C3 * fill + SHEET_C4 * fill ** 2))

    @property
    def inductance_leads(self):
        """The two leads as a loop: each bar's self-inductance less their mutual, since they carry opposite currents."""
        if self.lead <= 0:
            return 0.0
        t = self.tech.top2.thickness_m
        return 2 * (bar_inductance(self.lead, self.w, t) - mutual_inductance(self.lead, self.w + self.s))

    @property
    def inductance(self):
        return self.inductance_spiral + self.inductance_leads

    # resistance
    def dc_resistance(self, temp_c=TNOM_C):
        parts = self.dc_parts(temp_c)
        return sum(parts.values())

    def dc_parts(self, temp_c=TNOM_C):
        scale = 1 + ALPHA_AL * (temp_c - TNOM_C)
        return {"top2": self.tech.top2.sheet_ohm * scale * self.length_top2 / self.w,
                "top1": self.tech.top1.sheet_ohm * scale * self.length_top1 / self.w,
                "vias": 2 * (self.turns - 1) * self.tech.via_ohm * scale / self.vias}

    def series_impedance(self, f, temp_c=TNOM_C, exact=True):
        """The series branch: the external inductance, each metal's internal impedance and the vias."""
        parts = self.dc_parts(temp_c)
        z = 1j * 2 * math.pi * f * self.inductance + parts["vias"]
        for metal, key in ((self.tech.top2, "top2"), (self.tech.top1, "top1")):
            if parts[key] == 0:
                continue
            x = f / metal.corner_hz(temp_c)
            z += parts[key] * (internal(x) if exact else ladder_impedance(self.ladder, x))
        return z

    def resistance(self, f, temp_c=TNOM_C, exact=True):
        return self.series_impedance(f, temp_c, exact).real

    def series_inductance(self, f, temp_c=TNOM_C, exact=True):
        return self.series_impedance(f, temp_c, exact).imag / (2 * math.pi * f)

    def q(self, f, temp_c=TNOM_C):
        z = self.series_impedance(f, temp_c)
        return z.imag / z.real

    # capacitance
    @property
    def oxide_capacitance(self):
        """Turns and leads to the substrate: the winding as one plate with its fringe, and each lead as a line."""
        h, t = self.tech.height_m, self.tech.top2.thickness_m
        band = self.turns * self.w + (self.turns - 1) * self.s
        perimeter = OCTAGON_PERIMETER * self.mean_diameter
        winding = perimeter * (self.turns * self.w / h + 0.77 + 1.06 * (band / h) ** 0.25 + 1.06 * math.sqrt(t / h))
        leads = 2 * self.lead * (self.w / h + 0.77 + 1.06 * (self.w / h) ** 0.25 + 1.06 * math.sqrt(t / h))
        return EPS0 * self.tech.permittivity * (winding + leads)

    @property
    def crossing_capacitance(self):
        """Between LA and LB: where each underpass crosses under the TopMetal2 path, about w by w."""
        return (self.turns - 1) * EPS0 * self.tech.gap_permittivity * self.w ** 2 / self.tech.gap_m

    @property
    def footprint(self):
        return OCTAGON_PERIMETER / 4 * self.outer ** 2

    @property
    def substrate_resistance(self):
        """The spreading resistance of a disc of the spiral's footprint on a half space: rho / 4 a."""
        return RHO_SUBSTRATE / (4 * math.sqrt(self.footprint / math.pi))

    @property
    def substrate_capacitance(self):
        return EPS0 * EPS_SILICON * RHO_SUBSTRATE / self.substrate_resistance

    def admittance(self, f, temp_c=TNOM_C, exact=False):
        """Y of the two-port LA, LB with SUB grounded."""
        omega = 2 * math.pi * f
        series = 1 / self.series_impedance(f, temp_c, exact) + 1j * omega * self.crossing_capacitance
        oxide = 1j * omega * self.oxide_capacitance / 2
        substrate = 1 / (2 * self.substrate_resistance) + 1j * omega * self.substrate_capacitance / 2
        shunt = 1 / (1 / oxide + 1 / substrate)
        return [[series + shunt, -series], [-series, series + shunt]]


def ladder_impedance(ladder, x):
    """Z / R_dc of the ladder at x = f / f_c: 1 plus each section, r_k in parallel with j x l_k."""
    z = 1.0 + 0j
    for r, l in ladder:
        z += 1 / (1 / r + 1 / (1j * x * l))
    return z


# The ladder that fit_ladder() gives, as (r_k, l_k): within 0.17% of u coth u
# in resistance and internal inductance over the fitted range.
LADDER = ((2.02486, 0.408382), (2.59127, 0.11822), (5.50558, 0.071336), (44.2033, 0.0686241))

# x = f / f_c over which the ladder is fitted: 1 to 60 GHz on TopMetal2 and
# TopMetal1 from -40 to 125 C
FIT_LOW, FIT_HIGH, FIT_POINTS = 0.25, 100.0, 60
SECTIONS = 4


def fit_ladder(sections=SECTIONS):
    """Least-squares fit of the ladder to u coth u, in log-spaced x, on resistance and internal inductance."""
    import numpy as np
    from scipy.optimize import least_squares

    xs = np.geomspace(FIT_LOW, FIT_HIGH, FIT_POINTS)
    target = np.array([internal(x) for x in xs])

    def residual(logs):
        pairs = list(zip(np.exp(logs[:sections]), np.exp(logs[sections:])))
        z = np.array([ladder_impedance(pairs, x) for x in xs])
        return np.concatenate([(z.real - target.real) / target.real, (z.imag - target.imag) / target.imag])

    taus = np.geomspace(1 / FIT_HIGH, 1 / FIT_LOW, sections)
    start = np.concatenate([np.log(np.geomspace(0.5, 8, sections)), np.log(np.geomspace(0.5, 8, sections) * taus)])
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12, max_nfev=20000)
    if not result.success:
        raise RuntimeError(f"the ladder fit did not converge: {result.message}")
    pairs = sorted(zip(np.exp(result.x[:sections]), np.exp(result.x[sections:])))
    return tuple((float(f"{r:.6g}"), float(f"{l:.6g}")) for r, l in pairs), float(np.max(np.abs(result.fun)))


# ---- models/inductor2.spice

LIBRARY = "models/inductor2.spice"
GENERATOR = "python3 -m guardtile.spiral"

# Each line is one .param of the subcircuit, in SI units, in the order ngspice
# evaluates them; w, s, d, nr_r and lead are its instance parameters.
FORMULAS = [
    ("n", "nr_r"),
    ("dout", "d + 2*n*w + 2*(n - 1)*s"),
    ("dmean", "(d + dout)/2"),
    ("fill", "(dout - d)/(dout + d)"),
    ("lspiral", "mu0*n*n*dmean*sheet_c1/2*(ln(sheet_c2/fill) + sheet_c3*fill + sheet_c4*fill*fill)"),
    ("lbar", "mu0*lead/(2*pi)*(ln(2*lead/(w + t2)) + 0.5 + 0.2235*(w + t2)/lead)"),
    ("mratio", "lead/(w + s)"),
    ("mbar", "mu0*lead/(2*pi)*(ln(mratio + sqrt(1 + mratio*mratio)) - sqrt(1 + 1/(mratio*mratio)) + 1/mratio)"),
    ("lext", "lspiral + 2*(lbar - mbar)"),
    ("lcross", "w*(2*sqrt(2) - 1) + s*(3*sqrt(2) - 2)"),
    ("len2", "8*(sqrt(2) - 1)*n*dmean - s + (n - 1)*(2*(sqrt(2) - 1)*(w + s) - lcross) + 2*lead"),
    ("len1", "(n - 1)*lcross"),
    ("vside", "max(1, floor((w - 2*tv2_enclose + tv2_space)/(tv2_size + tv2_space)))"),
    ("rdc2", "rs2*len2/w"),
    ("rdc1", "max(rs1*len1/w, rfloor)"),
    ("rvia", "max(2*(n - 1)*rv2/(vside*vside), rfloor)"),
    ("fc2", "rs2*t2/(pi*mu0*t2*t2)"),
    ("fc1", "rs1*t1/(pi*mu0*t1*t1)"),
    ("band", "n*w + (n - 1)*s"),
    ("cox", "eps0*er_ox*(8*(sqrt(2) - 1)*dmean*(n*w/h2 + 0.77 + 1.06*pow(band/h2, 0.25) + 1.06*sqrt(t2/h2))"
            " + 2*lead*(w/h2 + 0.77 + 1.06*pow(w/h2, 0.25) + 1.06*sqrt(t2/h2)))"),
    ("cx", "max((n - 1)*eps0*er_12*w*w/g12, cfloor)"),
    ("footprint", "2*(sqrt(2) - 1)*dout*dout"),
    ("rsub", "rho_sub/(4*sqrt(footprint/pi))"),
    ("csub", "eps0*eps_si*rho_sub/rsub"),
]

# A one-turn spiral has no underpass, vias or crossing capacitance; its
# elements keep these floors, because ngspice refuses a zero resistor.
R_FLOOR = 1e-6
C_FLOOR = 1e-21


def constants(technology):
    """The .param constants of the library, from the interconnect file and the model's assumptions."""
    return {
        "pi": math.pi, "mu0": MU0, "eps0": EPS0,
        "sheet_c1": SHEET_C1, "sheet_c2": SHEET_C2, "sheet_c3": SHEET_C3, "sheet_c4": SHEET_C4,
        "rs2": technology.top2.sheet_ohm, "t2": technology.top2.thickness_m,
        "rs1": technology.top1.sheet_ohm, "t1": technology.top1.thickness_m,
        "rv2": technology.via_ohm, "tv2_size": TV2_SIZE * 1e-9, "tv2_space": TV2_SPACE * 1e-9,
        "tv2_enclose": TV2_ENCLOSE * 1e-9,
        "h2": technology.height_m, "er_ox": technology.permittivity,
        "g12": technology.gap_m, "er_12": technology.gap_permittivity,
        "rho_sub": RHO_SUBSTRATE, "eps_si": EPS_SILICON, "rfloor": R_FLOOR, "cfloor": C_FLOOR,
    }


def library_text(technology, ladder=LADDER):
    lines = [
        f"* {LIBRARY}, written by {GENERATOR} from the kit's interconnect file; edit the generator, not this file",
        "* Pi model of the guardtile spiral: the series inductance and an R-L ladder for each metal's skin effect,",
        "* the crossing capacitance from LA to LB, and at each port the oxide capacitance over a substrate R and C.",
        "* Resistors carry aluminium's temperature coefficient; lengths are in m.",
        ".subckt inductor2 LA LB SUB w=6e-06 s=2e-06 d=6e-05 nr_r=2 lead=2e-05",
    ]
    for name, value in constants(technology).items():
        lines.append(f".param {name} = {value:.10g}")
    for name, expression in FORMULAS:
        lines.append(f".param {name} = {{{expression}}}")

    lines.append("Lext LA t0 {lext}")
    node = "t0"
    for metal, dc, corner in (("2", "rdc2", "fc2"), ("1", "rdc1", "fc1")):
        following = f"m{metal}0"
        lines.append(f"R{metal}0 {node} {following} {{{dc}}} tc1={ALPHA_AL}")
        node = following
        for k, (r, l) in enumerate(ladder, start=1):
            following = f"m{metal}{k}"
            lines.append(f"R{metal}{k} {node} {following} {{{r:.6g}*{dc}}} tc1={ALPHA_AL}")
            lines.append(f"L{metal}{k} {node} {following} {{{l:.6g}*{dc}/(2*pi*{corner})}}")
            node = following
    lines.append(f"Rvia {node} LB {{rvia}} tc1={ALPHA_AL}")
    lines.append("Cx LA LB {cx}")
    for port, middle in (("LA", "sa"), ("LB", "sb")):
        lines.append(f"Cox{port} {port} {middle} {{cox/2}}")
        lines.append(f"Rsub{port} {middle} SUB {{2*rsub}}")
        lines.append(f"Csub{port} {middle} SUB {{csub/2}}")
    lines.append(".ends inductor2")
    return "\n".join(lines) + "\n"


def main(argv):
    from pathlib import Path
    target = Path(argv[1]) if len(argv) > 1 else Path(LIBRARY)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(library_text(Technology.read()))
    print(f"wrote {target}")


if __name__ == "__main__":
    import sys
    main(sys.argv)
