"""Measured inputs of the error budget"""
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent / "measured.toml"
REQUIRED = ("load_gm_ratio", "unit_gm_over_id", "vbe_unit_gm_over_id", "dead_ns", "skew_ns")


class InputError(RuntimeError):
    pass


class Measured:
    def __init__(self, table, source):
        self.table, self.source = table, source

    def corner(self, name):
        """The operating-point ratios and delays of one corner, all of them required"""
        values = self.table.get(name)
        if not isinstance(values, dict):
            raise InputError(f"{self.source}: no section [{name}]")
        missing = [key for key in REQUIRED if not isinstance(values.get(key), (int, float))]
        if missing:
            raise InputError(f"{self.source} [{name}]: missing or not a number: {', '.join(missing)}")
        return values

    def figure(self, corner, name):
        """A transistor figure of one corner, or None where it was not run"""
        value = self.table.get(corner, {}).get(name)
        return float(value) if isinstance(value, (int, float)) else None


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing: run make budget-inputs")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: unreadable ({error})") from None
    return Measured(table, table.get("source", path.name))
