# ---------------------------------------------------------------------------
# model.py  hybrid-pi system model of larlna
# ---------------------------------------------------------------------------
"""Small-signal and noise model of the whole larlna macro in its fixture.

Each npn13G2 is a hybrid-pi (gm, rpi, Cbe, Cbc, rbx, rbi, re, rc) with its
extrinsic base-collector, collector-substrate and substrate network, at its
own junction temperature. Around them stand RB, RC, RD, the trim ladder at
its code, Cin, Cc, Cout, the divider, RE, the damped bypasses, the coils with
their loss, the extracted capacitances, the pads, the 50 ohm source on the
board's ground, the 50 ohm with 100 fF load on VSS, and the returns of VSS
and of VSSIN, Le's own ground pin. Nodal analysis gives S-parameters; each
noise source is a current between two nodes, carried to the output by the
adjoint solution, which gives the noise figure and the noise parameters.

All values come from block simulations and the netlist (larlna.model_bench);
this module only holds the equations.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
import skrf
from scipy import optimize


# ---------------------------------------------------------------------------
# Constants
# ---------------------------------------------------------------------------
BOLTZMANN    = 1.380649e-23     # J/K
CHARGE       = 1.602176634e-19  # C
KELVIN       = 273.15
T0_K         = 290.0            # IEEE noise reference
Z0_OHM       = 50.0

# Fixture, as benches/fixture.inc and the row decks
SOURCE_OHM   = 50.0
PAD_IN_F     = 80e-15
LOAD_OHM     = 50.0
LOAD_F       = 100e-15
SUPPLY_OHM   = 0.5
SUPPLY_H     = 1e-9
GROUND_FLOOR = 1e-15            # fixture.inc floor of the ground return
VSSIN_H      = 0.1e-9           # VSSIN's pin, counted in Le, at le_scale 1

BAND_HZ      = (2e9, 6e9)
SPOT_HZ      = 4e9

# Trim ladder: unit counts of the fixed branch and of bits 0 to 3; bit 0
# is two units in series, the others units in parallel
LADDER_FIXED_UNITS  = 10
LADDER_BIT_UNITS    = (2, 1, 2, 4)
LADDER_BIT_SERIES   = (True, False, False, False)
SWITCH_WIDTH_WEIGHT = (1, 2, 4, 8)      # switch widths, in units of bit 0's
FIXED_WIDTH_WEIGHT  = 16                # fixed-branch switch, SFA and SFB


class ModelError(ValueError):
    """A parameter of the model that is missing, not a number or out of range."""


def _checked(value, name, positive=True, signed=False):
    """A finite float: positive, or not negative, or of either sign if signed."""
    if isinstance(value, bool):
        raise ModelError(f"{name} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} is {number}")
    if signed:
        return number
    if positive and number <= 0.0:
        raise ModelError(f"{name} {number} is not positive")
    if not positive and number < 0.0:
        raise ModelError(f"{name} {number} is negative")
    return number


# ---------------------------------------------------------------------------
# Elements
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Transistor:
    """One npn13G2 at its operating point."""

    gm:     float   # S, dIc/dVbe intrinsic
    rpi:    float   # ohm, 1/gpi
    cbe:    float   # F, junction and diffusion, with the B-E overlap
    cbc:    float   # F, intrinsic B-C junction
    cbcx:   float   # F, extrinsic B-C: overlap and parasitic emitter junction
    ccs:    float   # F, collector-substrate junction
    rbx:    float   # ohm, extrinsic base
    rbi:    float   # ohm, intrinsic base at the operating point
    re:     float   # ohm
    rc:     float   # ohm, extrinsic and intrinsic collector
    rbp:    float   # ohm, parasitic base, for its noise
    rsub:   float   # ohm, substrate network of the kit's subcircuit
    csub:   float   # F
    ic:     float   # A
    ib:     float   # A
    temp_k: float   # junction temperature

    def __post_init__(self):
        for name in ("gm", "rpi", "rbx", "rbi", "re", "rc", "rbp", "rsub", "ic", "temp_k"):
            _checked(getattr(self, name), name)
        for name in ("cbe", "cbc", "cbcx", "ccs", "csub", "ib"):
            _checked(getattr(self, name), name, positive=False)


@dataclass(frozen=True)
class Resistor:
    """A kit resistor: R with its body capacitance at each end."""

    r:   float
    c_a: float = 0.0
    c_b: float = 0.0

    def __post_init__(self):
        _checked(self.r, "r")
        _checked(self.c_a, "c_a", positive=False)
        _checked(self.c_b, "c_b", positive=False)


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor with its series resistance."""

    c:        float
    r_series: float = 0.0

    def __post_init__(self):
        _checked(self.c, "c")
        _checked(self.r_series, "r_series", positive=False)


