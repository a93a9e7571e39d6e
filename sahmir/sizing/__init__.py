from .devices import Bias, Corner, DeviceTable, OperatingPoint, corners

__all__ = ["Bias", "Corner", "DeviceTable", "OperatingPoint", "corners"]
