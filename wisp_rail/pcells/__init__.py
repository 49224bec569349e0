from .fet import MODELS, Fet, PCellError, Region, fet
from .via import ViaError, via

__all__ = ["MODELS", "Fet", "PCellError", "Region", "fet", "ViaError", "via"]