@dataclass(frozen=True)
class Coil:
    """A lumped coil: L with its series loss."""

    l: float
    r: float

    def __post_init__(self):
        _checked(self.l, "l")
        _checked(self.r, "r", positive=False)


@dataclass(frozen=True)
class Ladder:
    """The trim ladder at one code: unit resistor and on-switch resistances."""

    unit:      Resistor
    code:      int
    switch_on: tuple        # ohm per bit 0 to 3, None for an open switch
    fixed_on:  float        # ohm of the fixed branch's switch

    def __post_init__(self):
        _checked(self.fixed_on, "fixed switch")
        if not (isinstance(self.code, int) and 0 <= self.code <= 15):
            raise ModelError(f"code {self.code!r} is not 0 to 15")
        if len(self.switch_on) != 4:
            raise ModelError("switch_on needs four bits")
        for bit, ohm in enumerate(self.switch_on):
            on = (self.code >> bit) & 1
            if on and ohm is None:
                raise ModelError(f"bit {bit} is on at code {self.code} but has no resistance")
            if ohm is not None:
                _checked(ohm, f"switch {bit}")

    def resistance(self):
        """DC resistance from VCCL to LADB."""
        conductance = 1.0 / (self.fixed_on + self.unit.r / LADDER_FIXED_UNITS)
        for bit, units in enumerate(LADDER_BIT_UNITS):
            if (self.code >> bit) & 1:
                branch = self.unit.r * units if LADDER_BIT_SERIES[bit] else self.unit.r / units
                conductance += 1.0 / (self.switch_on[bit] + branch)
        return 1.0 / conductance


def scaled_switches(measured, fixed_on):
    """Every bit switch's on-resistance from those measured, as 1 / width.

    The five switches share gate drive and length, with widths 1, 2, 4, 8
    and 16 (the fixed branch's, always on, which alone may be known).
    """
    _checked(fixed_on, "fixed switch")
    known = [(SWITCH_WIDTH_WEIGHT[bit], ohm) for bit, ohm in enumerate(measured)
             if ohm is not None]
    known.append((FIXED_WIDTH_WEIGHT, fixed_on))
    unit = sum(ohm * weight for weight, ohm in known) / len(known)
    return tuple(unit / weight for weight in SWITCH_WIDTH_WEIGHT)


@dataclass(frozen=True)
class Macro:
    """larlna at one corner and code: its elements and extracted capacitances."""

    q1a:        Transistor
    q1b:        Transistor
    q2:         Transistor
    rb:         Resistor        # collector to base of Q1
    rc:         Resistor        # LADB to LT
    rd:         Resistor        # across Lch
    rtop:       Resistor        # divider, VCCB to B2
    rbot:       Resistor        # divider, B2 to VSS
    re:         Resistor        # follower emitter to VSS
    rdamp_vcc:  Resistor
    rdamp_vccl: Resistor
    rtap:       Resistor        # lna_sense, VCCL to SENSE
    cin:        Capacitor
    cc:         Capacitor
    cout:       Capacitor
    cbyp_vcc:   Capacitor       # both VCC bypass MIMs
    cbyp_vccl:  Capacitor       # both VCCL bypass MIMs
    ladder:     Ladder
    lch:        Coil
    le:         Coil
    temp_k:     float           # ambient
    header_on:  float = 1e-3    # ohm of the buffer's header, VCC to VCCB
    ground_h:   float = 0.2e-9  # VSS return of the fixture
    vssin_h:    float = VSSIN_H # VSSIN return of the fixture, Le's own
    parasitics: tuple = ()      # (net, net, farad) between model nets
    base_feed:  float = 0.0     # extracted wiring, Cin's plate to Q1's bases
    protection: tuple = ()      # (net, net, farad) of the ESD pairs at their bias

    def __post_init__(self):
        _checked(self.temp_k, "temp_k")
        _checked(self.ground_h, "ground_h", positive=False)
        _checked(self.vssin_h, "vssin_h")
        _checked(self.base_feed, "base_feed", positive=False)
        _checked(self.header_on, "header_on")
        for net_a, net_b, farad in self.parasitics + self.protection:
            _checked(farad, f"capacitance {net_a} to {net_b}", positive=False)


