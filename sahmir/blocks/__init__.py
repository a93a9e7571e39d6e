from .bdrc import Bdrc, bdrc

__all__ = ["Bdrc", "bdrc"]
