import itertools

from .deck import deck_head
from .runner import fill, simulate_many


def leakage(view, corn, simulate=simulate_many, section=None, seed=None):
    points, plan = [], []
    for values in itertools.product((0, 1), repeat=len(view.inputs)):
        key = "l_" + "".join(map(str, values))
        alters = "\n".join(f"alter v{name.lower()} = {corn.vdd if level else 0}"
                           for name, level in zip(view.inputs, values))
        points.append(fill("leakage_point.sp", alters=alters, key=key))
        plan.append((values, key))
    head = deck_head(view, corn, f"{view.name} leakage {corn.name}", "leakage.sp",
                     section=section, seed=seed,
                     sources="\n".join(f"v{name.lower()} {name.lower()} 0 0" for name in view.inputs),
                     points="\n".join(points))
    output = simulate([(fill("leakage.sp", **head), [key for _, key in plan])])[0]
    leakage = []
    for values, key in plan:
        current = output[key][0]
        when = "&".join(name if level else f"!{name}" for name, level in zip(view.inputs, values))
        leakage.append((when, -current * corn.vdd))
    return leakage