# ---------------------------------------------------------------------------
# Nodal network with noise
# ---------------------------------------------------------------------------
class Network:
    """Nodal admittances over frequency, with noise currents between nodes.

    Node "0" is the reference. Every stamp takes an admittance array over the
    frequencies; a noise source is a current of one-sided density psd (A^2/Hz)
    between two nodes.
    """

    def __init__(self, frequency):
        self.frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        self.omega = 2 * np.pi * self.frequency
        self.nodes = {"0": -1}
        self.entries = []           # (row, column, admittance)
        self.sources = []           # (node, node, psd)

    def copy(self):
        """A network with the same nodes, stamps and sources, to add to."""
        other = Network(self.frequency)
        other.nodes = dict(self.nodes)
        other.entries = list(self.entries)
        other.sources = list(self.sources)
        return other

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def admittance(self, a, b, y):
        """Two-terminal admittance y between nodes a and b."""
        i, j = self.node(a), self.node(b)
        y = np.broadcast_to(np.asarray(y, dtype=complex), self.omega.shape)
        self.entries += [(i, i, y), (j, j, y), (i, j, -y), (j, i, -y)]

    def transconductance(self, a, b, c, d, g):
        """Current g (v(c) - v(d)) through the element from node a to node b."""
        i, j, k, m = self.node(a), self.node(b), self.node(c), self.node(d)
        g = np.broadcast_to(np.asarray(g, dtype=complex), self.omega.shape)
        self.entries += [(i, k, g), (i, m, -g), (j, k, -g), (j, m, g)]

    def noise(self, a, b, psd):
        """Noise current of one-sided density psd between nodes a and b."""
        self.node(a), self.node(b)
        self.sources.append((a, b, np.broadcast_to(np.asarray(psd, dtype=float),
                                                   self.omega.shape)))

    # ---- elements ---------------------------------------------------------
    def resistor(self, a, b, ohm, temp_k):
        self.admittance(a, b, 1.0 / ohm)
        self.noise(a, b, 4 * BOLTZMANN * temp_k / ohm)

    def capacitor(self, a, b, farad):
        if farad > 0.0:
            self.admittance(a, b, 1j * self.omega * farad)

    def branch(self, a, b, ohm, impedance, temp_k):
        """One branch of impedance Z holding a series R; its noise is 4kTR / |Z|^2."""
        self.admittance(a, b, 1.0 / impedance)
        if ohm > 0.0:
            self.noise(a, b, 4 * BOLTZMANN * temp_k * ohm / np.abs(impedance) ** 2)

    def series_rl(self, a, b, ohm, henry, temp_k):
        self.branch(a, b, ohm, ohm + 1j * self.omega * henry, temp_k)

    def series_rc(self, a, b, ohm, farad, temp_k):
        self.branch(a, b, ohm, ohm + 1.0 / (1j * self.omega * farad), temp_k)

    # ---- solutions --------------------------------------------------------
    def matrix(self):
        size = len(self.nodes) - 1
        y = np.zeros(self.omega.shape + (size, size), dtype=complex)
        for i, j, value in self.entries:
            if i >= 0 and j >= 0:
                y[:, i, j] += value
        return y

    def vector(self, plus, minus="0"):
        """Unit vector of v(plus) - v(minus)."""
        e = np.zeros(len(self.nodes) - 1)
        if self.nodes[plus] >= 0:
            e[self.nodes[plus]] += 1.0
        if self.nodes[minus] >= 0:
            e[self.nodes[minus]] -= 1.0
        return e

    def adjoint(self, plus, minus="0"):
        """z with v(plus) - v(minus) = sum z_k i_k for currents i_k into nodes k."""
        y = self.matrix()
        e = np.broadcast_to(self.vector(plus, minus).astype(complex), y.shape[:-1])
        return np.linalg.solve(np.swapaxes(y, -1, -2), e[..., None])[..., 0]

    def transfer(self, z, a, b):
        """Gain from a unit current from node b into node a, through adjoint z."""
        za = z[:, self.nodes[a]] if self.nodes[a] >= 0 else 0.0
        zb = z[:, self.nodes[b]] if self.nodes[b] >= 0 else 0.0
        return za - zb

    def noise_density(self, z):
        """Output noise density (V^2/Hz) at the adjoint's output, each source summed."""
        total = np.zeros(self.omega.shape)
        for a, b, psd in self.sources:
            total += np.abs(self.transfer(z, a, b)) ** 2 * psd
        return total


