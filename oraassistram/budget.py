"""Energy of a word write by block, from the model's tables."""

import argparse
import sys

from oraassistram import MeasureError

BITS = 16
LATCHES = 22
CODES = (0, 1, 2, 3)
BLOCKS = ("columns", "plates", "control", "decoder", "address", "latches", "power")

# address bits that the write_energy bench changes between its words 3 and 4
ADDRESS_BITS_CHANGED = 3


def read_tables(path):
    """Table entries {(name, code): value} of a tables file written by the model bench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read tables {path}: {error.strerror}") from None
    entries = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            name, code, value = fields
            entries[(name, int(code))] = float(value)
        except ValueError:
            raise MeasureError(f"{path} line {number}: cannot read '{line}'") from None
    return entries


def word_write(entries, code):
    """Energy by block, in pJ, of a write that flips every bit of the word (eight to 1, eight to 0)
    and moves both predecoded pairs, as the write_energy bench's change from word 3 to 4 does."""
    def entry(name, at=code):
        try:
            return entries[(name, at)]
        except KeyError:
            raise MeasureError(f"the tables hold no {name} at code {at}") from None

    return {
        "columns": BITS // 2 * (entry("column_flip_1") + entry("column_flip_0")),
        "plates": entry("assist_write"),
        "control": entry("control_write"),
        "decoder": entry("decoder_write"),
        "address": (entry("predecode_lower", -1) + entry("predecode_upper", -1)
                    + ADDRESS_BITS_CHANGED * entry("address_toggle", -1)),
        "latches": LATCHES * entry("latch_static") + BITS * entry("latch_toggle"),
        "power": entry("power_write"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a word write's energy by block at each code.")
    parser.add_argument("tables", help="tables file of a model bench run")
    args = parser.parse_args(argv)
    try:
        entries = read_tables(args.tables)
        budgets = {code: word_write(entries, code) for code in CODES}
    except MeasureError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    print("block " + " ".join(f"code{code}" for code in CODES))
    for block in BLOCKS:
        print(f"{block} " + " ".join(f"{budgets[code][block]:.4f}" for code in CODES))
    print("total " + " ".join(f"{sum(budgets[code].values()):.4f}" for code in CODES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
