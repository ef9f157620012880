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

__all__ = [
    "MeasurementFailed",
    "OutOfTolerance",
    "OutOfWindow",
    "TrimError",
    "TrimResult",
    "solve_code",
    "span",
    "trim",
    "window",
]