# ---------------------------------------------------------------------------
# Stamps of the macro
# ---------------------------------------------------------------------------
def stamp_transistor(net, name, q, collector, base, emitter, substrate_return="vss"):
    """npn13G2 as hybrid-pi; internal nodes are NAME.bx, .bi, .ei, .ci, .s."""
    bx, bi, ei, ci, s = (f"{name}.{node}" for node in ("bx", "bi", "ei", "ci", "s"))
    w = net.omega

    # Terminal resistances, thermal noise at the junction temperature
    net.resistor(base, bx, q.rbx, q.temp_k)
    net.resistor(bx, bi, q.rbi, q.temp_k)
    net.resistor(emitter, ei, q.re, q.temp_k)
    net.resistor(collector, ci, q.rc, q.temp_k)

    # ngspice's VBIC puts the thermal noise of rbp across re; the model keeps
    # it there so that it follows the transistor figure
    net.noise(emitter, ei, 4 * BOLTZMANN * q.temp_k / q.rbp)

    # Intrinsic device
    net.admittance(bi, ei, 1.0 / q.rpi + 1j * w * q.cbe)
    net.capacitor(bi, ci, q.cbc)
    net.transconductance(ci, ei, bi, ei, q.gm)
    net.noise(ci, ei, 2 * CHARGE * q.ic)
    net.noise(bi, ei, 2 * CHARGE * q.ib)

    # Extrinsic base-collector, collector-substrate and substrate network
    net.capacitor(bx, collector, q.cbcx)
    net.capacitor(collector, s, q.ccs)
    net.admittance(s, substrate_return, 1.0 / q.rsub + 1j * w * q.csub)
    net.noise(s, substrate_return, 4 * BOLTZMANN * q.temp_k / q.rsub)


def stamp_resistor(net, a, b, r, temp_k, body="vss"):
    net.resistor(a, b, r.r, temp_k)
    net.capacitor(a, body, r.c_a)
    net.capacitor(b, body, r.c_b)


def stamp_capacitor(net, a, b, c, temp_k):
    net.series_rc(a, b, c.r_series, c.c, temp_k)


def stamp_ladder(net, ladder, temp_k):
    """Fixed branch and bits, each through its PMOS from VCCL, to LADB."""
    unit = ladder.unit
    net.resistor("vccl", "xtrim_nf", ladder.fixed_on, temp_k)
    for _ in range(LADDER_FIXED_UNITS):
        stamp_resistor(net, "xtrim_nf", "ladb", unit, temp_k)

    for bit, units in enumerate(LADDER_BIT_UNITS):
        rail = f"xtrim_n{bit}"
        if (ladder.code >> bit) & 1:
            net.resistor("vccl", rail, ladder.switch_on[bit], temp_k)
        if LADDER_BIT_SERIES[bit]:
            middle = f"xtrim_n{bit}mid"
            stamp_resistor(net, rail, middle, unit, temp_k)
            stamp_resistor(net, middle, "ladb", unit, temp_k)
        else:
            for _ in range(units):
                stamp_resistor(net, rail, "ladb", unit, temp_k)


