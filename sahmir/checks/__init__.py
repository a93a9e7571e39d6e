from .rings_and_dummies import Array, LayoutCheckError, check

__all__ = ["Array", "LayoutCheckError", "check"]
