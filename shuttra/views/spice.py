from pathlib import Path

import jinja2

from shuttra import primitives
from shuttra.kit import ROOT


def size(kit, value):
    return f"{round(value, 6):g}{kit.tech.size_unit}"


def device(kit, kind, params, fingers=None, scale=1.0):
    """The model and sizes of one device line, with `fingers` in place of the YAML's where given."""
    fingers = params["fingers"] if fingers is None else fingers
    width = params["finger_width"] * fingers * scale
    words = [kit.tech.devices[kind]["model"], f"w={size(kit, width)}", f"l={size(kit, params['length'])}",
             f"{kit.tech.fingers_parameter}={fingers}"]
    return " ".join(words + kit.tech.junctions(width, fingers))


def resistor(kit, params):
    model = kit.tech.resistor
    return f"{model['model']} w={size(kit, params['width'])} l={size(kit, params['length'])} {model['extra']}"


def helpers(kit):
    """The device and resistor writers that the schematic and bench templates call."""
    return {
        "nmos": lambda params, **more: device(kit, "nmos", params, **more),
        "pmos": lambda params, **more: device(kit, "pmos", params, **more),
        "resistor": lambda params: resistor(kit, params),
    }


def templates(folder):
    """The Jinja2 environment of our SPICE templates in `folder`."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(kit, cell, root=ROOT):
    environment = templates(Path(root) / "cells")
    environment.filters["um"] = lambda value: size(kit, value)
    template = environment.get_template(f"{cell}.spice.j2")
    models = {kind: device["model"] for kind, device in kit.tech.devices.items()}
    if cell == "comparator":
        name, sizes = cell, kit.comparator
    else:
        name, sizes = primitives.built_name(kit, cell), kit.primitives[cell]
    return template.render(name=name, kit=kit.name, models=models,
                           fingers_parameter=kit.tech.fingers_parameter, **helpers(kit), **sizes)
