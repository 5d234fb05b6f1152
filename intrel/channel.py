from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls
from skrf import Frequency
from skrf.network import cascade_list
from skrf.media import DefinedGammaZ0, DistributedCircuit

from intrel import sim

ROOT = Path(__file__).resolve().parent.parent
PORT_OHMS = 50.0
REFERENCE_HZ = 5e9
FIT_TOP_HZ = 40e9
AC_STEP_HZ = 10e6
AC_TOP_HZ = 15e9


@dataclass(frozen=True)
class Channel:
    """One side of a differential channel.

    The lossy section is `length` metres of R(f) = rdc + rs sqrt(f) ohm/m, L H/m, C F/m and
    G(f) = 2 pi f C tan_delta S/m, cut into `sections` ladder sections. The lossless lines of
    `flight` (delays in s) follow it, with the connector (series H, shunt F at each end)
    between them.
    """

    name: str
    length: float
    rdc: float
    rs: float
    inductance: float
    capacitance: float
    tan_delta: float
    sections: int
    flight: tuple
    connector: tuple = ()
    flight_ohms: float = 50.0
    coupling: float = 100e-9
    skin_band: tuple = (20e6, 30e9)
    skin_branches: int = 7
    dielectric_band: tuple = (30e6, 100e9)
    dielectric_branches: int = 6

    @property
    def z0(self):
        return float(np.sqrt(self.inductance / self.capacitance))

    @property
    def ladder_delay(self):
        return float(self.length * np.sqrt(self.inductance * self.capacitance))

    @property
    def flight_delay(self):
        delay = self.ladder_delay + sum(self.flight)
        if self.connector:
            inductance, capacitance = self.connector
            delay += np.sqrt(inductance * 2 * capacitance)
        return float(delay)


# the ladder holds the loss of the whole route in a fraction of its delay, so
# rs and tan_delta are equivalent values, larger than those of the bare laminate
SHORT = Channel(
    name="short",
    length=0.018,
    rdc=55.0,
    rs=0.0245,
    inductance=330e-9,
    capacitance=132e-12,
    tan_delta=0.093,
    sections=40,
    flight=(280e-12,),
)

LONG = Channel(
    name="long",
    length=0.054,
    rdc=74.0,
    rs=0.0267,
    inductance=330e-9,
    capacitance=132e-12,
    tan_delta=0.108,
    sections=120,
    flight=(640e-12, 1000e-12),
    connector=(0.25e-9, 0.06e-12),
)

CHANNELS = {"short": SHORT, "long": LONG}


# line impedances
def skin_impedance(channel, f):
    """Skin term per metre, Rs sqrt(f) with its equal internal reactance."""
    return channel.rs * np.sqrt(np.asarray(f, dtype=float)) * (1 + 1j)


def series_impedance(channel, f):
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return channel.rdc + skin_impedance(channel, f) + 1j * omega * channel.inductance


# A constant C with these loss tangents is far from causal and no R-C branch set can
# follow it, so the dielectric is a wideband Debye one whose C and tan(delta) are the
# given values at 5 GHz.
def _debye_spread(channel, f):
    low, high = channel.dielectric_band
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return np.log((2 * np.pi * high + 1j * omega) / (2 * np.pi * low + 1j * omega)) / np.log(high / low)


def dielectric_capacitance(channel):
    """High-frequency capacitance and relaxing part of a wideband Debye dielectric, per metre."""
    spread = _debye_spread(channel, REFERENCE_HZ)
    relaxing = channel.capacitance * channel.tan_delta / -spread.imag
    return channel.capacitance - relaxing * spread.real, relaxing


