"""The kit's SG13_dev PCells as laygo2 templates."""

from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

LIBRARY = "SG13_dev"


class PCellTemplate(NativeInstanceTemplate):
    """A native template whose instances carry the PCell parameters for dalgrid.export."""

    def __init__(self, cellname, parameters, bbox, pins):
        super().__init__(libname=LIBRARY, cellname=cellname, bbox=bbox, pins=pins)
        self.parameters = dict(parameters)

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        instance = super().generate(name=name, shape=shape, pitch=pitch, transform=transform, netmap=netmap, params=params)
        instance.params = dict(instance.params or {}, pcell=dict(self.parameters))
        return instance


def um(value_nm):
    return f"{value_nm / 1000:g}u"


def cmim(width_nm, length_nm):
    """cap_cmim with its MIM at the origin. PLUS is the top plate on TopMetal1, MINUS the Metal5 bottom plate."""
    if width_nm % 5 or length_nm % 5:
        raise ValueError("a MIM side must be on the 5 nm grid")
    enclosure, inset = 600, 40
    pins = {
        "PLUS": Pin(xy=[[inset, inset], [width_nm - inset, length_nm - inset]], layer=["TopMetal1", "pin"], netname="PLUS"),
        "MINUS": Pin(xy=[[-enclosure, -enclosure], [width_nm + enclosure, length_nm + enclosure]], layer=["Metal5", "pin"], netname="MINUS"),
    }
    bbox = [[-enclosure, -enclosure], [width_nm + enclosure, length_nm + enclosure]]
    return PCellTemplate("cmim", {"w": um(width_nm), "l": um(length_nm)}, bbox, pins)