def macro_network(macro, frequency):
    """The macro and the fixture's supplies and pads, ports left open."""
    net = Network(frequency)
    t = macro.temp_k

    # Fixture: supply pads and wires to the ideal source, both ground returns;
    # node 0 is the board's ground, which the source and the input pad share
    net.series_rl("vcc", "0", SUPPLY_OHM, SUPPLY_H, t)
    net.series_rl("vccl", "0", SUPPLY_OHM, SUPPLY_H, t)
    net.admittance("vss", "0", 1.0 / (1j * net.omega * max(macro.ground_h, GROUND_FLOOR)))
    net.admittance("vssin", "0", 1.0 / (1j * net.omega * macro.vssin_h))
    net.capacitor("in", "0", PAD_IN_F)
    net.capacitor("out", "vss", LOAD_F)

    # Gain stage
    stamp_transistor(net, "q1a", macro.q1a, "col", "xstage_b", "e")
    stamp_transistor(net, "q1b", macro.q1b, "col", "xstage_b", "e")
    plate = "xstage_b"
    if macro.base_feed > 0:
        plate = "xstage_b.plate"
        net.resistor(plate, "xstage_b", macro.base_feed, t)
    stamp_capacitor(net, plate, "in", macro.cin, t)
    stamp_resistor(net, "col", "xstage_b", macro.rb, t)
    stamp_resistor(net, "col", "lt", macro.rd, t)
    stamp_resistor(net, "ladb", "lt", macro.rc, t)
    net.series_rl("lt", "col", macro.lch.r, macro.lch.l, t)
    net.series_rl("e", "vssin", macro.le.r, macro.le.l, t)

    # Trim ladder, VCCL bypass and sense tap
    stamp_ladder(net, macro.ladder, t)
    stamp_capacitor(net, "vccl", "xtrim_dampl", macro.cbyp_vccl, t)
    stamp_resistor(net, "xtrim_dampl", "vss", macro.rdamp_vccl, t)
    stamp_resistor(net, "vccl", "sense", macro.rtap, t)

    # Follower buffer behind its header, and its bypass
    net.resistor("vcc", "xbuffer_vccb", macro.header_on, t)
    stamp_transistor(net, "q2", macro.q2, "xbuffer_vccb", "xbuffer_b2", "xbuffer_e2")
    stamp_capacitor(net, "xbuffer_b2", "col", macro.cc, t)
    stamp_resistor(net, "xbuffer_vccb", "xbuffer_b2", macro.rtop, t)
    stamp_resistor(net, "xbuffer_b2", "vss", macro.rbot, t)
    stamp_resistor(net, "xbuffer_e2", "vss", macro.re, t)
    stamp_capacitor(net, "xbuffer_e2", "out", macro.cout, t)
    stamp_capacitor(net, "xbuffer_vccb", "xbuffer_dampv", macro.cbyp_vcc, t)
    stamp_resistor(net, "xbuffer_dampv", "vss", macro.rdamp_vcc, t)

    # Extracted capacitances
    for net_a, net_b, farad in macro.parasitics:
        net.capacitor(net_a, net_b, farad)

    # ESD pairs as their junction and wiring capacitance: reverse-biased or
    # unbiased, they conduct fA. Each diode's 6 to 8 ohm of series resistance
    # is left out, omega R C being under 0.05 at 30 GHz.
    for net_a, net_b, farad in macro.protection:
        net.capacitor(net_a, net_b, farad)
    return net


# ---------------------------------------------------------------------------
# Figures of a network between two ports
# ---------------------------------------------------------------------------
PORTS = (("in", "0"), ("out", "vss"))


def port_impedances(net, ports=PORTS):
    """Open-circuit Z matrix between the given node pairs."""
    y = net.matrix()
    injections = np.stack([net.vector(plus, minus) for plus, minus in ports], axis=-1)
    volts = np.linalg.solve(y, np.broadcast_to(injections.astype(complex),
                                               y.shape[:-1] + (len(ports),)))
    return np.einsum("np,fnq->fpq", injections, volts)


