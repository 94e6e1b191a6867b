import pya

# Breaks one KLayout call, then runs scripts/compare_device.py in this
# namespace so that it sees the same -rd arguments.
original_create_cell = pya.Layout.create_cell


def create_cell_without_pcell(self, *args):
    if len(args) == 3:
        return None
    return original_create_cell(self, *args)


def create_cell_empty(self, *args):
    if len(args) == 3:
        return original_create_cell(self, args[0])
    return original_create_cell(self, *args)


def failing_xor(self, other):
    raise RuntimeError("planted failure in Region xor")


if fault == "no_pcell":
    pya.Layout.create_cell = create_cell_without_pcell
elif fault == "empty_pcell":
    pya.Layout.create_cell = create_cell_empty
elif fault == "crash":
    pya.Region.__xor__ = failing_xor
else:
    raise ValueError("unknown fault %r" % fault)

with open("scripts/compare_device.py") as stream:
    exec(compile(stream.read(), "scripts/compare_device.py", "exec"))
