"""Measured inputs of the error budget"""
import re
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent / "measured.toml"
REQUIRED = ("load_gm_ratio", "unit_gm_over_id", "vbe_unit_gm_over_id", "dead_ns", "skew_ns")


class InputError(RuntimeError):
    pass


class Measured:
    def __init__(self, table, source, reasons=None):
        self.table, self.source, self.reasons = table, source, reasons or {}

    def corner(self, name):
        """The operating-point ratios and delays measured at one corner, and the ones missing"""
        values = self.table.get(name)
        if not isinstance(values, dict):
            raise InputError(f"{self.source}: no section [{name}]")
        missing = [key for key in REQUIRED if not isinstance(values.get(key), (int, float))]
        return {key: values[key] for key in REQUIRED if key not in missing}, missing

    def has(self, corner):
        return isinstance(self.table.get(corner), dict)

    def why(self, corner):
        """The reasons that the generator wrote for the benches it could not run at a corner"""
        return "; ".join(self.reasons.get(corner, [])) or "no reason given"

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
    reasons = {}
    for corner, why in re.findall(r"^# (\w+): (\w+ failed .*)$", path.read_text(), re.M):
        reasons.setdefault(corner, []).append(why)
    return Measured(table, table.get("source", path.name), reasons)
