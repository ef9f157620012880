"""Production trim of the jortia TIA transimpedance (4-bit C1 trim)."""
from .procedure import (
    MeasurementFailed,
    OutOfTolerance,
    OutOfWindow,
    TrimError,
    TrimResult,
    solve_code,
    span,
    trim,
    window,
)

# trim.production is loaded when first asked for, so that `python3 -m trim.production` runs the
# module once, as __main__ (imported here first, runpy warns and it would be loaded twice).
_PRODUCTION = ("TrimReport", "production_trim")


def __getattr__(name):
    if name in _PRODUCTION:
        from . import production
        return getattr(production, name)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


__all__ = [
    "MeasurementFailed",
    "OutOfTolerance",
    "OutOfWindow",
    "TrimError",
    "TrimReport",
    "TrimResult",
    "production_trim",
    "solve_code",
    "span",
    "trim",
    "window",
]
