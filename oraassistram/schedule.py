"""Access schedules that the benches log beside their waveforms."""

from dataclasses import dataclass, field

from oraassistram import MeasureError

WORD_BITS = 16


@dataclass
class Access:
    kind: str
    address: int
    data: int
    edge: float


@dataclass
class Schedule:
    period: float = 0.0
    vdd: float = 0.0
    accesses: list = field(default_factory=list)
    expected_words: dict = field(default_factory=dict)
    events: dict = field(default_factory=dict)
    cells: dict = field(default_factory=dict)

    def reads(self):
        return [access for access in self.accesses if access.kind == "read"]


def parse_word(text, where):
    try:
        value = int(text, 16)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a hexadecimal word") from None
    if not 0 <= value < 1 << WORD_BITS:
        raise MeasureError(f"{where}: word {text} does not fit {WORD_BITS} bits")
    return value


def read_schedule(path):
    """Read a bench log: period, vdd, accesses, expected words and events, closed by 'end'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read log {path}: {error.strerror}") from None

    schedule = Schedule()
    ended = False
    for number, fields in enumerate(lines, start=1):
        where = f"{path} line {number}"
        if ended:
            raise MeasureError(f"{where}: text after the end line")
        try:
            key = fields[0]
            if key == "end":
                ended = True
            elif key in ("period", "vdd") and len(fields) == 2:
                setattr(schedule, key, float(fields[1]))
            elif key in ("write", "read", "masked") and len(fields) == 4:
                schedule.accesses.append(Access(key, int(fields[1]), parse_word(fields[2], where), float(fields[3])))
            elif key == "expect" and len(fields) == 3:
                schedule.expected_words[int(fields[1])] = parse_word(fields[2], where)
            elif key == "cell" and len(fields) == 5:
                schedule.cells[(int(fields[1]), int(fields[2]))] = (float(fields[3]), float(fields[4]))
            elif key == "event" and len(fields) == 3:
                schedule.events[fields[1]] = float(fields[2])
            else:
                raise MeasureError(f"{where}: cannot read '{' '.join(fields)}'")
        except ValueError:
            raise MeasureError(f"{where}: cannot read '{' '.join(fields)}'") from None

    if not ended:
        raise MeasureError(f"log {path} is truncated: no end line, so the run stopped before it finished")
    if schedule.period <= 0 or schedule.vdd <= 0:
        raise MeasureError(f"log {path} gives no period or no vdd")
    return schedule
