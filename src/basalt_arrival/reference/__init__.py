from .compare import BOUND, ComparisonError, Mismatch, compare_timing, format_mismatches
from .opensta import OpenStaError, run_opensta

__all__ = ["BOUND", "ComparisonError", "Mismatch", "OpenStaError", "compare_timing",
           "format_mismatches", "run_opensta"]