def network_s(net, ports=PORTS):
    """S-parameters between two ports in 50 ohm, as a scikit-rf Network.

    Each port is terminated in Z0 and driven in turn by a Norton source of
    Es / Z0; then S_ij = 2 V_i / Es - delta_ij, which stays defined where a
    port alone would float.
    """
    terminated = net.copy()
    for plus, minus in ports:
        terminated.admittance(plus, minus, 1.0 / Z0_OHM)
    z = port_impedances(terminated, ports)
    s = 2 * z / Z0_OHM - np.eye(len(ports))
    return skrf.Network(frequency=skrf.Frequency.from_f(net.frequency, unit="Hz"),
                        s=s, z0=Z0_OHM)


def network_noise_figure_db(net, source_admittance=1 / SOURCE_OHM, ports=PORTS):
    """NF from a noiseless source at 290 K into a noiseless 50 ohm load.

    F = 1 + Sout / (|H|^2 4 k T0 Gs), with H the gain from the source's
    Norton current to the output; the network is left unchanged.
    """
    (plus_in, minus_in), (plus_out, minus_out) = ports
    loaded = net.copy()
    loaded.admittance(plus_in, minus_in, source_admittance)
    loaded.admittance(plus_out, minus_out, 1.0 / LOAD_OHM)

    z = loaded.adjoint(plus_out, minus_out)
    gain = loaded.transfer(z, plus_in, minus_in)
    density = loaded.noise_density(z)
    conductance = np.real(np.broadcast_to(source_admittance, net.omega.shape))
    factor = 1 + density / (np.abs(gain) ** 2 * 4 * BOLTZMANN * T0_K * conductance)
    return 10 * np.log10(factor)


@dataclass(frozen=True)
class NoiseParameters:
    """Noise parameters of a two-port over frequency."""

    frequency:   np.ndarray
    nfmin_db:    np.ndarray
    rn_ohm:      np.ndarray
    y_opt:       np.ndarray                     # S
    correlation: np.ndarray = field(repr=False)  # <[e, i] [e, i]^H>

    @property
    def gamma_opt(self):
        z_opt = 1.0 / self.y_opt
        return (z_opt - Z0_OHM) / (z_opt + Z0_OHM)

    def noise_figure_db(self, z_source):
        """NF from a source impedance: 1 + <|e + Zs i|^2> / (4 k T0 Rs)."""
        z_source = np.broadcast_to(np.asarray(z_source, dtype=complex), self.y_opt.shape)
        w = np.stack([np.ones_like(z_source), z_source], axis=-1)
        power = np.einsum("fi,fij,fj->f", w, self.correlation, np.conj(w)).real
        return 10 * np.log10(1 + power / (4 * BOLTZMANN * T0_K * z_source.real))


def network_noise_parameters(net, ports=PORTS):
    """NFmin, Rn and Yopt of a two-port from its noise sources.

    With the ports open, each source gives open-circuit voltages v1, v2; the
    chain form refers them to the input as e = v1 - (Z11/Z21) v2 in series
    and i = -v2/Z21 in shunt. With i = Ycor e + iu, Rn = <|e|^2>/4kT0,
    Gu = <|iu|^2>/4kT0, Gopt = sqrt(Gu/Rn + Gcor^2), Bopt = -Bcor and
    Fmin = 1 + 2 Rn (Gopt + Gcor). A noiseless Z0 across the output, which
    moves none of them, keeps the output port from floating.
    """
    net = net.copy()
    net.admittance(*ports[1], 1.0 / Z0_OHM)
    z = port_impedances(net, ports)
    z1 = net.adjoint(*ports[0])
    z2 = net.adjoint(*ports[1])

    correlation = np.zeros(net.omega.shape + (2, 2), dtype=complex)
    for a, b, psd in net.sources:
        v1 = net.transfer(z1, a, b)
        v2 = net.transfer(z2, a, b)
        vector = np.stack([v1 - z[:, 0, 0] / z[:, 1, 0] * v2, -v2 / z[:, 1, 0]], axis=-1)
        correlation += psd[:, None, None] * vector[:, :, None] * np.conj(vector[:, None, :])

    scale = 4 * BOLTZMANN * T0_K
    ee = correlation[:, 0, 0].real
    rn = ee / scale
    y_cor = correlation[:, 1, 0] / ee
    g_u = (correlation[:, 1, 1].real - np.abs(correlation[:, 1, 0]) ** 2 / ee) / scale
    g_opt = np.sqrt(g_u / rn + y_cor.real ** 2)
    y_opt = g_opt - 1j * y_cor.imag
    nfmin = 1 + 2 * rn * (g_opt + y_cor.real)
    return NoiseParameters(net.frequency, 10 * np.log10(nfmin), rn, y_opt, correlation)


