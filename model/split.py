# Bitline split at sense enable

import dataclasses
import math
import tomllib

import numpy

CODES = 8
COLUMNS = 16
WORD = 0xFFFF
FIELDS = ("corner", "vdd_v", "sae_ps", "start_ps", "ramp_ps", "read_current_ua", "read_sigma_ua", "bitline_ff",
          "imbalance_mv", "slow_value", "sense_sigma_mv")


class ParameterError(ValueError):
    """A parameter set that is missing, garbled or out of range."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    vdd_v: float
    sae_ps: tuple        # SAE at half VDD for each code, from the row pulse start (RDP at half VDD)
    start_ps: float      # start of the slow bitline's fall, same origin
    ramp_ps: float       # rise of the read current from the start to its settled value, as the word line rises
    read_current_ua: float
    read_sigma_ua: float
    bitline_ff: float    # effective capacitance of the falling bitline, its partner floating
    imbalance_mv: float  # BL less BLB after the precharge is released, before any cell pulls
    slow_value: int      # the value whose read sets the current and start: 0 falls on BL, 1 on BLB
    sense_sigma_mv: float

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ParameterError("corner must be a name")
        try:
            sae = tuple(float(value) for value in self.sae_ps)
        except (TypeError, ValueError):
            raise ParameterError("sae_ps must be a list of numbers") from None
        if len(sae) != CODES:
            raise ParameterError(f"sae_ps has {len(sae)} codes, not {CODES}")
        object.__setattr__(self, "sae_ps", sae)
        if self.slow_value not in (0, 1) or isinstance(self.slow_value, bool):
            raise ParameterError(f"slow_value must be 0 or 1, not {self.slow_value!r}")
        object.__setattr__(self, "slow_value", int(self.slow_value))
        for name in FIELDS[1:]:
            if name in ("sae_ps", "slow_value"):
                continue
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{name} must be a number, not {value!r}")
            object.__setattr__(self, name, float(value))
        for name in ("vdd_v", "start_ps", "ramp_ps", "read_current_ua", "read_sigma_ua", "bitline_ff", "imbalance_mv",
                     "sense_sigma_mv"):
            if not math.isfinite(getattr(self, name)):
                raise ParameterError(f"{name} is not finite")
        if not all(math.isfinite(value) for value in sae):
            raise ParameterError("sae_ps holds a value that is not finite")
        for name in ("vdd_v", "read_current_ua", "bitline_ff"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("ramp_ps", "read_sigma_ua", "sense_sigma_mv"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")


def load_parameters(path):
    """Parameters of one corner from a file written by model/record.py."""
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    missing = [name for name in FIELDS if name not in table]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    unknown = sorted(set(table) - set(FIELDS) - {"run"})
    if unknown:
        raise ParameterError(f"{path} has unknown keys {', '.join(unknown)}")
    try:
        return Parameters(**{name: table[name] for name in FIELDS})
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def charge_window_ps(elapsed_ps, ramp_ps):
    """Time at the settled current that gives the charge of a current ramping up over ramp_ps, then settled."""
    elapsed_ps = numpy.clip(numpy.asarray(elapsed_ps, dtype=float), 0, None)
    if ramp_ps <= 0:
        return elapsed_ps
    return numpy.where(elapsed_ps < ramp_ps, elapsed_ps ** 2 / (2 * ramp_ps), elapsed_ps - ramp_ps / 2)


def split_mv(parameters, code, current_ua, value=None):
    """Split at SAE in mV on the side that falls: the charge that the read current has drawn by SAE over the
    bitline, plus the pair's imbalance where it helps that side. value defaults to the slow one."""
    value = numpy.asarray(parameters.slow_value if value is None else value)
    if numpy.any((value != 0) & (value != 1)):
        raise ValueError("a read value is 0 or 1")
    elapsed_ps = numpy.asarray(parameters.sae_ps)[numpy.asarray(code)] - parameters.start_ps
    # uA times ps over fF gives mV
    discharge = numpy.asarray(current_ua, dtype=float) * charge_window_ps(elapsed_ps, parameters.ramp_ps)
    return discharge / parameters.bitline_ff + numpy.where(value == 1, 1.0, -1.0) * parameters.imbalance_mv


@dataclasses.dataclass(frozen=True)
class Parts:
    currents_ua: numpy.ndarray   # (parts, columns, value): read current of the cell read for value 0 and for 1
    offsets_mv: numpy.ndarray    # (parts, columns): BL less BLB at which an amplifier's Q turns from 0 to 1


def draw_parts(parameters, count, seed=1):
    """A fixed-seed population of parts: each column's cell currents and amplifier offset."""
    if count < 1:
        raise ValueError("draw at least one part")
    generator = numpy.random.default_rng(seed)
    currents = generator.normal(parameters.read_current_ua, parameters.read_sigma_ua, (count, COLUMNS, 2))
    offsets = generator.normal(0.0, parameters.sense_sigma_mv, (count, COLUMNS))

    # Clip a draw below zero, which reads as no current at all
    return Parts(numpy.clip(currents, 0, None), offsets)


def passes(parameters, parts, word=WORD):
    """Pass of every read, shape (parts, codes, 2, columns): the word, then its complement, each freshly written."""
    if not 0 <= word < 1 << COLUMNS:
        raise ValueError(f"word {word:#x} is wider than {COLUMNS} bits")
    bits = (word >> numpy.arange(COLUMNS)) & 1
    values = numpy.stack([bits, 1 - bits])

    # Take each read's cell current: value 0 falls on BL, value 1 on BLB
    index = numpy.broadcast_to(values.T[None], (parts.currents_ua.shape[0], COLUMNS, 2))
    currents = numpy.take_along_axis(parts.currents_ua, index, axis=2).transpose(0, 2, 1)
    splits = split_mv(parameters, numpy.arange(CODES)[None, :, None, None], currents[:, None, :, :],
                      values[None, None])

    # Compare with the offset: a 1 needs BL - BLB above it, a 0 below it
    sign = numpy.where(values == 1, 1.0, -1.0)
    return splits > sign[None, None] * parts.offsets_mv[:, None, None, :]


def part_passes(read_passes):
    """Pass of each part at each code, shape (parts, codes): every column, both reads."""
    return numpy.asarray(read_passes).all(axis=(2, 3))


def first_pass(part_pass):
    """First passing code of each part, -1 where none passes."""
    part_pass = numpy.asarray(part_pass, dtype=bool)
    return numpy.where(part_pass.any(axis=1), part_pass.argmax(axis=1), -1)


def pick(first):
    """The code to fuse: the first pass plus one step, -1 for a part with no pass or no step left."""
    first = numpy.asarray(first)
    return numpy.where((first >= 0) & (first < CODES - 1), first + 1, -1)


def nominal_code(parameters, count=1000, seed=1, word=WORD):
    """First pass and picked code of the median part of a fixed-seed population."""
    first = first_pass(part_passes(passes(parameters, draw_parts(parameters, count, seed), word)))
    ranked = numpy.sort(numpy.where(first < 0, CODES, first))
    median = int(ranked[(count - 1) // 2])
    if median == CODES:
        return -1, -1
    return median, int(pick(median))
