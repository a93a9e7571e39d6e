from .common_centroid import CommonCentroid
from .guard_ring import GuardRing
from .matched_pair import FlankedDevice, MatchedPair
from .transistor import Transistor
from .wiring import Strap, ViaStack

__all__ = ["CommonCentroid", "FlankedDevice", "GuardRing", "MatchedPair", "Strap", "Transistor", "ViaStack"]
