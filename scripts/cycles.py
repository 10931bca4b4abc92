from dataclasses import dataclass, field

EDGE_NS = 0.1


# PHASE TABLE
# Times in ns from the cycle's clock edge. The 1.5 to 1.95 V band has one table for every
# corner, set at ss.
@dataclass(frozen=True)
class PhaseTable:
    cycle_ns: float = 10.0
    precharge_off: tuple = (0.0, 5.0)           # PCHB high
    wordline_read: tuple = (0.3, 2.5)
    wordline_write: tuple = (0.3, 4.0)
    sense: tuple = (2.5, 4.5)
    write_enable: tuple = (0.3, 4.5)


NOMINAL = PhaseTable()

# LOW-VOLTAGE BAND
# Below 1.5 V the gates are two to three times slower. The fire must still land inside the
# wordline, and the read select (WLRF, then four gates) must open before SAE, so the wordline
# and SAE move out while WLEN keeps its 0.3 ns start. Each table holds from its supply up to
# the next band's.
NOMINAL_FLOOR = 1.5
LOW_BAND = (
    (1.3, PhaseTable(cycle_ns=15.0, precharge_off=(0.0, 7.5), wordline_read=(0.3, 4.5),
                     wordline_write=(0.3, 6.0), sense=(4.5, 7.0), write_enable=(0.3, 6.5))),
    (1.05, PhaseTable(cycle_ns=25.0, precharge_off=(0.0, 12.5), wordline_read=(0.3, 8.0),
                      wordline_write=(0.3, 10.0), sense=(8.0, 11.5), write_enable=(0.3, 11.0))),
)
LOW_BAND_FLOOR = LOW_BAND[-1][0]


def band_table(supply):
    """The phase table that holds at SUPPLY in volts."""
    if supply >= NOMINAL_FLOOR:
        return NOMINAL
    for lowest, table in LOW_BAND:
        if supply >= lowest:
            return table
    raise ValueError(f"no phase table below {LOW_BAND_FLOOR:g} V: {supply:g} V")

PHASE_OHM = 200
INPUT_OHM = 500
OUTPUT_LOAD_FF = 20


@dataclass
class Cycle:
    write: bool
    address: int                                # A[4:0], A0 selects the column
    word: int = 0                               # data in, for a write
    trim: int = 1
    assist: bool = True
    wren_skew_ns: float = 0.0                   # WREN's rise after the table's, for skew runs

    @property
    def row(self):
        return self.address >> 1

    @property
    def column(self):
        return self.address & 1


def checkerboard(row, column):
    """The word that the function test stores: 0xFF where row + A0 is odd, inverted in rows 7 and 8."""
    word = 0xFF if (row + column) % 2 else 0x00
    return word ^ 0xFF if row in (7, 8) else word


def function_sequence():
    addresses = [(row << 1) | column for row in (0, 7, 8, 15) for column in (0, 1)]
    sequence = []
    for inverse in (False, True):
        for address in addresses:
            word = checkerboard(address >> 1, address & 1) ^ (0xFF if inverse else 0)
            sequence.append(Cycle(True, address, word))
        for address in addresses:
            word = checkerboard(address >> 1, address & 1) ^ (0xFF if inverse else 0)
            sequence.append(Cycle(False, address, word))
    return sequence


def row_pair_sequence():
    """The real rows in pairs that differ only in A4 (0 and 8, 7 and 15), each with its own word
    holding both levels, all written and then all read: two addresses that reach one row, or one
    that reaches none, read back wrong."""
    addresses = [0, 16, 15, 31]                 # rows 0 and 8 at A0 = 0, rows 7 and 15 at A0 = 1
    words = [0x0F, 0xF0, 0x3C, 0xC3]
    sequence = [Cycle(True, address, word) for address, word in zip(addresses, words)]
    sequence += [Cycle(False, address, word) for address, word in zip(addresses, words)]
    return sequence


@dataclass
class Waveform:
    """A logic signal as (time in ns, level 0 or 1) corners, with finite edges."""
    points: list = field(default_factory=lambda: [(0.0, 0)])

    def level(self):
        return self.points[-1][1]

    def set(self, time, level):
        if level == self.level():
            return
        if time < self.points[-1][0]:
            raise ValueError(f"edge at {time} ns overlaps the previous one")
        if time > self.points[-1][0]:
            self.points.append((time, 1 - level))
        self.points.append((time + EDGE_NS, level))

    def pwl(self):
        words = []
        for time, level in self.points:
            words.append(f"{time:g}n {'{vdd}' if level else '0'}")
        return "pwl(" + " ".join(words) + ")"


def waveforms(sequence, table=NOMINAL):
    """Every bench-driven input of the macro over a sequence of cycles."""
    names = ["PCHB", "WLEN", "SAE", "WREN", "NBLEN", "TRIM0", "TRIM1"]
    names += [f"A{k}" for k in range(5)] + [f"DIN{k}" for k in range(8)]
    signals = {name: Waveform() for name in names}
    for index, cycle in enumerate(sequence):
        start = index * table.cycle_ns
        for k in range(5):
            signals[f"A{k}"].set(start, (cycle.address >> k) & 1)
        for k in range(8):
            signals[f"DIN{k}"].set(start, (cycle.word >> k) & 1 if cycle.write else signals[f"DIN{k}"].level())
        signals["NBLEN"].set(start, int(cycle.assist))
        signals["TRIM0"].set(start, cycle.trim & 1)
        signals["TRIM1"].set(start, (cycle.trim >> 1) & 1)
        wordline = table.wordline_write if cycle.write else table.wordline_read
        pulses = [("PCHB", table.precharge_off), ("WLEN", wordline)]
        if cycle.write:
            rise, fall = table.write_enable
            pulses.append(("WREN", (rise + cycle.wren_skew_ns, fall)))
        else:
            pulses.append(("SAE", table.sense))
        for name, (rise, fall) in pulses:
            signals[name].set(start + rise, 1)
            signals[name].set(start + fall, 0)
    return signals


def source_cards(sequence, static=None, table=NOMINAL):
    """Sources with their series resistance, one per macro input; static inputs stay at 0 or vdd."""
    cards = []
    for name, wave in waveforms(sequence, table).items():
        node = name.lower()
        ohm = PHASE_OHM if name in ("PCHB", "WLEN", "SAE", "WREN") else INPUT_OHM
        if static and name in static:
            cards.append(f"V{node} {node}_source 0 {'{vdd}' if static[name] else '0'}")
        elif len(wave.points) == 1:
            cards.append(f"V{node} {node}_source 0 0")
        else:
            cards.append(f"V{node} {node}_source 0 {wave.pwl()}")
        cards.append(f"R{node} {node}_source {node} {ohm}")
    return cards


def macro_instance():
    pins = [f"a{k}" for k in range(5)] + [f"din{k}" for k in range(8)] + [f"dout{k}" for k in range(8)]
    pins += ["wlen", "pchb", "sae", "wren", "nblen", "trim0", "trim1", "vdd", "0"]
    cards = ["Xdut " + " ".join(pins) + " terneg"]
    cards += [f"Cdout{k} dout{k} 0 {OUTPUT_LOAD_FF}f" for k in range(8)]
    return cards
