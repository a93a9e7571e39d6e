from . import floorplan
from .bdrc import Bdrc, bdrc

DUMMIED = {"bdrc": floorplan.dummied}

__all__ = ["Bdrc", "DUMMIED", "bdrc"]
