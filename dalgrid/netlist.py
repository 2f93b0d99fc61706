"""SPICE subcircuit writer."""

import re

# the kit's devices, which may take m=
KIT_MODELS = {"cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh"}
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_\[\]<>.]*$")


class Subckt:
    def __init__(self, name, ports, source=None):
        if not NAME.match(name):
            raise ValueError(f"bad subcircuit name {name!r}")
        if len(set(ports)) != len(ports):
            raise ValueError(f"{name}: a port is listed twice in {ports}")
        self.name = name
        self.ports = list(ports)
        self.source = source
        self.lines = []
        self.names = set()

    def add(self, instance, nodes, model, **params):
        if not instance.upper().startswith("X"):
            instance = "X" + instance
        if instance in self.names:
            raise ValueError(f"{self.name}: instance {instance} is added twice")
        if "m" in params and model not in KIT_MODELS:
            raise ValueError(f"{self.name}: m= on the own subcircuit {model} of {instance}; repeat the instance")
        self.names.add(instance)
        values = " ".join(f"{key}={value}" for key, value in params.items())
        self.lines.append(" ".join([instance, *nodes, model, values]).rstrip())

    def text(self):
        head = [f"* {self.name}"]
        if self.source:
            head.append(f"* written by {self.source} through dalgrid.netlist; do not edit")
        return "\n".join(head + [f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""])

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(self.text())
