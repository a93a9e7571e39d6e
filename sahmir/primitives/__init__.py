from .guard_ring import GuardRing
from .matched_pair import MatchedPair
from .transistor import Transistor

__all__ = ["GuardRing", "MatchedPair", "Transistor"]
