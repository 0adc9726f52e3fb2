from pathlib import Path

import jinja2

from shuttra.kit import ROOT


def render(kit, cell, root=ROOT):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(Path(root) / "cells")),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    environment.filters["um"] = lambda value: f"{round(value, 6):g}u"
    template = environment.get_template(f"{cell}.spice.j2")
    models = {kind: device["model"] for kind, device in kit.tech.devices.items()}
    return template.render(kit=kit.name, models=models, fingers_parameter=kit.tech.fingers_parameter,
                           **kit.primitives[cell])