def shunt_admittance(channel, f):
    """jw C(f) per metre, whose real part is G(f) = 2 pi f C tan(delta)."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    high_frequency, relaxing = dielectric_capacitance(channel)
    return 1j * omega * (high_frequency + relaxing * _debye_spread(channel, f))


def resistance(channel, f):
    return channel.rdc + channel.rs * np.sqrt(np.asarray(f, dtype=float))


def conductance(channel, f):
    return shunt_admittance(channel, f).real


# two-ports of one side
def _frequency(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f) & (f > 0)):
        raise ValueError("channel frequencies must be finite and above zero")
    return Frequency.from_f(f, unit="hz")


def _flight_line(frequency, ohms, delay):
    # the line is given by its propagation constant, because a 50 ohm line built from L and C
    # comes out a few 1e-15 ohm off and its renormalisation to the ports then nudges the
    # singular points of a lossless line by up to 3e-8 in S21.
    media = DefinedGammaZ0(frequency, z0_port=PORT_OHMS, z0=ohms, gamma=1j * frequency.w * delay)
    return media.line(1.0, unit="m")


def side(channel, f):
    """Network of one side between 50 ohm ports: coupling capacitor, distributed lossy line, lossless flight lines and connector."""
    frequency = _frequency(f)
    omega = frequency.w
    ports = DefinedGammaZ0(frequency, z0_port=PORT_OHMS, z0=PORT_OHMS)

    # the skin term's internal reactance goes into L(f), the relaxing dielectric into C(f)
    impedance = series_impedance(channel, frequency.f)
    admittance = shunt_admittance(channel, frequency.f)
    lossy = DistributedCircuit(frequency, z0_port=PORT_OHMS, R=impedance.real, L=impedance.imag / omega,
                               G=admittance.real, C=admittance.imag / omega)

    stages = [
        ports.capacitor(channel.coupling),
        lossy.line(channel.length, unit="m"),
        _flight_line(frequency, channel.flight_ohms, channel.flight[0]),
    ]
    for delay in channel.flight[1:]:
        inductance, capacitance = channel.connector
        stages += [
            ports.shunt_capacitor(capacitance),
            ports.inductor(inductance),
            ports.shunt_capacitor(capacitance),
            _flight_line(frequency, channel.flight_ohms, delay),
        ]
    return cascade_list(stages)


def abcd(channel, f):
    """ABCD matrix of one side, indexed by row, column and frequency."""
    return np.moveaxis(side(channel, f).a, 0, -1)


def s21(channel, f):
    """Per-side S21 between 50 ohm ports. With uncoupled sides it is also the differential Sdd21."""
    return side(channel, f).s[:, 1, 0]


def s11(channel, f):
    return side(channel, f).s[:, 0, 0]


def loss_db(channel, f):
    return -20 * np.log10(np.abs(s21(channel, f)))


# ladder branches
def _relaxation(f, corners):
    x = 1j * np.asarray(f, dtype=float)[:, None] / np.asarray(corners)[None, :]
    return x / (1 + x)


def _fit(target, f, corners):
    basis = _relaxation(f, corners)
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    values, _ = nnls(matrix, np.concatenate([target.real * weight, target.imag * weight]))
    return values


def skin_network(channel):
    """Parallel R-L branches per metre whose sum follows the skin term: list of (R, L)."""
    low, high = channel.skin_band
    # the branch sum goes flat outside its outer corners, so they sit well beyond the band
    corners = np.geomspace(low * 0.15, high * 5, channel.skin_branches)
    f = np.geomspace(low, high, 400)
    ohms = _fit(skin_impedance(channel, f), f, corners)
    return [(r, r / (2 * np.pi * corner)) for r, corner in zip(ohms, corners) if r > 0]


def dielectric_network(channel):
    """Series R-C branches per metre for the relaxing dielectric: high-frequency C and list of (R, C)."""
    low, high = channel.dielectric_band
    corners = np.geomspace(low / 2, high, channel.dielectric_branches)
    f = np.geomspace(low, FIT_TOP_HZ, 400)
    high_frequency, relaxing = dielectric_capacitance(channel)
    target = shunt_admittance(channel, f) - 2j * np.pi * f * high_frequency
    siemens = _fit(target, f, corners)
    return high_frequency, [(1 / g, g / (2 * np.pi * corner)) for g, corner in zip(siemens, corners) if g > 0]


# spice ladder
def _value(x):
    return f"{x:.6g}"


def spice(channel):
    n = channel.sections
    piece = channel.length / n
    skin = skin_network(channel)
    base_capacitance, dielectric = dielectric_network(channel)
    side = f"channel_{channel.name}_side"
    lines = [
        "* generated by python3 -m intrel.channel, do not edit",
        f"* z0 {channel.z0:.1f} ohm, flight delay {channel.flight_delay * 1e12:.0f} ps, "
        f"distributed line {loss_db(channel, REFERENCE_HZ)[0]:.2f} dB at 5 GHz",
        "",
        f".subckt channel_{channel.name} inp inn outp outn",
        f"xp inp outp {side}",
        f"xn inn outn {side}",
        ".ends",
        "",
        f".subckt {side} near far",
        f"cac near s0 {_value(channel.coupling)}",
    ]
    for k in range(1, n + 1):
        node = f"s{k - 1}"
        lines.append(f"l{k} {node} a{k} {_value(channel.inductance * piece)}")
        lines.append(f"r{k} a{k} b{k}_0 {_value(channel.rdc * piece)}")
        for j, (r, inductance) in enumerate(skin):
            tail = f"b{k}_{j + 1}" if j < len(skin) - 1 else f"s{k}"
            lines.append(f"rs{k}_{j} b{k}_{j} {tail} {_value(r * piece)}")
            lines.append(f"ls{k}_{j} b{k}_{j} {tail} {_value(inductance * piece)}")
        lines.append(f"c{k} s{k} 0 {_value(base_capacitance * piece)}")
        for j, (r, capacitance) in enumerate(dielectric):
            lines.append(f"rd{k}_{j} s{k} d{k}_{j} {_value(r / piece)}")
            lines.append(f"cd{k}_{j} d{k}_{j} 0 {_value(capacitance * piece)}")

    # flight lines and connector
    last = f"s{n}"
    for index, delay in enumerate(channel.flight):
        far = "far" if index == len(channel.flight) - 1 else f"f{index}"
        if index:
            inductance, capacitance = channel.connector
            lines.append(f"ccn{index}a {last} 0 {_value(capacitance)}")
            lines.append(f"lcn{index} {last} j{index} {_value(inductance)}")
            lines.append(f"ccn{index}b j{index} 0 {_value(capacitance)}")
            last = f"j{index}"
        lines.append(f"t{index} {last} 0 {far} 0 z0={_value(channel.flight_ohms)} td={_value(delay)} rel=10")
        last = far
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ngspice between 50 ohm ports
def ac_deck(names, step=AC_STEP_HZ, top=AC_TOP_HZ):
    """Each channel driven differentially behind 50 ohm a side into 50 ohm loads, .ac from one step up to top."""
    lines = [f"channel insertion loss {' '.join(names)}"]
    for name in names:
        lines.append(f".include {ROOT / 'channel' / f'{name}.spice'}")
    for name in names:
        lines += [
            f"vp_{name} srcp_{name} 0 dc 0 ac 0.5",
            f"vn_{name} srcn_{name} 0 dc 0 ac 0.5 180",
            f"rsp_{name} srcp_{name} inp_{name} 50",
            f"rsn_{name} srcn_{name} inn_{name} 50",
            f"x_{name} inp_{name} inn_{name} outp_{name} outn_{name} channel_{name}",
            f"rlp_{name} outp_{name} 0 50",
            f"rln_{name} outn_{name} 0 50",
        ]
    points = int(round(top / step))
    probes = " ".join(f"v(outp_{name}) v(outn_{name})" for name in names)
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin {points} {step:g} {top:g}",
        f"write ac.raw {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulated_s21(names, rundir, step=AC_STEP_HZ, top=AC_TOP_HZ):
    """Differential S21 of each channel from an ngspice .ac run: frequencies and a dict by name."""
    rundir = Path(rundir)
    sim.run(ac_deck(names, step, top), rundir, name="ac")
    raw = sim.read_raw(rundir / "ac.raw")
    f = raw["frequency"].real
    # the source is 1 V differential behind 100 ohm, so Sdd21 is twice the differential output
    return f, {name: 2 * (raw[f"v(outp_{name})"] - raw[f"v(outn_{name})"]) for name in names}


def main():
    folder = ROOT / "channel"
    folder.mkdir(exist_ok=True)
    for channel in CHANNELS.values():
        (folder / f"{channel.name}.spice").write_text(spice(channel))
        print(f"{channel.name}: {loss_db(channel, REFERENCE_HZ)[0]:.2f} dB at 5 GHz, "
              f"z0 {channel.z0:.1f} ohm, flight delay {channel.flight_delay * 1e12:.0f} ps")


if __name__ == "__main__":
    main()
