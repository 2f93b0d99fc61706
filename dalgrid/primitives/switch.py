"""A pair of transmission gates onto one plate net, one gate for each phase."""

from dalgrid.primitives.mosrow import MosRow

SIDES = ("A", "B")


class SwitchPair:
    """Side A joins `plate` to its net while its gate is high, and side B the same with its own
    gate. Each side is an NMOS and a PMOS of equal width, the PMOS driven by the gate's
    complement. The NMOS of both sides share one row on their common plate diffusion, and so do
    the PMOS. `sides` is [(net, gate, gate_bar), (net, gate, gate_bar)], sizes are in nm.
    """

    def __init__(self, plate, sides, width_nm, fingers, length_nm=130, nmos_body="VSS", pmos_body="VDD", strap_nm=0):
        if len(sides) != 2:
            raise ValueError("a switch pair has two sides")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"fingers per device is a whole number of at least 1, not {fingers!r}")
        self.plate, self.sides = plate, [tuple(side) for side in sides]
        self.width, self.fingers, self.length = width_nm, fingers, length_nm
        nmos = {f"N{name}": (plate, gate, net) for name, (net, gate, _) in zip(SIDES, self.sides)}
        pmos = {f"P{name}": (plate, bar, net) for name, (net, _, bar) in zip(SIDES, self.sides)}
        order = lambda kind: [f"{kind}A"] * fingers + [f"{kind}B"] * fingers
        self.nmos = MosRow("nmos", length_nm, width_nm, order("N"), nmos, nmos_body, dummies=0, strap_nm=strap_nm)
        self.pmos = MosRow("pmos", length_nm, width_nm, order("P"), pmos, pmos_body, dummies=0, strap_nm=strap_nm)

    @property
    def total_um(self):
        return self.width * self.fingers / 1000

    def add_to(self, circuit, prefix=""):
        self.nmos.add_to(circuit, prefix)
        self.pmos.add_to(circuit, prefix)
