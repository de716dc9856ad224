import tomllib
from pathlib import Path

LIMITS = Path("signoff/cornersigma.limits.toml")


class LimitsError(RuntimeError):
    pass


def arc_bound(path=LIMITS):
    """The arc bound (percent, ps) that signoff applies, read from the specification's limits."""
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"{path}: limits file missing")
    with open(path, "rb") as handle:
        limits = tomllib.load(handle).get("limits", {})
    try:
        return float(limits["arc_error_pct"]), float(limits["arc_error_ps"])
    except KeyError as exc:
        raise LimitsError(f"{path}: [limits] has no {exc.args[0]}") from None
