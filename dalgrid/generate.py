"""A cell's netlist (in the venv) or layout (under klayout -zz -r, with -rd view, module, out, pylib)."""

import importlib
import os
import sys


def main(argv):
    if len(argv) != 3 or argv[0] not in ("netlist", "layout"):
        raise SystemExit("usage: dalgrid.generate netlist|layout MODULE OUT")
    view, module_name, out = argv
    module = importlib.import_module(module_name)
    array = module.array()
    source = module_name.replace(".", "/") + ".py"
    if view == "netlist":
        array.subckt(module.CELL, source).write(out)
        return

    from dalgrid import export, tech
    from dalgrid.primitives import caparray

    kit = tech.load("ihp-sg13g2")
    export.write(out, caparray.draw(array, kit, module.CELL), kit)


if __name__ == "__main__" and "view" not in globals():
    main(sys.argv[1:])
elif "view" in globals():
    # KLayout's own Python sees neither the project nor the packages installed for it
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sys.path[:0] = [root, os.path.abspath(globals().get("pylib", os.path.join(root, "build", "pylib")))]
    main([globals()["view"], globals()["module"], globals()["out"]])
