import os

import jinja2

FOLDER = os.path.join(os.path.dirname(__file__), "templates")


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def environment():
    env = jinja2.Environment(
        loader=jinja2.FileSystemLoader(FOLDER),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    env.globals["um"] = um
    return env


def render(name, **values):
    return environment().get_template(name).render(**values)