def stability(network):
    """Rollett K and |Delta| over frequency."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) \
        / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, np.abs(delta)


# ---------------------------------------------------------------------------
# Figures of the macro
# ---------------------------------------------------------------------------
def s_parameters(macro, frequency):
    """S-parameters between IN and OUT against VSS, 50 ohm, pads included."""
    return network_s(macro_network(macro, frequency))


def noise_figure_db(macro, frequency):
    """IEEE NF from 50 ohm at 290 K into 50 ohm with 100 fF, as the noise deck."""
    return network_noise_figure_db(macro_network(macro, frequency))


def noise_parameters(macro, frequency):
    """Noise parameters at the IN pad, its 80 fF included."""
    return network_noise_parameters(macro_network(macro, frequency))


# ---------------------------------------------------------------------------
# Trim table
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class BiasPoint:
    """DC state of the gain stage at the reference code."""

    vccl:       float   # V at the pin
    vcol:       float   # V at COL
    ic:         float   # A, both halves
    beta:       float   # Ic / Ib
    slope:      float   # V per e-fold of Ic at COL: junction, RB and Le
    r_series:   float   # ohm, RC and the DC resistance of Lch with RD


def trim_ratios(bias, ladder_at, codes=range(16), reference=8):
    """Ic(code) / Ic(reference) from the ladder resistance at each code.

    VCCL - (R(code) + r_series) Ic (1 + 1/beta) = Vcol(Ic), with
    Vcol(Ic) = Vcol(reference) + slope ln(Ic / Ic(reference)), solved for Ic.
    """
    def current(code):
        resistance = ladder_at(code).resistance() + bias.r_series

        def excess(ic):
            vcol = bias.vcol + bias.slope * math.log(ic / bias.ic)
            return bias.vccl - vcol - resistance * ic * (1 + 1 / bias.beta)

        highest = bias.vccl / resistance
        if excess(highest) >= 0 or excess(highest * 1e-6) <= 0:
            raise ModelError(f"no collector current at code {code}")
        return optimize.brentq(excess, highest * 1e-6, highest, xtol=1e-15, rtol=1e-12)

    ic_reference = current(reference)
    return [current(code) / ic_reference for code in codes]


# ---------------------------------------------------------------------------
# Band figures
# ---------------------------------------------------------------------------
def worst(values, sense):
    """The least ('min') or greatest ('max') of a set of figures."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ModelError("worst of no figures or of one that is not finite")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ModelError(f"sense {sense!r} is neither min nor max")


def band_figures(macro, points=81):
    """Model figures over 2 to 6 GHz and the NF at 4 GHz."""
    frequency = np.linspace(BAND_HZ[0], BAND_HZ[1], points)
    network = s_parameters(macro, frequency)
    s_db = 20 * np.log10(np.abs(network.s))
    nf = noise_figure_db(macro, np.array([SPOT_HZ]))[0]
    noise = noise_parameters(macro, np.array([SPOT_HZ]))
    return {
        "s21_min_db":  worst(s_db[:, 1, 0], "min"),
        "s11_max_db":  worst(s_db[:, 0, 0], "max"),
        "s22_max_db":  worst(s_db[:, 1, 1], "max"),
        "nf_4g_db":    float(nf),
        "nfmin_4g_db": float(noise.nfmin_db[0]),
        "rn_4g_ohm":   float(noise.rn_ohm[0]),
    }
